# dem_step: no operating point with en low

dem_step starts from the operating point with en low, like the converter decks. With ptat_ref, frontend, integrator1, phase_gen and the level shifters together, gmin stepping, true gmin stepping and source stepping all failed at tt (with phase_gen and the shifters alone it converged). While en is low, vbp and vbpc sit at vdda, so every unit source and its cascode are off, and the node between them (c1 and c2 of ptat_ref, ca and cb of the front end, the tail and top nodes of OTA1) is held only by the leakage of two off PMOS. The failed iterations gave nan node voltages.

The bench sets rshunt=1e12, 1 pS from every node to ground, which moves no node by more than a few uV, and the operating point converges at tt and slow. The converter decks, which also start from the operating point with en low, can need the same setting until those nodes get a defined level while en is low.
