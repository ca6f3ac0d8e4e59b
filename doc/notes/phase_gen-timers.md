# phase_gen: current-starved timers

The self-timed phase_gen has replaced this clock path, because its timers set the cost of every converter run (design note on the self-timed clock path). The note is kept for its figures.

phase_gen times each half clock from ptat_ref's PMOS bias vbp. Three ramps are charged by 0.5u/1u PMOS on vbp, about 1 uA (PTAT), into cap_cmim: ramp1 (50 fF) while clk is high, ramp2 (50 fF) while clk is low, each reset by the other half, and rampg (91 fF), reset by the strobe and charged from the strobe's end. Each ramp feeds a plain inverter, and the gates after it square the inverter's slow edge up. early1 and early2 fall once their half has run about 50 ns, wait falls about 100 ns after the strobe.

| Output | Logic |
|---|---|
| strobe | nor(p1, p2, late), late = nand(early1, early2) |
| p1e, p1b, p1 | p1e = nor(wait, early1), then two inverters, so p1e falls first |
| p2e, p2b, p2 | the same with early2 |
| retime | (late and wait) or not en |
| chop1, chop1b | early2 and not(early1 and clk), and not rst |
| fb1, nfb1 | d and db inverted by gates powered from p1, cleared by p1b (fb2, nfb2 from p2) |
| bit1 | latch set by fb1, cleared by nfb1 |
| bit0 | latch that takes held while p1 is high, held taking fb2 and nfb2 |

A half clock has three switching instants:

1. At the clock edge the ending φe falls, then its φ, and the strobe rises once φ is down, so no new decision reaches a DAC driver that is still on. The gap timer is reset.
2. About 50 ns later the half's strobe timer ends: the strobe falls, chop1 toggles and retime rises, so level_sync passes the dem and chop values that the logic set at the edge.
3. About 100 ns after that the gap timer ends: retime falls and the next φ and φe rise, and with them the DAC drivers, which have held d since the strobe. bit0 and bit1 change here, in the half that follows the rising clock edge, and the logic reads them at the next rising edge.

While en is low the three ramps are pulled to vdda, because vbp is then at vdda. early1, early2 and wait are then low, which gives p1 = p1e = p2 = p2e = 1, strobe = 0, retime = 1, chop1 = 0, and with d = 0 from the comparator fb = 0 and nfb = 1, so held, bit0 and bit1 are written to 0. Every node has a defined level, and no state depends on clk. When en rises, the half in which clk stands keeps its phase and the other phase falls.

## Figures

From `signoff sim signoff/lietherm.toml phase_gen_timing --corner tt` (then slow, fast). The deck runs eight clocks with ptat_ref on vbp and clk, en and rst from buffer cells through level_up.

| Figure | tt | slow | fast |
|---|---|---|---|
| gap, min and max (ns) | 146.5, 150.0 | 201.8, 205.7 | 103.8, 106.7 |
| φe ahead of φ at the fall (ns) | 2.8 | 3.2 | 2.7 |
| strobe width (ns) | 44.9 | 64.0 | 30.0 |
| strobe after φ fell (ns) | 0.40 | 0.45 | 0.37 |
| retime after the strobe fell (ns) | 0.23 | 0.28 | 0.19 |
| retime falls before the next φ (ns) | -0.52 | -0.02 | -0.92 |
| p1 edge, 10 to 90 % (ns) | 2.82 | 3.25 | 2.79 |
| phase_gen supply current, loads included (uA) | 2.31 | 1.88 | 2.56 |
| decision, DAC, bit, chop and en-low errors | 0 | 0 | 0 |

These are the runs of 22 December 2026 on phase_gen without its snap PMOS. With the snap PMOS the same bench gave a gap of 141.8 to 145.5 ns at tt (97.9 to 101.1 at fast, 198.5 to 202.6 at slow), retime falling 0.10 to 0.56 ns before the next φ, and 1.33 to 1.73 uA. A negative figure in the retime row means that retime falls after the next φ or φe crosses mid-supply (next section).

## Ramp ends without feedback

The first timers closed a loop at each ramp's end: the inverter's output turned on a 0.3u/1u PMOS back onto the ramp, which snapped the ramp to vdda within a few ns. That loop regenerates within one time step, and phase_gen_timing stopped with a timestep too small inside it unless chgtol was cut tenfold, from ngspice's 10 fC to 1 fC. The three feedback PMOS (on ramp1, ramp2 and rampg) were removed, which also takes three devices out of every converter deck. The converter runs stopped in the same way with and without them (note on converter run time, section Tolerances), so their removal is not what lets those runs finish.

Without them each ramp crosses the inverter's threshold at its charging slope, about 1 uA on 50 fF, or 20 mV/ns, so early1, early2 and wait fall over several ns; the nor and nand gates after them switch once, without glitches, and their outputs keep edges of a few ns (p1's edge in the table below). The gap lengthened by about 4 ns, since wait now falls at the inverter's threshold rather than at the snap. The supply current rose by 0.55 to 0.83 uA across the corners, which fits the three inverters conducting from rail to rail for the several ns in which their ramps cross the threshold (four crossings a clock); the current was not split by device. retime now falls up to 0.9 ns after the next φ starts to rise, where it fell 0.1 to 0.6 ns before it: level_sync's write closes while φ rises, but the logic does not change dem or chop until the next clock edge, about 4.8 us later, so the values that level_sync holds are the same on both sides of that overlap.

phase_gen_timing keeps chgtol at 1 fC for the comparator's latch (the deck's comment gives why).

## Device count and run cost

phase_gen has 99 MOS (102 with the snap PMOS, 100 with the RC line), level_up 4 (10), level_sync 8, the comparator 24 (23). phase_gen with three level_up and ten level_sync copies has 191 MOS, against 230 for phase_gen and thirteen level_up before.

rusage of phase_gen_timing at tt, run by hand on the decks that signoff wrote:

| Deck | Accepted points | Rejected points | Newton iterations | Seconds |
|---|---|---|---|---|
| before: RC taps, nine clocks, chgtol=1e-16 | 27130 | 8989 | 109881 | 82.1 |
| after: timers, ptat_ref, nine clocks and 6 us of start-up, chgtol=1e-15 | 18450 | 5638 | 73805 | 67.5 |

The new deck carries ptat_ref and the en shifter as well. About 4800 of its points are the 20 ns largest step over the quiet parts of the run. Without chgtol the deck stopped with a timestep too small (see the note on Newton restarts).
