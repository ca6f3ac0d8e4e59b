# Comparator: a slower latch to spare time steps (not kept)

## Failure

The comparator's StrongARM latch regenerates in well under a nanosecond, faster than ngspice's step after a quiet stretch, so each decision forces short steps and, at looser tolerances, Newton failures (see the note on converter run time). The idea was that a slower latch would let the simulator follow the regeneration with fewer, longer steps, and so make looser tolerances usable.

## Attempt

A candidate latch was drawn with a starved tail (1u/8u in place of the 2u/0.45u switch), about 13.5 fF added on each output, and an SR latch written from both sides. Hand runs of comparator_decision gave decision_ns of 8.1 to 8.9 ns with the candidate, inside the strobe width at every corner; those runs' logs were not kept.

## Result

In the 20-clock fast-conversion deck at tt and 25 C (run 7 of the run-time note) the candidate, together with phase_gen without its snap PMOS, took 1,971 accepted points a clock, 11 % more than the 1,780 of the committed circuits (run 6): the slow regeneration spreads each decision over more, not fewer, steps. With xtrtol 4 and xtrtol 7 the deck still stopped with a timestep too small. The slower latch therefore gave neither a shorter run nor looser tolerances.

## Fix

The committed comparator was kept unchanged. The steps were instead bounded by the breakpoint grid and the 50 ns largest step of the converter decks (section Tolerances of the run-time note).
