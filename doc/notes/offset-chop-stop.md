# offset_chop: the stop at the fourth clock edge

The offset_chop deck builds integrator1 from its three subcircuits, with its bias from ptat_ref, its inputs from frontend and its phases from phase_gen, and runs eight half clocks for three decision patterns, each with and without 5 mV in series with one OTA1 input. Its clock source drives a sg13g2_buf_1 and a sg13g2_inv_1 through 1 kOhm, and level_up after them, with 2 ns edges at 1 us + k*10 us. At tt every run but one stopped with a timestep too small in ptat_ref's npn13G2 (xq1), four of them at exactly 31.0 us, where clock 3 starts to rise. The circuit is not at fault. As in the converter runs, xq1 is only the device that ngspice names last (design note on converter run time), and the deck now runs through.

## Cause

Two properties of the deck let one time step run into the switching of the clock path. When Newton fails on such a step, ngspice retries shorter steps, but the PSP models start each retry from the failed iterate, and the step can then fall to 2.5e-19 s.

The first is the clock source. It was a pulse with a period of 10u, which ngspice reads one rounding step below 10 us. The breakpoint that the source sets for the rise of clock 3 then lies one rounding step before 31 us (3.0999999999999995e-05 s), and at that time point the source takes itself to be at the end of clock 2's period, not at the start of clock 3. It asks for a breakpoint at the time it is already at, which ngspice drops, and the end of the rise at 31.002 us never becomes a breakpoint. ngspice limits the first step after a breakpoint to a tenth of the smaller of the step before it and the time to the next breakpoint. With 200 ns steps before the edge and the next breakpoint at 33.5 us (a corner of the pattern sources), that first step could be 20 ns, across the whole edge. With the largest steps of 50 and 20 ns tried earlier, which also stopped at 31.0 us, it is 5 and 2 ns. Clocks 1 and 2 land exactly on their edges, and their first steps are 0.2 ns. The rounding at 31 us follows from where the corners of clock 2 land. The settings tried on this deck before (klu, gmin 3e-12, rshunt, trtol, itl3, itl4, chgtol, trapezoidal integration) do not move those, and all of them stopped at 31.0 us, while a clock 0.3 ns later changed the rounding and ran through.

The second is the largest step of 200 ns. After a half clock of 200 ns steps, ngspice enters every edge with steps of 0.2 and 0.4 ns and then tries 0.8 ns, from 0.6 to 1.4 ns into the edge, where the buffer cells cross their threshold and level_up switches (about 1 ns into the edge). At most edges the step accepted there is about 35 ps. When Newton fails on the 0.8 ns step, the run either recovers after several retries (with the PWL clock, at 31 us in pattern a with 5 mV, the accepted step was 24 fs, the fifth cut by 8) or stops 0.6 ns after the edge, as at 26.0006 us in pattern b with 5 mV. With a largest step of 5 ns, as in the settling testbench, the first step after every edge is 25 to 60 ps, and the steps grow gradually from there.

## Fix

The clock source is now a PWL that lists every corner of the former pulse, so each corner is a breakpoint whatever the rounding of the time points, and the waveform is unchanged. The tran line keeps its 20 ns print step and holds the largest step at 5 ns. No circuit was changed. The six runs take about 9 minutes on one core.

## Runs

Reduced decks are single transients of the deck at tt, run by hand with ngspice from the run folder of the bench.

| Deck | Clock | Largest step | Result |
|---|---|---|---|
| six runs | pulse | 200 ns | pattern b without offset finishes, a and c stop at 31.0 us, b with 5 mV at 26.0006 us |
| six runs | PWL | 200 ns | a with and without offset and b without offset finish, b with 5 mV, c without offset and c with 5 mV stop at 31.0006, 16.0006 and 26.0006 us |
| six runs | pulse | 5 ns | all finish |
| six runs | PWL | 5 ns | all finish (the deck as it is now) |
| pattern a without offset, to 31.2 us | pulse | 200 ns | stops at 31.0 us |
| the same without the vos source, the OTA input on the network | pulse | 200 ns | lands one rounding step short of 31 us as well, recovers with a first step of 28 ps and runs through |
| pattern a without offset, to 31.2 us | pulse | 5 ns | runs through |
| pattern c without offset, to 16.1 us | PWL | 200, 50, 20 and 5 ns | stops at 16.0006 us with 200 ns and runs through with the others, but with 50 and 20 ns some edges still start with 0.2 and 0.4 ns |

Leaving out the vos source here, like gmin 3e-11 in the earlier trials, let a single run through without removing the cause. Either moves the iterates enough for the retries at 31 us to converge.

## Results

You can repeat the figures with `signoff sim signoff/lietherm.toml offset_chop --corner tt`.

| Figure | tt |
|---|---|
| decision_errors | 0 |
| step_ratio | 1.0073 |
| offset_a_uv | -232.6 |
| offset_b_uv | -232.0 |
| offset_c_uv | -233.5 |
| dvbe_error_a_uv | -0.022 |
| dvbe_error_c_uv | -0.056 |

With the pulse clock and the 5 ns step, offset_a_uv came out at -230.5 and dvbe_error_a_uv at 0.056, with the other figures the same. The offsets therefore carry about 2 uV of scatter from the time points, 0.08 uV of equivalent dVBE. The part of the offset's effect on v1 that depends on d stays below 0.1 uV of dVBE for the three patterns.
