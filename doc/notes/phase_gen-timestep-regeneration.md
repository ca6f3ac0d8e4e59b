# phase_gen: timestep too small at the end of a strobe timer

This note belongs to the first candidate of the clock path, which was not kept (phase_gen-first-candidate.md).

With ngspice's default trtol of 7, runs that hold the new phase_gen stop with a timestep too small at instant 2, while a strobe timer's inverter regenerates. The node that ngspice names changes from run to run (en, the en buffer's input, vddd, a node of ptat_ref or its npn13G2) and is always a stiff node far from the event. The same happened with phase_gen alone, driven through 1 kohm from ideal sources and biased by an ideal vbp, so neither the reference nor the buffer cells cause it.

These did not remove the stop: gmin 3e-12, abstol 1e-10, rshunt 1e12, chgtol 1e-15, maxord 2, KLU, a weaker snap PMOS, no snap PMOS, reordered stacks in the chop1 gate, and an RC filter on vbp. An ideal en, or taking the en-held PMOS off the ramps, made single runs pass, but the stop then moved to another instant in longer runs. trtol 1 and chgtol 1e-16 both run through.

The benches that hold phase_gen (phase_gen_timing, level_shift) therefore set trtol to 1, which is what ngspice uses by itself in the converter decks, because they carry XSPICE devices. Note that this leaves xtrtol 7 unusable in the converter decks, as before. The cause is still open.
