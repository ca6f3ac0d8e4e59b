# Clock path: the first candidate, not kept

Two clock paths were built on current-starved timers, side by side. This one (92 MOS phase_gen, 6 MOS level_up, 7 MOS level_sync) met its block benches at the three corners, but every whole-converter run of it stopped with a timestep too small at the second instant after a falling clock edge: at 150.068 us in fast conversions at tt and 25 C, with and without itl4 = 40, at 320.068 us with rshunt 1e12, and at 30.07 us at the fast corner and -40 C (naming xref.enb or xcmp.tail). Its level_up held en_h through a 0.5u/1u PMOS alone, and en_h sagged by 0.3 V at each falling clock edge in those runs. chgtol 1e-15 let the fast corner at -40 C run through, at twice the time points. The other candidate (phase_gen-timers.md), whose decision latches are built to survive ngspice's restarted steps, ran a whole fast conversion at tt without a stop, so it replaced this one. The text below describes this candidate as it was measured.

The phase generator times each half clock from current-starved ramps fed by the reference's PMOS bias (vbp) and makes three switching instants a half clock. Every clock edge (rising and falling) starts one half clock, and p1 and p2 alternate as before.

| Instant | Time after the clock edge (tt) | Events |
|---|---|---|
| 1 | 0 to 5 ns | the ending phase's early phase falls, then the phase itself (about 2 ns later), and the strobe rises |
| 2 | about 60 ns | the strobe falls, chop1 toggles, the DAC drivers take d, retime opens, the decision latches take their new values |
| 3 | about 170 ns | the next phase and its early phase rise together |

## Timers

Each half clock has a strobe timer (sramp1 in the high half of clk, sramp2 in the low half) and a gap timer (gramp1, gramp2) that starts when the strobe timer ends. A timer is a cap_cmim charged at about 1 uA by a 0.5u/2u PMOS on vbp, with the enable switch placed above the source device, read by an inverter whose feedback PMOS snaps the ramp to vdda. The delay therefore scales with C times half the supply over the reference current, so it tracks the reference and not the inverter thresholds alone. The source devices are small on purpose, because the gate charge of a 2u/4u device kicked vbp by 8 mV at every instant.

## Windows and drivers

done1b and done2b (the inverted timer outputs) define the windows from instant 2 to the next clock edge:

- retime = not done1b, high from instant 2 of the high half of clk to the falling edge. The level_sync copies are transparent while it is high.
- fb1 = d while retime is high, fb2 = d in the matching window of the low half. nfb1 and nfb2 are simply the complements. nfb connects Cfb to vf_zero, which equals vf_sample in every branch of integrator1, so nfb may overlap the sampling phase.
- chop1 = clk delayed to instant 2 and held low by rst, built as one AOI211 from clk, done1b, done2 and rst.

## Decision bits

Three latches (held, bit1, bit0) are written through NMOS pass devices and held by weak inverters. held takes d in the low half of clk, bit1 and bit0 take d and held in the high half, at instant 2. When the logic reads bits[1:0] on a rising clk edge, bit0 holds the decision of the falling edge one and a half clocks earlier and bit1 that of the rising edge one clock earlier, as in the first design. Only the update moved, from the rise of p1 to instant 2.

## State while en is low

| Node | Level |
|---|---|
| p1, p1e, p2, p2e | high (every integrator switch closed) |
| p1b, p2b | low |
| strobe, chop1, bit0, bit1, fb1, fb2 | low |
| nfb1, nfb2, retime | high |
| comparator d, db | 0, 1 |

The timers are held in their ended state by PMOS on en, since vbp sits at vdda then and the sources carry no current. With retime high every level_sync follows its input, so it has a defined state too. The operating point with en low converges at tt, slow and fast with vddd present and absent (hand-run deck of ptat_ref, phase_gen, comparator, three level_up, three level_sync and three level_down). ngspice reaches it through its dynamic gmin stepping, as it does for ptat_ref alone.

## Shifters

level_up has no vddd inverter and no output inverters (6 MOS). out is pulled low through an NMOS whose gate sits at vddd and whose source is the input, so it turns off by itself once the input rises. A long PMOS (about 0.5 uA, drawn only while the input is high) lifts outb when vddd is absent, and a keeper then takes out low. Only clk, en and rst_int use it.

level_sync (7 MOS) is level_up behind an NMOS pass device gated by retime. The sampled node sits at the input's own level between updates, so the pass device leaks nothing. The front end's dem and chop lines therefore change at instant 2, 44 to 88 ns after p2e has opened the top plates (level_shift at fast and slow).

