# Converter runs: time points and seconds a clock

The architecture budgets a whole-converter run at 800 accepted time points and 5 s a clock on one core, so that a fine conversion with its wait (about 190 clocks) takes at most 15 minutes. Every converter bench prints its own cost from ngspice's `rusage all` (accepted_per_clock, rejected_per_clock, iterations_per_clock, seconds_per_clock, averaged over the whole run), and the table below keeps each step.

## Cost of each change

All runs are fast conversions at tt and 25 C on one thread, started by hand from the deck that `benches/converter.py` writes, on a machine shared with three to six other single-thread simulations. CPU seconds on a loaded machine run 10 to 30 % above those on an idle one.

| Run | Deck | Accepted | Rejected | Newton iterations | CPU s | Clocks | Accepted a clock | s a clock |
|---|---|---|---|---|---|---|---|---|
| 1 | first circuits (commit e31c5d9), 20 us supply ramp, 200 us | 34,528 | 14,898 | 163,238 | 468 | 20 | 1,726 | 23.4 |
| 2 | new clock path (current-starved phase_gen, level_up, level_sync), start from the operating point with en low, shifters driven through 3.6 kOhm, 305 us, rshunt 1e12 | 43,247 | 18,070 | 253,280 | 565 | 30.5 | 1,418 | 18.5 |
| 3 | as run 2 with the other candidate of the clock path (102 MOS phase_gen, 4 MOS level_up, 8 MOS level_sync) | 47,304 | 19,096 | 226,300 | 521 | 30.5 | 1,551 | 17.1 |
| 4 | circuits of commit 1d05c1e (run 3's clock path, front end at 2 uA, DC paths with en low), a whole fast conversion to done, rshunt 1e12 | 88,293 | 34,655 | 402,680 | 1,124 | 53.5 | 1,650 | 21.0 |
| 5 | circuits of commit 1d05c1e, a fine conversion at tt and 25 C, stopped at 985 us with a timestep too small in ptat_ref's npn13G2 (xq1) | 167,565 | 65,597 | 1,532,566 | 2,910 (wall, one core busy) | 98.5 | 1,701 | 29.5 |
| 6 | circuits of commit 1d05c1e, 205 us | 30,224 | 11,945 | 136,506 | 421 | 20.5 | 1,780 | 20.5 |
| 7 | as run 6 with a slower comparator latch and phase_gen without its snap PMOS | 33,887 | 14,003 | 155,870 | 400 | 20.5 | 1,971 | 19.5 |
| 8 | phase_gen without its snap PMOS, xtrtol 2 | 24,712 | 10,212 | 118,561 | 311 | 20.5 | 1,457 | 15.2 |
| 9 | phase_gen without its snap PMOS, xtrtol 3 | 21,582 | 8,985 | 107,063 | 285 | 20.5 | 1,267 | 13.9 |
| 10 | phase_gen without its snap PMOS, trtol 1, breakpoint grid, 50 ns largest step | 35,478 | 12,131 | 148,977 | 410 | 20.5 | 2,058 | 20.0 |
| 17 | the committed deck (run 10's, with gminfactor 2 for the operating point) | 35,516 | 12,155 | 149,204 | 361 | 20.5 | 2,060 | 17.6 |
| 18 | as run 17, xtrtol 2 | 29,188 | 9,722 | 125,391 | 303 | 20.5 | 1,677 | 14.8 |
| 19 | as run 17, xtrtol 3 | 26,103 | 8,513 | 113,021 | 281 | 20.5 | 1,490 | 13.7 |
| 22 | as run 17, 250 ns largest step | 32,783 | 12,200 | 144,916 | 418 | 20.5 | 1,917 | 20.4 |
| 23 | as run 17, xtrtol 3 and 250 ns | 23,291 | 8,555 | 108,852 | 339 | 20.5 | 1,346 | 16.5 |
| 24 | as run 17, xtrtol 5 and 250 ns | 8,081 to the stop | 2,832 | 79,538 | 142 | stopped at 95.0 us | | |
| 25 | as run 17, xtrtol 7 and 250 ns | 5,749 to the stop | 1,979 | 57,816 | 113 | stopped at 75.05 us | | |
| 26 | as run 17, xtrtol 7 | 5,976 to the stop | 1,754 | 54,488 | 103 | stopped at 65.05 us | | |

Runs 6 to 10 and 17 to 26 stop 205 us into a fast conversion (20.5 clocks), and count their accepted points a clock in conversion clocks 1 to 6 (runs 22 and 23 in clocks 1 to 7); their CPU seconds are over the whole run, with four to seven other simulations on the machine (runs 17 to 19 ran together, and runs 22 to 26 ran together, user time by /usr/bin/time). Runs 24 to 26 stopped with a timestep too small in ptat_ref's npn13G2 (xq1), 50 ns after a rising clock edge or at the edge itself.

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

Those runs kept the deck's 250 ns largest step. Runs 8 and 9 show that xtrtol 2 and 3 do cut the points a clock by 18 and 29 %; the next section shows why they were not kept.

## Tolerances

ngspice sets trtol to 1 whenever a deck holds XSPICE devices (it prints "Reducing trtol to 1 for xspice 'A' devices"), and the converter decks hold the d_cosim logic and its bridges, so they run at trtol 1 unless `set xtrtol=N` raises it. reltol 1e-3 is not usable: on integrator outputs near 1.6 V it resolves only about 1.6 mV, the size of the inputs that the comparator must decide.

Every stop of the converter runs had the same course. After a clock edge ngspice lets the step grow quickly through the quiet stretch, so the next event of phase_gen (a timer's end, the strobe, the end of the gap) falls inside a long step; Newton fails on it, and ngspice retries a shorter step. The PSP and VBIC models compiled through OSDI start each retry from the failed iterate, so the retries fail as well, and the step falls to 3e-19 s. ngspice then names the device that last limited the step, most often ptat_ref's npn13G2 (xq1), which is a symptom and not the cause.

Two changes end a step at every instant where an event can fall: a PWL source on an otherwise unused node whose corners lie 10 to 260 ns after every clock edge (ngspice takes each corner as a breakpoint), and a largest step of 50 ns in place of 250 ns.

| Setting | Circuits | Run | Result |
|---|---|---|---|
| trtol 1, 250 ns, no grid | commit 1d05c1e, and phase_gen without snap PMOS | fine conversion at tt and 25 C | timestep too small at 985.0 us in both |
| trtol 1, 250 ns, no grid | commit 1d05c1e, and phase_gen without snap PMOS | convert_ramp at tt | timestep too small at 373.7 us (vdda 1.23 V) in both |
| xtrtol 3, 250 ns, no grid | phase_gen without snap PMOS | fine conversion at tt and 25 C | timestep too small at 35 us |
| xtrtol 3, 250 ns, grid | phase_gen without snap PMOS | fine conversion at tt and 25 C | done (run 12) |
| xtrtol 3, 250 ns, grid | phase_gen without snap PMOS | supply ramp of convert_ramp | timestep too small at 373.9 and 377.1 us in two runs |
| xtrtol 4 and 7, 250 ns, no grid | slower comparator latch | 20-clock fast conversion | timestep too small (note on the comparator's slower latch) |
| xtrtol 2 and 3, 50 ns, grid | phase_gen without snap PMOS | supply ramp of convert_ramp | timestep too small at 373.9 us (vdda 1.23 V) in ptat_ref's npn13G2 (xq1) in both (runs 20 and 21) |
| trtol 1, 50 ns, grid | phase_gen without snap PMOS | fine conversion, convert_ramp | done (runs 11, 13 and 14) |

With the grid and the 50 ns step, xtrtol 2 and 3 cut the points of the conversion clocks by 19 and 28 % (runs 17 to 19), but both stopped on the supply ramp at 373.9 us, where trtol 1 runs through. The ramp deck therefore keeps trtol 1, and the decks at a settled supply (convert_fine, convert_fast, ripple and supply_current) run at xtrtol 2 with the grid and the 50 ns step. That setting was chosen from whole fast conversions at every crossing of corner and temperature, run with `signoff sim signoff/lietherm.toml convert_fast --corner C --at temp=T`, nine at a time on the 8-core machine:

| Setting | Finished | Stops |
|---|---|---|
| xtrtol 3, 250 ns, grid | 3 of 9 (slow at 25 and 125 C, fast at 125 C), 1,183 to 1,253 accepted points a clock | timestep too small in ptat_ref's npn13G2 (xq1) at a rising clock edge or 45 ns after it, between 75 and 495 us |
| xtrtol 2, 50 ns, grid | 9 of 9 | none |

gmin is not the cause of those stops. With gmin 3e-11 in place of 3e-12, whole fast conversions at xtrtol 3 and 250 ns stopped at 225.0006 us at tt and 25 C, at 75.0007 us at slow and -40 C and at 365.045 us at fast and 25 C (runs 28 to 30), against 225.001, 75.0007 and 75.0013 us with the deck's gmin.

At xtrtol 2 the nine fast conversions gave the same codes as CI's run at trtol 1 on commit dec61a8 at eight crossings, and 7200 against 7198 at tt and 25 C. They took 1,475 to 1,634 accepted points a clock over the whole run against 1,793 to 2,004 in that CI run, and 741 to 848 s of CPU time each at a lowered priority beside six other simulations, against 983 to 1,330 s in CI. A fine conversion at xtrtol 2 (run 27) read within 0.002 C of run 13 at trtol 1, inside the 0.05 C that a looser tolerance must hold. In CI's run on commit 208ecc2, with nothing else on the machine, the nine fast conversions took 885 to 1,059 s of CPU time each, 8,869 s in all, and the whole of .ci/run 34 minutes on 8 cores.

## Fine conversions

All at tt, and at 25 C where the deck names no other temperature, started by hand with the environment that signoff gives a bench (`python3 benches/converter.py fine`), since convert_fine's one minute in CI does not hold one. The machine ran four to ten other simulations beside each.

| Run | Deck | Code | Reading (C) | Accepted | Rejected | Newton iterations | CPU s | s a clock |
|---|---|---|---|---|---|---|---|---|
| 11 | run 10's deck | 487620 | 24.940 | 345,878 | 119,116 | 1,467,539 | 3,840 | 22.1 |
| 12 | as run 11, xtrtol 3 and 250 ns | 487616 | 24.938 | 226,988 | 82,855 | 1,077,623 | 2,938 | 16.9 |
| 13 | the committed deck (run 11's, with gminfactor 2 for the operating point) | 487620 | 24.940 | 346,197 | 119,257 | 1,469,462 | 3,827 | 22.1 |
| 27 | as run 13, xtrtol 2 | 487616 | 24.938 | 281,859 | 94,760 | 1,225,701 | 2,755 | 15.9 |
| 31 | as run 27, at 125 C | 831961 | 125.100 | 267,604 | 88,277 | 1,143,985 | 3,007 | 17.3 |
| 32 | as run 27, at -40 C | 334965 | -40.194 | 295,234 | 103,724 | 1,307,964 | 3,466 | 20.0 |

Each run lasts about 1.735 ms, 173.5 clocks with the start, the wait and the read-out. Run 11 met conversion_fine's 1 C with an error of -0.06 C, and took 64 minutes of CPU time on a loaded core against the 15 minutes of the architecture's budget; runs 11 and 12 differ by 0.0015 C. Run 13 repeated run 11 on the committed deck and gave the same code; it took 83 minutes of wall time with seven to eleven other simulations on the 8-core machine. Run 27 is the deck that convert_fine now writes. It read 0.0018 C below run 13 and took 49 minutes of wall time at a lowered priority, with eight to fifteen other simulations on the machine. Runs 31 and 32 ran together, with no other simulation on the machine until CI's run started in the last six minutes of run 32, and read 0.10 C above and 0.19 C below the die temperature, so conversion_fine's 1 C is met at its three temperatures by hand, in 50 and 58 minutes of CPU time.

## The supply ramp

| Run | Deck | Code | Reading (C) | Front end (C) | Clock 0 (us) | vdda at clock 0 (V) | CPU s | Accepted a clock | s a clock |
|---|---|---|---|---|---|---|---|---|---|
| 14 | `signoff sim signoff/lietherm.toml convert_ramp --corner tt`, run 10's deck | 7198 | 24.993 | 25.013 | 2125 | 3.2997 | 4,009 | 1,501 | 15.9 |
| 15 | the same command with gminfactor 2 | 7198 (from the log) | | | 2125 | | | | |
| 16 | the same command on the committed deck (default gminfactor on this deck) | 7198 | 24.993 | 25.013 | 2125 | 3.2997 | 4,120 | 1,503 | 16.3 |

Run 14 read 0.020 C below its own front end. Run 15 ran to done with the same code, but its operating point at vdda 0 V came from true gmin stepping after the dynamic stepping had failed, so the bench failed it and printed no figures; the ramp deck keeps ngspice's default gminfactor (note on the converter operating point). Run 16 repeated run 14 on the committed deck and gave the same code and an error of -0.0195 C. On the circuits of commit 1d05c1e and on the 250 ns step the same run stopped at 373.7 us, with vdda at 1.23 V.

## The self-timed clock path

phase_gen has two switching instants a half clock and no timer (design note on the self-timed clock path), the decisions are captured by the logic, and the shifters are cross-coupled pairs. The deck holds 385 MOS, 114 of them in the clock path, against 468 and 203 before. Without timers nothing is pending after the second instant, so the converter decks run without the breakpoint grid and with a 250 ns largest step.

All runs below ran on the same 8-core machine with `signoff sim signoff/lietherm.toml convert_fast --corner tt --at temp=25` (fast) or the same command on `build/lietherm_long.toml` with convert_fine (fine), beside four to ten other single-thread simulations. CPU seconds depend strongly on that load here: run 34 took 2.7 ms an iteration beside about six other runs and run 35 3.8 ms beside about nine, so Newton iterations a clock are the figure to compare.

| Run | Deck | Accepted a clock | Rejected a clock | Newton iterations a clock | CPU s | s a clock |
|---|---|---|---|---|---|---|
| 33 | commit de4f727 (timers, grid, 50 ns, xtrtol 2), fast | 1,562 | 524 | 6,771 | 1,153 | 22.3 |
| 34 | self-timed clock path, xtrtol 2, fast | 940 | 341 | 4,355 | 636 | 11.9 |
| 35 | as run 34, xtrtol 3, fast | 819 | 303 | 3,900 | 797 | 15.0 |
| 36 | as run 34, xtrtol 4, fast | 746 | 280 | 3,629 | 772 | 14.5 |
| 37 | as run 34, xtrtol 5, fast | 691 | 262 | 3,401 | 491 | 9.2 |
| 38 | as run 34, xtrtol 7, fast | 615 | 231 | 3,083 | 454 | 8.5 |
| 39 | as run 34, fine | 986 | 363 | 4,597 | 2,330 | 13.8 |
| 40 | as run 38, fine | 643 | 246 | 3,246 | 1,250 | 7.6 |

Runs 33 to 38 gave code 7200 (runs 34 to 38 an error of 0.031 C against their front end). Fine runs 39 and 40 read 24.990 and 25.001 C (codes 487755 and 487784), within 0.011 C of each other, so the converter decks at a settled supply now run at xtrtol 7, ngspice's own trtol. The supply ramp of convert_ramp keeps trtol 1, where looser settings stopped on the earlier clock paths and which was not rerun here.

xtrtol 7 was run as a fast conversion at every crossing of corner and temperature. All nine finished:

| Corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt, error (C) and Newton iterations a clock | 0.034, 3,196 | 0.031, 3,083 | 0.002, 6,843 |
| slow | 0.078, 3,127 | -0.069, 3,113 | -0.154, 2,964 |
| fast | -0.126, 3,202 | 0.026, 3,133 | 0.038, 7,265 |

## Where the points go now

`python3 benches/point_windows.py` saves every node over two conversion clocks from clock 20 and folds the accepted points by the time after the clock edge. It was run with signoff's environment through a scratch configuration that adds it as a bench to build/lietherm_long.toml. The table gives the accepted points a half clock in each window, at tt.

| Window of the half clock | xtrtol 2, 25 C | xtrtol 7, 25 C | xtrtol 7, 125 C | Nodes that move most (xtrtol 7, 25 C) |
|---|---|---|---|---|
| 0 to 30 ns | 442.3 | 279.8 | 265.3 | the comparator's left, right and clrb, its completion devices |
| 30 to 100 ns | 21.0 | 15.0 | 20.3 | OTA1's folding nodes |
| 100 to 300 ns | 11.3 | 7.5 | 6.0 | OTA1's folding nodes, integrator2's bottom plates |
| the rest (4.7 us) | 24.5 | 22.8 | 46.8 | phase_gen's NAND stack midpoints (p1ym, p2ym), the comparator's tail |
| Newton iterations an accepted point | 4.58 | 4.96 | 10.37 | |

Binned by nanosecond at xtrtol 2, the points of the first window lie between 2 and 14 ns after the edge, in the order of the chain: the clock's level_up (2 to 3 ns), the early phase and the phase (3 to 5 ns), the strobe and the comparator's regeneration (4 to 6 ns), the phase latch and the chopper drive (6 to 9 ns), the next phase (9 to 10 ns), the comparator's precharge (10 to 12 ns), and the DEM shifters and the front end (12 to 14 ns). The grid's points that moved no node are gone: three points a half clock move no node by 10 uV.

At tt and fast and 125 C, every long step of the quiet stretch costs about twice the Newton iterations. Reduced decks of the tt, 125 C fast conversion to 120 us, run by hand from its run folder, show that the extra iterations are spent on nodes near 0 V, whose convergence test is set by vntol (1 uV):

| Reduced deck, 120 us | Newton iterations | Accepted points |
|---|---|---|
| 125 C, as in the bench | 65,341 | 6,089 |
| 125 C, largest step 100 ns | 46,356 | 6,292 |
| 125 C, largest step 50 ns | 32,734 | 7,345 |
| 125 C, abstol 1e-11 | 65,161 | 6,087 |
| 125 C, itl4 30 | 65,341 | 6,089 |
| 125 C, a precharge PMOS on the comparator's tail | 64,858 | 6,076 |
| 125 C, vntol 10 uV | 31,125 | 5,611 |
| 25 C, as in the bench | 29,435 | 5,996 |
| 25 C, largest step 100 ns | 31,008 | 6,603 |
| 25 C, vntol 10 uV | 29,105 | 5,990 |

With vntol 10 uV the fast conversions at tt and fast and 125 C took 3,450 and 3,518 Newton iterations a clock (runs 41 and 42) in place of 6,843 and 7,265, and gave the same codes, 12273 and 12376. The converter decks at a settled supply now run with it.

## Fine conversions on the self-timed clock path

All at tt, from `signoff sim build/lietherm_long.toml convert_fine --corner tt --at temp=T` (ripple for the ripple bench), at xtrtol 7, beside six to ten other simulations.

| Run | Deck | Code | Reading (C) | Accepted a clock | Rejected a clock | Newton iterations a clock | CPU s | s a clock |
|---|---|---|---|---|---|---|---|---|
| 40 | 25 C | 487784 | 25.001 | 643 | 246 | 3,246 | 1,250 | 7.6 |
| 43 | -40 C | 335248 | -40.056 | 658 | 253 | 3,357 | 1,390 | 8.1 |
| 44 | 125 C, vntol 10 uV | 831807 | 125.065 | 619 | 237 | 3,673 | 1,479 | 8.6 |
| 45 | ripple bench, clean conversion at 25 C | 487784 | 25.001 | 643 | | | 1,148 | |
| 45 | ripple bench, with 100 mVpp ripple | 487743 | 24.986 | 767 | | | 2,556 | |
| 46 | 25 C, vntol 10 uV | 487767 | 24.995 | 643 | 246 | 3,213 | 1,500 | 11.2 |
| 47 | 125 C, vntol 1 uV | 831821 | 125.068 | 671 | 260 | 7,159 | 3,070 | 20.9 |

With vntol 10 uV the fine readings moved by 0.006 C at 25 C (runs 40 and 46) and by 0.003 C at 125 C (runs 44 and 47), within the 0.05 C that a looser setting must hold, and the conversion at 125 C took half the Newton iterations. Runs 46 and 47 ran beside CI's run and eight or nine other simulations, which shows in their seconds a clock.

conversion_fine's 1 C is met by hand at the three temperatures with errors of -0.056, 0.001 and 0.065 C, and the ripple bench's shift is -0.015 C against ripple_shift's 0.2 C. The ripple's 10 ns edges, four to five a clock and unrelated to the clock, cost the rippled conversion 19 % more accepted points and more than twice the CPU time of the clean one.

## Seconds a clock on this machine

The machine's speed changed during this work. A reduced deck (the fast conversion at 25 C to 120 us, run by hand) took 71.8 s of analysis time at 05:05, beside about eight other simulations, and 110.2 s at 06:50, beside one, with the same 29,435 Newton iterations. `make convert TEMP=25`, started at 06:27 with nothing else on the machine and joined by up to five other simulations in its last 12 minutes, took 1,832 s of wall time and 1,824 s of CPU time for 3,213 Newton iterations a clock (10.5 s a clock, 3.3 ms an iteration), where run 40 had taken 2.3 ms an iteration an hour earlier. CI's three fine conversions took 1,623 to 1,825 s of CPU time each. Newton iterations a clock are therefore the figure that this note compares.

## A faster chopper drive

integrator1's chopper drive delays its output switches by two inverters of 2 um length, about 4 ns each, and phase_gen now waits for them. With 1 um devices the second instant came 1.9 ns earlier at tt (phase_gen_timing: gap 5.96 ns, second instant 14.9 ns), settling at slow was unchanged at 1.125 us, and the fast conversion at tt and 25 C gave the same code, 7200, with 595 accepted points and 2,939 Newton iterations a clock against 615 and 3,050 in CI's run of the same deck (3.6 % fewer). offset_chop at tt, however, gave a step ratio of 1.0142 against 1.0073 and a d-dependent offset error of -0.36 uV of dVBE against -0.022 uV, which points to the output switches moving before the input switches have let go, the fault of the design note on the chopper toggle. With that, and the gap at tt close to the 5 ns that the architecture requires at the fast corner, the change was not kept.

## What remains

At tt and 25 C a fine conversion costs 643 accepted points and 3,246 Newton iterations a clock at xtrtol 7 (run 40), against the budget's 800 points and about 2,900 iterations, and 7.6 s a clock on a loaded core, 21 minutes with its wait, against 5 s and 15 minutes. The points are now spent where the clock path switches, about 280 a half clock within 30 ns of the edge in a chain of about ten stages from the clock's level_up to the DEM shifters, and about 45 a half clock in the rest. Seconds a clock on this machine ranged from 7.6 to 11.9 for the same deck (section Seconds a clock on this machine), so the run_time point stays on the pending list with the iteration count as its figure. The conversion rows are now judged in CI.
