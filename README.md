# lietherm

lietherm is a temperature-to-digital converter hard macro for IHP SG13G2 microcontrollers. A 1:8 pair of diode-connected npn13G2 devices gives VBE and dVBE, and a double-sampled, second-order, feed-forward switched-capacitor incremental delta-sigma modulator digitizes Z = k dVBE / VBE with two decisions per clock. A sinc3 decimator turns the bitstream into a code. It converts at two speeds: fine (160 clocks) and fast (40 clocks) at a 100 kHz clock. The analog part runs from vdda (3.0 to 3.6 V, sg13_hv devices) and the logic from vddd (1.08 to 1.32 V, sg13g2_stdcell).

```
 vdda --+---------------+------------------+---------------+
     ptat_ref --bias-- frontend --vbe0,vbe1-- integrator1 --v1--+-- integrator2 --v2
     (dVBE/R loop,     (2 chopped 2 uA        (chopped OTA1,    |                   |
      start-up,         sources, 9 npn13G2,    Cs = 5 Cu,        +---> comparator <--+
      ref_ok)           DEM mux)               Cfb = Cu, CI = 3 Cu)      | d
                           ^ dem, chop              ^ d                  |
              level_sync --+ win                    |                   |
 clk, en, rst_int --> level_up --> phase_gen -- p1 p2 p1e p2e strobe chop1 -+
                                                  level_down -- d, win, ref_ok
 vddd -- logic: control, sinc3 decimator -- code, done
            ^ start speed en rst_n
```

The output arithmetic (trim and temp) is not built yet, so the macro has no trim or temp port. Until it is, you compute the reading from the code with the project's Python package, which applies the same formula:

    mu = alpha S / ((alpha + trim) S + k M^3),   temp = A mu + B

with S the code, k = 5, M = 106 (fine) or 26 (fast), and the batch constants alpha, A and B in `lietherm/batch_constants.json`.

trim is the per-die one-point trim. Measure the die once at 25 C and choose trim so that the reading equals the die temperature. trim = 0 gives the untrimmed reading, and the package's reading functions from a code, `mu_from_code` and `reading_from_code`, take it as their trim argument. trim corrects alpha, not the reading, because the spread of VBE is PTAT: subtracting a fixed offset from the reading instead leaves much of that spread at other temperatures.

## Results

Every figure below comes from the schematic netlists simulated on transistors. No block is laid out yet and the real-number model does not exist yet, so no figure comes from an extracted layout or from the model. The table gives CI's `signoff run signoff/lietherm.toml` on commit 60b5cc4 (8 cores, one thread a run), whose circuits and CI benches are those of this commit.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| startup (start_us) | at most 50 us | 3.79 | 6.45 | 6.21 |
| supply_shift (shift_c) | within 0.3 C | -0.033 | -0.026 | -0.043 |
| settling (settle_us) | at most 2 us at slow | | 1.12 | |
| stability_int1 (pm_dm_deg, pm_cm_deg) | at least 60, 45 deg | 99.8, 94.9 | 99.6, 95.4 | 100.1, 94.7 |
| stability_int2 (pm_dm_deg, pm_cm_deg) | at least 60, 45 deg | 86.3, 66.8 | 86.5, 66.8 | 85.9, 66.6 |
| conversion_fast (error_c) at -40, 25, 125 C | within 1.5 C | 0.03, 0.03, 0.00 | 0.08, -0.07, -0.15 | -0.23, 0.03, 0.04 |
| conversion_fine (error_c) at -40, 25, 125 C | within 1.0 C | -0.064, -0.005, 0.065 | | |
| ripple_shift (shift_c) | within 0.2 C | -0.006 | | |
| supply_current (total_ua) | at most 80 uA | 29.19 | | |
| dem_step_shift (shift_uv, signoff/review.toml) | within 5 uV | -0.02 | 0.00 | -0.01 |

