# dem_step: a DEM step at the sampling edge

dem_step holds two copies of the clock path and the front end: level_up for en and clk, ptat_ref, phase_gen, ten level_sync copies for dem[8:0] and chop, frontend and integrator1 on the VBE lines, all as transistors. Integrator1 is held in reset and its DAC at d = 0, so that both copies load the VBE lines alike. The logic's levels come from sources through 2 kOhm with 1 ns edges, 2 ns after the rising clock edge. Copy a steps DEM (dem0 to dem1) and chop at the edge at 20 us, copy b a clock later, beyond the end of the run.

The sampled dVBE is the difference of the voltages held by set A's two Cs halves after their top plates open at the fall of p2e. Both plates of a half then move together with the lines, so the value is read 20 ns after the edge. shift_uv is copy a minus copy b at the 20 us edge, and reference_uv the same at the 10 us edge, where neither steps.

| Figure | tt | slow |
|---|---|---|
| shift_uv | 0.41 | 0.35 |
| reference_uv | 0.00 | 0.00 |
| sampled dVBE of copy b (mV) | 47.07 | 37.16 |
| logic edge after the clock edge (ns) | 2.52 | 2.58 |
| dem and chop lines change after p2e falls (ns) | 56.7 | 77.0 |
| largest move of vbe0 - vbe1 after the step (uV) | 126964 | 110963 |
| accepted points, seconds (by hand, one thread) | 3294, 72 | 3293, 87 |

The last figure is the size of the disturbance that the step makes on the lines in the gap, which the sample would carry if the step reached the front end before the top plates open. The runs were made by hand on the deck with the corner's models, because the bench has no [[bench]] entry yet; the fast corner was not run.