## Device count

| Block | MOS | Copies in the macro | Total |
|---|---|---|---|
| phase_gen | 92 | 1 | 92 |
| level_up | 6 | 3 | 18 |
| level_sync | 7 | 10 | 70 |
| comparator | 24 | 1 | 24 |
| level_down | 4 | 3 | 12 |

phase_gen and the shifters of the clock path together hold 180 MOS, against 230 MOS and five rppd before (phase_gen 100 MOS, 13 level_up of 10 MOS).

## Measured timing

From `signoff sim signoff/lietherm.toml phase_gen_timing --corner tt` (then slow, fast), with ptat_ref as the bias and clk, en and rst through sg13g2_buf_1 and level_up:

| Figure | tt | slow | fast |
|---|---|---|---|
| gap_ns (least) | 171.1 | 226.2 | 119.7 |
| gap_max_ns | 175.2 | 229.4 | 123.8 |
| strobe_width_ns | 64.0 | 86.4 | 43.8 |
| early_ns (p_e ahead of p at the fall) | 1.90 | 2.17 | 1.80 |
| retime_after_ns (after the early phase falls) | 64.1 | 86.6 | 43.9 |
| dac_after_early_ns | 0.40 | 0.49 | 0.38 |
| decision, chop and bit errors | 0 | 0 | 0 |
| current_ua (phase_gen with its loads) | 2.56 | 2.20 | 2.53 |

dac_after_early_ns compares the DAC switch gate at 40 % with the early phase at 50 %, so a DAC switch opens after its top plate with well under 1 ns to spare. It is positive at every corner but thin.

## Simulation cost

phase_gen_timing at tt, from ngspice's `rusage all` after the transient:

| Deck | Simulated | Accepted | Rejected | Newton iterations | CPU s |
|---|---|---|---|---|---|
| first design (chgtol 1e-16, trtol 7) | 91 us | 27130 | 8989 | 109613 | 77.7 |
| this design (trtol 1, with ptat_ref and three level_up) | 111 us | 19686 | 5823 | 76176 | 67.7 |

Both decks limit the step to 20 ns, so about 5000 of their points come from the step limit alone. A closer view of the converter's conditions comes from phase_gen and the comparator alone, driven through 1 kohm by ideal vdda-level sources with the bench's switch-gate loads, at trtol 1 with a 250 ns step limit over ten clocks (hand-run deck, tt). The first design took 1729 time points a clock (17335 accepted, 6632 rejected, 75928 iterations, 41.9 s), this design 1233 (12373 accepted, 4697 rejected, 55485 iterations, 26.5 s). Of the 1233, about 260 fall within 20 ns of each clock edge, 180 at instant 2 and 115 at instant 3 of each half clock, so the clock path still adds more than the budget leaves beside the analog core.

## Cost in the whole converter

The converter deck was measured with the lead's scratch driver on a 30-clock fast conversion at tt and 25 C, with rshunt 1e12 because integrator1 has no operating point with en low yet (`python3 /tmp/lead/run_conv_h5.py /work/h5 /tmp/h5/base fast 30 25 tt "rshunt=1e12"` after `make all`). The conversion starts at clock0 (135 us), so points a clock are counted from 135 to 305 us, and the instants are found by folding the time points of wave_run.txt by the half clock.