conversion_fine's error_c is the untrimmed fine reading minus the die temperature. conversion_fast's error_c is the fast reading minus the reading given by the same run's front-end voltages, so it leaves out the spread of VBE over process. Untrimmed readings at the slow and fast corners are further off than it, and the one-point trim removes that spread.

The fast conversions at tt gave codes 4949, 7200 and 12273 at -40, 25 and 125 C (Z = 0.2816, 0.4097 and 0.6983 against 0.2815, 0.4096 and 0.6983 from the same runs' front-end voltages). supply_current's 29.19 uA is 28.81 uA from vdda and 0.0004 uA into the shifters from vddd over ten conversion clocks, and 0.38 uA for the logic alone over six clocks of its own run on the synthesized netlist. A fine conversion in CI took 27 to 30 minutes of CPU time beside the other runs. Every open row is on the pending list with its reason.

The batch constants come from the front end's VBE0 and dVBE at the typical corner, from -40 to 125 C in 5 C steps (`python3 -m lietherm.characterize`): alpha = 8.1625, A = 757.79 C and B = -278.64 C, with a worst fit residual of 0.035 C. They are not fitted on a mismatch batch yet.

## Getting started

The project needs the tools of the chip machine image: ngspice 45 with d_cosim, Icarus Verilog, xschem, Yosys with read_slang, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

Run a conversion on transistors at a temperature you choose (25 C by default). It prints the code and the reading, among the other figures of the bench:

    make convert TEMP=25

It runs a fine conversion, which took 31 minutes on this project's 8-core machine, started alone and joined by other simulations in its last 12 minutes (1,832 s of wall time, 1,824 s of CPU time, 10.5 s a clock, reading 24.995 C), and 27 minutes of CPU time in CI's run. The machine's speed varied by half during this work (design note on converter run time), so expect 20 to 30 minutes. The command passes when the conversion_fine row is met, because model_agreement stays unmeasured until the real-number model exists. `make convert SPEED=fast` runs a fast one, in about 10 minutes (648 s of wall time beside a run of CI, and 426 s of CPU time for the same conversion in CI's run). The converter benches shorten the control's wait to 8 clocks through a parameter of the logic, since their supply is settled from the start. `signoff sim signoff/lietherm.toml convert_ramp --corner tt` runs a fast conversion on a 1 ms vdda ramp with the product's wait of 128 clocks.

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

The table gives the time of each bench in CI's `signoff run` on commit 60b5cc4, on 8 cores with one thread a run, read from the first and last files of each run. Two to three simulations of other work ran beside it for its first 30 minutes. The converter benches also print their own CPU time (cpu_s).

| Bench | Runs | Wall time | CPU time |
|---|---|---|---|
| convert_fine | 3 at tt, and 4 at slow and fast that fail at once (model_agreement) | 2,076 to 2,318 s | 5,141 s in all (1,623 to 1,825 s a run) |
| ripple | 1 (two ngspice processes) | 2,393 s | 1,620 s clean, 1,934 s with ripple |
| convert_fast | 9 | 5,891 s in all, 723 s the longest | 4,520 s in all (426 to 576 s a run) |
| supply_current | 1 | 1,083 s: the conversion, then the logic-only run | 197 s for the conversion |
| frontend_supply | 3 | 267 s in all, 101 s the longest | |
| settling | 1 | 160 s | |
| ptat_startup | 3 | 52 s in all | |
| stability_int1 | 3 | 49 s in all | |
| stability_int2 | 3 | 14 s in all | |
| dem_step (signoff/review.toml) | 3 | 115 s for the check | |

The spec check took 2,393 s of wall time, and all of .ci/run 42 minutes on 8 cores, with about 250 core-minutes of simulation. The CPU time of a run here grows by up to 40 % when the machine is full (design note on converter run time), so a 2-core machine, with two runs at a time, needs somewhat less than half of that, near its 120 minutes. The fine conversions cost about 3,250 Newton iterations a clock against the architecture's budget of about 2,900 (5 s a clock on one core), and that point stays open on the pending list.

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
