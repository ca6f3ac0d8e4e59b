# Converter runs: time points and seconds a clock

The architecture budgets a whole-converter run at 800 accepted time points and 5 s a clock on one core, so that a fine conversion with its wait (about 190 clocks) takes at most 15 minutes. Every converter bench prints its own cost from ngspice's `rusage all` (accepted_per_clock, rejected_per_clock, iterations_per_clock, seconds_per_clock, averaged over the whole run), and the table below keeps each step.

## Cost of each change

All runs are fast conversions at tt and 25 C on one thread, started by hand from the deck that `benches/converter.py` writes, on a machine shared with three to six other single-thread simulations. CPU seconds on a loaded machine run 10 to 30 % above those on an idle one.

| Run | Deck | Accepted | Rejected | Newton iterations | CPU s | Clocks | Accepted a clock | s a clock |
|---|---|---|---|---|---|---|---|---|
| 1 | first circuits (commit e31c5d9), 20 us supply ramp, 200 us | 34,528 | 14,898 | 163,238 | 468 | 20 | 1,726 | 23.4 |
| 2 | new clock path (current-starved phase_gen, level_up, level_sync), start from the operating point with en low, shifters driven through 3.6 kOhm, 305 us, rshunt 1e12 | 43,247 | 18,070 | 253,280 | 565 | 30.5 | 1,418 | 18.5 |
| 3 | as run 2 with the other candidate of the clock path (102 MOS phase_gen, 4 MOS level_up, 8 MOS level_sync) | 47,304 | 19,096 | 226,300 | 521 | 30.5 | 1,551 | 17.1 |
| 5 | the committed circuits, a fine conversion at tt and 25 C, stopped at 985 us with a timestep too small in ptat_ref's npn13G2 (xq1) | 167,565 | 65,597 | 1,532,566 | 2,910 (wall, one core busy) | 98.5 | 1,701 | 29.5 |
| 4 | the committed circuits (run 3's clock path, front end at 2 uA, DC paths with en low), a whole fast conversion to done, rshunt 1e12 | 88,293 | 34,655 | 402,680 | 1,124 | 53.5 | 1,650 | 21.0 |

Run 4 gave code 7194 (Z = 0.40931) against Z = 0.40958 from the same run's front-end voltages, a reading 0.12 C below that of its front end, with clock 0 at 125 us and done at 535 us. The machine ran six to ten other simulations beside it, which accounts for most of the step from run 3's 17.1 s a clock.

Run 2 counts 411 MOS in the analog part, against about 530 with the buffer cells in run 1. Folded by the clock phase, the conversion clocks of run 2 take about 1,560 accepted points a clock: about 270 at each clock edge (0 to 10 ns), 250 at the second instant (40 to 80 ns), 200 at the third (100 to 200 ns) and only about 30 in the remaining 4.8 us of each half clock. The analog core alone driven by ideal phases took about 110 points an instant, so each instant of the real clock path still costs more than twice an ideal edge.

The rshunt option of runs 2 and 3 stood in for the DC paths with en low, which were not yet in the integrators then. The committed decks keep it for the operating point at the crossings of corner and temperature (design note on the converter operating point).

Run 2's clock path was not kept. Its whole fast conversions stopped with a timestep too small at the second instant after a falling clock edge (150.068 us at tt and 25 C, with and without itl4 = 40, and 320.068 us with rshunt), and chgtol 1e-15 let them through only at twice the time points. Where its points go, and the gate-level changes that did not cut them, are in the note on that candidate.

## Where the points go

Folded by the clock phase, about 90 % of the points lie within 200 ns of a clock edge, at the three switching instants, and only about 30 a half clock fall in the remaining 4.8 us. A scratch deck of the clock path alone, with the front end and the integrators replaced by their gate loads, took within 10 % of the whole converter's points at every instant, so the analog core's events land on points that the clock path spends anyway. During any full-swing edge ngspice steps at 13 to 25 ps, so an instant costs points in proportion to the number of gates it passes in series, whatever their speed. Shortening the gate chains of the first candidate moved points between instants without cutting the total, and trtol 3 cut them by 31 % in the clock-path deck but stopped the whole deck in the reference's start-up.

## Looser tolerances

Starting from the operating point at the corner's supply removed the supply ramp, where every looser setting had stopped before. The reference's start-up after en rises now stops them instead:

| Setting (run 2's deck) | Result |
|---|---|
| reltol 1e-3 (set in the control section, since the header's .option line keeps its first value) | timestep too small at 20 us in ptat_ref's npn13G2 (xq1), just after en rose |
| xtrtol 7 | timestep too small at 25 us in the same npn13G2 |
| trapezoidal integration | timestep too small at 20 us in the same npn13G2 |

No looser tolerance is therefore kept, and no comparison of fine readings at two settings was needed.

## Fine conversions

No fine conversion has run to done on the committed circuits. Run 5, a fine conversion at tt and 25 C started by hand while CI's nine fast conversions ran beside it, stopped 98 clocks in with a timestep too small in the reference's npn13G2 (xq1), the same device that stops every looser tolerance at the reference's start-up. At its 29.5 s a clock a fine conversion with its wait (about 175 clocks) takes about 86 minutes on a loaded core, and about 60 minutes at the 21 s a clock of run 4, against the 15 minutes of the budget. The nine fast conversions of CI's run took 1,189 to 1,463 s of CPU time each (28.6 to 34.2 s a clock by ngspice's own analysis time), and each met conversion_fast.
