# lietherm

lietherm is a temperature-to-digital converter hard macro for IHP SG13G2 microcontrollers. A 1:8 pair of diode-connected npn13G2 devices gives VBE and dVBE, and a double-sampled, second-order, feed-forward switched-capacitor incremental delta-sigma modulator digitizes Z = k dVBE / VBE with two decisions per clock. A sinc3 decimator turns the bitstream into a code. It converts at two speeds: fine (160 clocks) and fast (40 clocks) at a 100 kHz clock. The analog part runs from vdda (3.0 to 3.6 V, sg13_hv devices) and the logic from vddd (1.08 to 1.32 V, sg13g2_stdcell).

```
 vdda --+---------------+------------------+---------------+
     ptat_ref --bias-- frontend --vbe0,vbe1-- integrator1 --v1--+-- integrator2 --v2
     (dVBE/R loop,     (2 chopped 2 uA        (chopped OTA1,    |                   |
      start-up,         sources, 9 npn13G2,    Cs = 5 Cu,        +---> comparator <--+
      ref_ok)           DEM mux)               Cfb = Cu, CI = 3 Cu)      | d
                           ^ dem, chop              ^ d                  |
              level_sync --+ retime                 |                   |
 clk, en, rst_int --> level_up --> phase_gen -- p1 p2 p1e p2e strobe chop1 -+
                                                  level_down -- bit0, bit1, ref_ok
 vddd -- logic: control, sinc3 decimator -- code, done
            ^ start speed en rst_n
```

The output arithmetic (trim and temp) is not built yet, so the macro has no trim or temp port. Until it is, you compute the reading from the code with the project's Python package, which applies the same formula:

    mu = alpha S / (alpha S + k M^3),   temp = A mu + B

with S the code, k = 5, M = 106 (fine) or 26 (fast), and the batch constants alpha, A and B in `lietherm/batch_constants.json`.

## Results

Every figure below comes from the schematic netlists simulated on transistors at the typical corner unless the table says otherwise. No block is laid out yet, and the real-number model does not exist yet, so no figure comes from an extracted layout or from the model. Each figure names the run that made it: `signoff sim signoff/lietherm.toml BENCH --corner C` on the committed sources, or, for the converter runs that outlast CI's time-outs, the same command with longer time-outs (as `make convert` gives them).

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| startup (start_us) | at most 50 us | 3.8 | 7.1 | 5.7 | ptat_startup |
| supply_shift (shift_c) | within 0.3 C | -0.031 | -0.021 | -0.042 | frontend_supply |
| settling (settle_us) | at most 2 us at slow | 1.60 | 1.91 | 1.41 | settling |
| stability_int1 (pm_dm_deg, pm_cm_deg) | at least 60, 45 deg | 95.2, 92.0 | 94.9, 92.3 | 95.6, 91.8 | stability_int1 |
| stability_int2 (pm_dm_deg, pm_cm_deg) | at least 60, 45 deg | 86.3, 66.8 | 86.4, 66.5 | 86.0, 67.0 | stability_int2 |
| conversion_fast (error_c) at -40, 25, 125 C | within 1.5 C | -0.43, -0.11, -0.09 | not run | not run | convert_fast, outside CI |
| supply_current (total_ua) | at most 80 uA | 28.4 | | | supply_current, outside CI (see below) |
| conversion_fine (error_c) | within 1.0 C | not run | | | a fine conversion takes about three and a half hours |
| ripple_shift (shift_c) | within 0.2 C | not run | | | two fine conversions at once |

The fast conversions at tt gave codes 4931, 7188 and 12256 at -40, 25 and 125 C, that is Z = 0.2806, 0.4090 and 0.6973 against 0.2813, 0.4092 and 0.6976 from the same runs' front-end voltages. Their readings were -40.47, 24.90 and 124.94 C. Each took about an hour of CPU time (3939, 3933 and 3526 s).

The supply current at tt and 25 C is 28.0 uA from vdda over the clocks of a fast conversion, 0.01 uA from vddd into the buffer cells and level shifters of the same run, and 0.40 uA from vddd into the synthesized logic (816 sg13g2 cells) over conversion clocks 2 to 8 of its logic-only run, 28.4 uA in all. The analog part comes from the supply_current bench with longer time-outs. Its own logic-only run stopped because the averaging window ended a rounding error past the data, so the logic figure comes from the corrected deck, run by hand on the same bitstream.

The rows of the model (accuracy_fine, spread_125c, resolution_fine, resolution_fast, model_agreement) and of the logic bench and flow have no bench yet. The stretch rows (ripple shift within 0.1 C, fine resolution of 0.03 C) are not measured either. Every open row is on the pending list with its reason.

