# phase_gen: the self-timed clock path

phase_gen has no timer, ramp or delay chain. Each half clock has two switching instants. The clock edge starts the first, and the comparator's completion starts the second.

1. The clock edge drops the ending early phase (p1e or p2e), and its phase follows through two inverters. The strobe is nor(p1, p2), so it rises once the phase is down, and the comparator decides on v1 + v2.
2. The comparator pulls ready low once its outputs are apart. clk or clkb steers ready to the side of the phase latch that must fall, so chop1 takes the level of clk. integrator1's chopper drive then opens OTA1's input switches, swaps its output switches and closes the new input switches, and reports the settled state on crossed or straight. The next early phase rises with clk and crossed (p1e) or clkb and straight (p2e), its phase follows, and the strobe falls.

The DAC drivers are inverters of d and db powered from their phase, so they take the new decision only as that phase rises, and a driver whose phase is low holds its switch open.

| Condition | What ends the gap |
|---|---|
| normal operation | the comparator's completion |
| rst_int high (the wait and clock 0) | rst_int and the strobe pull ready low together, the comparator's tail is off and d is held at 0 |
| no decision (inputs balanced or unbiased) | the fallback, a slow inverter of the strobe (0.3u/20u NMOS on 4.5 um by 4.5 um of cap_cmim) and a second inverter that pulls ready low about 35 ns into the strobe |
| en low | the phase latch is held with chop1 low, and every phase is high |

The fallback needs no bias, so it works before ptat_ref runs. While a decision comes, the strobe falls after about 10 ns and the slow node only dips, so the fallback makes no transition of its own.

The logic reads the decisions through one level_down on db and captures d on both clock edges, the pair of a clock being presented one clock later. The retime window of the DEM and chop shifters is p1, shifted down to vddd as win. It opens at the second instant after the rising edge and closes at the first instant of the falling edge, about 5 us away from the logic's change at the rising edge, and the logic gates the shifters' set and clear lines with it.

## Figures

From `signoff sim signoff/lietherm.toml phase_gen_timing --corner C`, on the circuits of the commit that holds this note. The deck runs eight clocks with clk, en and rst_int from buffer cells through level_up, the comparator on source-driven inputs of +-2.5 mV, and a second copy whose comparator has its inputs at 0 V.

| Figure | tt | slow | fast |
|---|---|---|---|
| non-overlap gap, min and max (ns) | 8.73, 9.59 | 8.99, 10.49 | 9.06, 10.61 |
| early phase ahead of its phase (ns) | 2.45 | 2.82 | 2.46 |
| second instant after the edge, latest (ns) | 16.78 | 20.39 | 17.31 |
| fallback, end of the gap after the edge (ns) | 33.77 | 38.21 | 35.28 |
| decision held at the logic after the edge (ns) | 2.32 | 5.54 | 1.55 |
| window open after the early phase fell (ns) | 11.25 | 12.69 | 11.32 |
| current from vdda (uA) | 0.84 | 0.75 | 0.95 |
| error counts (en low, chop1, decisions, DAC drivers, logic's d, window, copy at 0 V) | all 0 | all 0 | all 0 |

The clock path holds 114 MOS: phase_gen 54, three level_up 12, ten level_sync 40 and four level_down 8.

The same deck at the crossings, from `signoff sim build/crossings.toml phase_gen_timing --corner C` with a scratch configuration that adds these corners to signoff/lietherm.toml:

| Crossing | Process, vdda, vddd, temperature, passives and HBT | Gap, min and max (ns) | Second instant (ns) | Fallback (ns) | Error counts |
|---|---|---|---|---|---|
| fast and hot at low supply | ff, 3.0 V, 1.08 V, 125 C, bcs | 10.94, 12.53 | 21.02 | 42.49 | all 0 |
| slow and cold at high supply | ss, 3.6 V, 1.32 V, -40 C, wcs | 7.58, 8.81 | 15.83 | 30.36 | all 0 |
| slow with fast passives | ss, 3.0 V, 1.08 V, -40 C, bcs | 8.99, 10.49 | 20.39 | 35.65 | all 0 |
| fast with slow passives | ff, 3.6 V, 1.32 V, 125 C, wcs | 9.06, 10.61 | 17.31 | 38.32 | all 0 |

In both copies the next phase is fully up within 50 ns of its clock edge at the three corners and the four crossings, at most 42.5 ns after it (the copy whose comparator cannot decide, at the fast crossing at low supply).
