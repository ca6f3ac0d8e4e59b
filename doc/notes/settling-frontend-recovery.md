# Settling: the front end, not OTA1, held the tail

With ptat_ref, frontend and phase_gen in the settling testbench, integrator1 missed the 2 us row at the slow corner. The OTA was not the cause. The tail came from the front end, which must return to VBE0 after every phase start with only its bias current.

## Cause

At each phase start, vbe0 supplies the charge of two Cfb bottom plates that rise from vss to VBE0 (the minus side of the integrating set and the plus side of the sampling set), about 0.53 pC with d = 1, and two Cs plates that step by dVBE, about 0.15 pC. This charge is fixed by the transfer itself, so no switching order avoids it. At -40 C and the slow corner ptat_ref gives 0.707 uA, so vbe0 falls by 0.31 V, the single npn13G2 turns off, and the line slews back at the source current for about 1 us. The rest is a linear tail with the diode's 29 kOhm and the line's capacitance, a time constant of about 0.16 us (0.37 us a decade). vbe1 is pushed up instead, and its eight devices absorb that within a few tens of nanoseconds. v1 follows vbe0 through Cs and Cfb, and the summing-node error during the tail is the OTA's lag behind a moving input.

You can see the split in the scratch runs below. They use the settling testbench's structure with ptat_ref and frontend as transistors but ideal phases with 5 ns edges (held high for the first microsecond, as phase_gen does with en low), run by hand with ngspice at the slow corner.

| Run (slow corner, ideal phases) | settle_us | 1 % | 0.1 % |
|---|---|---|---|
| ptat_ref and frontend as committed | 2.17 | 1.43 | 1.80 |
| same, vbe0 and vbe1 from ideal sources at the same levels | 0.68 | 0.36 | 0.52 |
| sense switches 4 um wide instead of 1 um | 2.14 | 1.42 | 1.79 |
| vcmi from an ideal source | 2.20 | 1.45 | 1.83 |
| Cfb at half size (k = 10, smaller step and band) | 1.87 | 1.19 | 1.54 |
| front-end sources at 1.5 units, Nx=1 | 1.61 | 1.04 | 1.32 |
| front-end sources at 2 units, Nx=2 (kept) | 1.32 | 0.84 | 1.08 |

With ideal inputs integrator1 settles in 0.68 us, so its loop (2.4 MHz at slow in stability_int1) has ample margin. The sense switches and vcmi do not matter. A decoupling capacitor on vbe0 and vbe1 was tried earlier (integrator1-dac-injection.md) and slowed the tail, as expected from a larger capacitance on the same 29 kOhm.

## Fix

Each front-end source is now two units (4u/4u and a 4u/1u cascode, 2 uA at tt), and each of the nine npn13G2 has two emitters (Nx=2). The current density, and so VBE and dVBE, stay the same to within 0.6 mV and 2 uV, while the slew time and the diode resistance both halve. No device was added. The front end now draws 4 uA at tt instead of 2 uA.

| Figure | before | after | Run |
|---|---|---|---|
| settle_us, tt / slow / fast | 1.53 / 1.98 / 1.31 | 0.95 / 1.21 / 0.84 | `signoff sim signoff/lietherm.toml settling --corner C` |
| settle_us, scratch deck, tt / slow / fast | 1.65 / 2.17 / 1.35 | 1.03 / 1.32 / 0.87 | scratch deck above |
| VBE0 at 25 C, tt | 0.66817 V | 0.66758 V | the characterization deck of lietherm/characterize.py, by hand |
| dVBE at 25 C, tt | 54.687 mV | 54.686 mV | same |
| shift_c, tt / slow / fast | -0.031 / -0.021 / -0.042 C | -0.033 / -0.026 / -0.043 C | `signoff sim signoff/lietherm.toml frontend_supply --corner C` |

The batch constants in lietherm/batch_constants.json were fitted on the old front end. With them, the new front end reads 0.13 to 0.17 C higher than the old one from -40 C to 125 C at tt (an error of 0.09 to 0.21 C instead of within 0.04 C), so the constants must be fitted again by lietherm/characterize.py.

The testbench starts with phase_gen's en low, so both OTAs drive their outputs onto vcmo through the CMFB switches until en rises, and vcmo, a divider with 4 pF, takes a few microseconds to recover. With one reset clock the figures were 1.07, 1.38 and 1.77 us at tt, slow and fast (1.66, 2.30 and 1.77 us before the change), and with three reset clocks 1.18 us at slow. The testbench therefore measures the p1 of clock 2, after two reset clocks.

## Cost

The settling testbench at the slow corner, run by hand from the deck that signoff writes with `rusage all` after the transient, took 8,103 accepted and 1,331 rejected time points and 25,414 Newton iterations (116 s) before the change, and 8,142, 1,332 and 25,671 (143 s, with a second run beside it) after. The scratch deck took 7,935, 253 and 19,231 before and 7,952, 258 and 19,836 after. The device count is unchanged.
