# phase_gen: timer sources kicked the bias, then ran too fast

This note belongs to the first candidate of the clock path, which was not kept (phase_gen-first-candidate.md).

The first timers used the reference's unit PMOS (2u/4u) as their current source. Their gate charge moved vbp by about 8 mV at every switching instant in phase_gen_timing at tt, and vbp also biases both OTAs and the front end. The sources are now 0.5u devices, which cut the gate charge about sixteen times.

At 0.5u/1u they gave about 1.7 uA, and the strobe lasted only 22 to 30 ns at tt. The comparator then missed two decisions out of eighteen, because the strobe fell before it had resolved. With 0.5u/2u (about 1 uA) and the gap capacitors cut from 45 to 28 fF, phase_gen_timing gives a strobe of 64 ns and a gap of 171 ns at tt, with no decision errors at tt, slow and fast.