The batch constants come from the front end's VBE0 and dVBE at the typical corner, from -40 to 125 C in 5 C steps (`python3 -m lietherm.characterize`): alpha = 8.173, A = 757.83 C and B = -278.74 C, with a worst fit residual of 0.037 C. They are not fitted on a mismatch batch yet.

## Getting started

The project needs the tools of the chip machine image: ngspice 45 with d_cosim, Icarus Verilog, xschem, Yosys with read_slang, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

Run a conversion on transistors at a temperature you choose (25 C by default). It prints the code and the reading, among the other figures of the bench:

    make convert TEMP=25

It runs a fine conversion, which takes about an hour of one core (FINE_TIME). `make convert SPEED=fast` runs a fast one, about 20 minutes (run 4 of the run-time design note: 1,124 s at tt and 25 C on a loaded machine). The converter benches shorten the control's wait to 8 clocks through a parameter of the logic, since their supply is settled from the start. `signoff sim signoff/lietherm.toml convert_ramp --corner tt` runs a fast conversion on a 1 ms vdda ramp with the product's wait of 128 clocks.

Run the tests:

    make test

Both commands install the Python packages they need and build what they use. `make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: the build, the tests, and `signoff run` on both configurations, signoff/lietherm.toml (the locked rows) and signoff/review.toml (cases found in review, kept as rows of the project's own).

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vss | supply | 3.3 V | analog supply, 3.0 to 3.6 V |
| vddd | supply | 1.2 V | logic supply, 1.08 to 1.32 V |
| clk | in | vddd | conversion clock, 100 kHz, 50 % duty |
| rst_n | in | vddd | asynchronous reset, active low |
| en | in | vddd | powers the analog part up; low holds the reference off and the logic idle |
| start | in | vddd | requests a conversion; a request is remembered until the wait after power-up ends, and held high, start gives conversions back to back |
| speed | in | vddd | 0 fine (160 clocks), 1 fast (40 clocks); sampled at start |
| code[20:0] | out | vddd | sinc3 sum S of the last conversion, Z = S / M^3 |
| done | out | vddd | high for one clock when code is new |

The control synchronizes en and ref_ok through two flip-flops each and then waits 128 clocks (1.28 ms at 100 kHz) before it starts the first conversion. The wait outlasts the slowest vdda ramp allowed (1 ms from 0 V), so the first reading marked by done was converted at a settled supply. The wait restarts whenever en or ref_ok falls.

A start pulse given while no conversion runs is remembered, also while en is low, in the clock in which en rises and during the wait, and it starts exactly one conversion once the wait allows. rst_n and the fall of the synchronized en clear the request. A pulse during a conversion, other than in its last clock, is ignored. A conversion stops without done if en or ref_ok falls. If ref_ok stopped it while en stays high, the request is set again, so one conversion runs and gives done after ref_ok returns and the wait ends.

speed is sampled on the clock edge that starts a conversion. done rises two clocks after the conversion's last clock, because the analog part presents each clock's pair of decisions one clock later and the logic reads it on the following rising edge.

## Bench CPU time

The table gives the time of each bench in CI's run of `signoff run` on commit 8337ea5 (8 cores, one thread a run), read from the start and end of each run's files. Every run is single-threaded, so its CPU time is at most its wall time. The converter benches do not finish within their 10-minute time-outs, so their rows stay pending.

| Bench | Runs | Time |
|---|---|---|
| convert_fine | 7 | each stopped at its 10-minute time-out |
| convert_fast | 9 | 8 stopped at the 10-minute time-out; the fast corner at -40 C stopped after 32 s on a timestep too small in the reference's npn13G2 |
| ripple | 1 (two ngspice processes) | stopped at the 10-minute time-out |
| supply_current | 1 | stopped at the 10-minute time-out |
| frontend_supply | 3 | 797 s in all, 312 s the longest |
| settling | 1 | 117 s |
| ptat_startup | 3 | 103 s in all |
| stability_int1 | 3 | 42 s in all |
| stability_int2 | 3 | 15 s in all |

The whole spec check took 1800 s. Outside CI, a fast conversion at tt and 25 C took 3933 s of CPU time (`signoff sim` of convert_fast with longer time-outs, run beside three other conversions and CI), about 70 s a clock over the 56 clocks it simulated. The architecture budgets 7 minutes a fine conversion, that is 2.5 s a clock. At 70 s a clock a fine conversion (about 178 clocks with the start-up wait) takes about three and a half hours. The attempts to close the gap are in the design notes.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| xschem/ | the analog top schematic, the block symbols and the macro symbol |
| benches/ | ngspice decks and the whole-converter bench script |
| rtl/, tb/ | SystemVerilog logic and its testbench |
| lietherm/ | the Python measurement package, the batch-constant characterization and their tests |
| flow/ | logic synthesis for transistor-level runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
