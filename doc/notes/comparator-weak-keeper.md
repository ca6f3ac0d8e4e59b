# Comparator: weak SR-latch keepers made decisions slow and wrong

To make the comparator's SR latch proof against restarted steps (see the phase_gen note on Newton restarts), its keepers were cut to a few uA with 13.5 fF on d and db. d then rose through the weak PMOS keeper, 18 ns after the strobe at tt in a scratch phase_gen deck, close to the 20 ns allowed at the slow corner. Two PMOS driven from outp and outn were added to pull the rising side up, and the decisions for ±2.5 mV inputs then came out wrong in two of six gaps. Those PMOS load outp and outn by an amount that depends on the state of d, which is the hysteresis that the output inverters were put in to avoid.

The SR latch is back to its first sizes. The only change to the comparator is a PMOS that pulls db to vdda while en is low, so that d is 0 and the DAC drivers take the d = 0 state.