| Run | Accepted | Rejected | Newton iterations | CPU s | Points a clock in the conversion |
|---|---|---|---|---|---|
| main at b67ec13, trtol 1 (ngspice's own for XSPICE decks) | 43686 | 18237 | 256924 | 649.5 | 1583 |

| Window after each clock edge | Points a half clock |
|---|---|
| 0 to 10 ns (instant 1) | 271 |
| 10 to 40 ns | 46 |
| 40 to 100 ns (instant 2) | 269 |
| 100 to 200 ns (instant 3) | 136 |
| 200 ns to 5 us | 69 |

The CPU time is above the lead's 565 s for the same deck, because the machine was shared during the run. The point counts agree with the lead's within 1 %.

## Where the points go

The clock path on its own carries nearly the whole cost. A scratch deck holds ptat_ref, phase_gen, the comparator, the three level_up, ten level_sync and three level_down from the top netlist, with the front end and both integrators replaced by their estimated gate loads (280 fF on each phase, 90 fF on the DAC and chopper lines, 20 fF on each DEM line) and the comparator inputs moved by a 37.3 kHz sine. en, rst_int, chop and dem come from ideal 1 ns ramps through 3.6 kohm, changing 1.1 ns after the rising clock edge, and trtol is set to 1 as in the converter deck. Over clocks 2 to 10 it takes 1425 points a clock (83.5 s for 10 clocks): 296 at instant 1, 239 at instant 2 and 130 at instant 3, each half clock. That is within 10 % of the whole converter at every instant, so the analog core's own events mostly fall on points that the clock path already spends.

Inside an instant, ngspice steps at 13 to 25 ps for as long as any node is in a full-swing edge, about 70 points a nanosecond. At instant 1 the activity lasts from the input clock's ramp (1 ns) to about 7 ns, because the edge passes through about ten gates in series: the clock level_up, the clock inverter, the strobe timer's reset, its inverter, the gap timer's reset, the phase complement and the phase, and on the other branch retime, strobe, the StrongARM, its buffers and the SR latch. The clock level_up alone rises over 6 ns through its 0.5u/1u load, and weakly held nodes (d and db, done2, chop1, heldq, the level_sync sampled nodes and the high level of clk) are kicked by coupling at every instant and recover over 2 to 4 ns. At instant 2 the strobe timer's inverter leaves its rail about 40 ns before it snaps, chop1, fb and the comparator's precharge follow, and chop_h, a level_sync output, rises over 37 ns through its 0.5u/4u load.

Each edge costs about the same number of points whatever its speed, because the truncation error is judged against each device's own charge. Only fewer edges in series, or edges that overlap, cut the count. The table gives the scratch experiments (clock-path deck as above, 10 clocks, points a clock over clocks 2 to 10).

| Change on a scratch copy | Points a clock | Instant 1 / 2 / 3 |
|---|---|---|
| none | 1425 | 296 / 239 / 130 |
| level_up four times stronger (8u and 16u pull-downs, 0.5u/0.45u and 1u/0.45u loads) | 1432 | 307 / 246 / 128 |
| phases driven from the early phases (p1b = not p1e), retime = nor(clkb, done1b), done2 = nor(clk, done2b), 8 MOS more | 1466 | 284 / 239 / 174 |
| as above with phase drivers three times wider | 1461 | 264 / 239 / 191 |
| ten level_sync removed | 1357 | 304 / 210 / 128 |
| comparator removed, d and db held | 1290 | 270 / 205 / 130 |
| trtol 3 | 980 | 213 / 148 / 97 |

Cutting the depth of instant 1 from about ten gates to about six saved only 30 points there and cost 45 to 60 at instant 3, where the phases now follow their early phases through two more gates. A faster clock level_up moved points from after 5 ns to before it. The ten level_sync cost 70 points a clock and the comparator 135. None of these changes was committed, since none cut the total.

## Tolerances

trtol is the lever that works. In the clock-path deck, trtol 3 runs through and cuts the points by 31 % and the CPU time by 18 %. trtol 7 with ptat_ref stopped with a timestep too small at 35.16 us in ptat_ref's npn13G2 (xq1), during a gap timer's end at about 155 ns after the clock edge. With ptat_ref replaced by an ideal vbp of 2.271 V, trtol 7 ran at 738 points a clock until 40.07 us and then stopped at the end of the strobe timer sramp2, naming the node vddd, as described in phase_gen-timestep-regeneration.md. The last accepted steps before the stop were 2 to 3 ns long while done2b had left its rail (2.74 V) with sramp2 at 1.38 V, so the step had grown across the start of the snap. reltol 1e-3 at trtol 1 stopped at 5.05 us in ptat_ref's npn13G2 (xq8a) at the first clock edge.

In the whole converter deck, xtrtol 3 (`python3 /tmp/lead/run_conv_h5.py /work/h5 /tmp/h5/x3 fast 30 25 tt "rshunt=1e12 xtrtol=3"`) stopped with a timestep too small at 20.06 us, 62 ns after a falling clock edge, in ptat_ref's npn13G2 (xq1). That is the end of a strobe timer, during the reference's start-up, so the whole deck does not yet run at any trtol above 1. xtrtol 7 and reltol 1e-3 were not run on the whole deck, because both already stopped in the smaller deck.

The blocks are unchanged, so their figures stand as in the timing table above. phase_gen_timing was rerun at tt only (`signoff sim signoff/lietherm.toml phase_gen_timing --corner tt`) and gave the same gap_ns (171.08), gap_max_ns (175.15), early_ns (1.9), retime_after_ns (64.1), dac_after_early_ns (0.4), current_ua (2.56) and no decision, chop or bit errors. level_shift and comparator_decision, and the slow and fast corners, were not rerun.
