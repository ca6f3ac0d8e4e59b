# Integrators: no operating point with en low

While en is low, phase_gen holds p1, p1e, p2 and p2e high, with nfb1 = nfb2 = 1, fb1 = fb2 = 0 and chop1 = 0, and ptat_ref carries no current. Every node of integrator1 and integrator2 must then have a DC path, so that the converter testbenches can start from an operating point.

## What failed

A deck of ptat_ref, frontend, integrator1 and integrator2 held at those levels (en low, the DEM and chop lines at the level that level_up gives without vddd, rst high or low) found no operating point at 3.3 V and tt. Gmin stepping, source stepping and the transient operating point all failed. Three causes were found.

- In the chopper drive of integrator1, each NOR gate had two PMOS in series from vdda. With chop1 held low both are open, and the node between them had no path at all.
- With the loop off, vcmi hangs on 235 kOhm and a diode without current, and vcmo on a divider whose top switch is open. The sampling and top-plate switches of both integrators join these nets to every summing node, top plate and OTA input, so a large part of the core was tied to vss only through a junction at zero bias.
- In the same way, vbe0 and vbe1 reach vss only through the npn13G2 junctions at zero bias, and the Cs switches join them.

With phases held in this way, integrator2's set B top plate is no longer open. Both its switches are closed while p1e and p2e are high.

## Fix

| Block | Change | MOS |
|---|---|---|
| integrator1 | the pull-up of each chopper gate passes outdelay (outdelayb) through one PMOS instead of a series pair from vdda | 94 to 92 |
| integrator1 | two NMOS in series, gated by p1 and p2, tie vbe1 to vss; both phases are high only while en is low | 92 to 94 |
| ptat_ref | an NMOS on enb ties vcmi to vss, another ties vcmo to vss, while en is low | 39 to 41 |

integrator1 keeps its MOS count, and its chopper sequence is unchanged: the input switches still open on the chop1 edge and close after the two slow inverters.

## Results

Each case is a plain `op` of the deck above, run by hand with ngspice at the corner's models and the supply shown, with rst high and with rst low (18 cases). The table counts the cases that converged, and how.

| Blocks | gmin | plain Newton | gmin stepping | failed |
|---|---|---|---|---|
| as before | 3e-12 | 0 | 10 | 8 |
| fixed | 1e-12 (default) | 0 | 16 | 2 (tt 3.0 V rst high, slow 3.0 V rst low) |
| fixed | 3e-12 (as the converter decks) | 0 | 18 | 0 |

No case converges without gmin stepping. ptat_ref and frontend alone, with the fix, converge by plain Newton at slow but need gmin stepping at tt and fast, and each OTA still has internal nodes that sit between open devices while its bias is off (the tail, the folding nodes, the cascode and sink gates). A 1 GOhm resistor from those nodes of integrator1's OTA to vss lets the deck with integrator1 alone converge by plain Newton at slow, so a plain operating point would need a defined level on each of them. That costs about ten devices an OTA, and it was not done.

The fix left the other rows as they were. `signoff sim signoff/lietherm.toml BENCH --corner C` gave the figures below, with the stability testbenches biased by ptat_ref and, for integrator1, fed by frontend.

| Figure | tt | slow | fast |
|---|---|---|---|
| ptat_startup start_us | 3.79 | 6.45 | 6.21 |
| stability_int1 pm_dm_deg, pm_cm_deg | 99.8, 94.9 | 99.6, 95.4 | 100.1, 94.7 |
| stability_int2 pm_dm_deg, pm_cm_deg | 86.3, 66.8 | 86.5, 66.8 | 85.9, 66.6 |
| integrator1 current (uA) | 13.6 | 9.5 | 20.3 |
| integrator2 current (uA) | 6.0 | 4.2 | 8.8 |

## Cost

The settling testbench at the slow corner (`signoff sim signoff/lietherm.toml settling --corner slow`) gives 1.21 us with these three changes and without them, but the run without them takes far longer. Its waveform holds 14,066 accepted time points against 8,142, most of the excess at each clock edge (about 1,100 to 2,700 in the microsecond after an edge against about 700), and its hand copy with `rusage all` was stopped after 20 minutes of CPU time, against 143 s with the changes (8,142 accepted and 1,332 rejected time points, 25,671 Newton iterations). The extra points fall where chop1 toggles, so the old chopper gates are the likely cause. That was not separated from the other two changes.
