# Converter decks: operating point at the crossings

The converter decks start from the operating point at the corner's supply with en low. With the DC paths that the integrators and the phase generator now hold while en is low, the whole analog part converged at tt (3.3 V), slow (3.0 V, -40 C) and fast (3.6 V, 125 C), each through ngspice's dynamic gmin stepping, in a hand-run deck of the analog top with the logic's levels from sources.

It failed at tt with vdda at 3.6 V, and in the first sign-off run of the converter benches it failed at the slow and fast corners at 25 C, where the locked rows move the temperature away from the corner's own. ngspice named ptat_ref's npn13G2 (xq1) at the initial time point. With en low the reference carries no current, so the npn13G2 diodes and the nodes between two PMOS that are both off (the cascode midpoints of the reference and the front end) are held by nothing but their junctions.

The converter decks therefore set rshunt = 1e12, a 1 Tohm resistor from every node to ground. It draws at most 3.6 pA from a node, which moves the charge integrated on a summing node at 0.9 V by about 1e-5 of a fast conversion's signal charge. With it the operating point converged in all nine fast conversions of CI's sign-off run on commit c793199, the slow and fast corners at 25 C among them. A design fix in the blocks (defined levels on those nodes while en is low) was not made, and the plain operating point at 3.6 V and 25 C without the shunt still fails.

## Without the snap PMOS of phase_gen

With phase_gen's three snap PMOS removed (note on phase_gen timers), the operating point of the fast-conversion deck failed at the fast corner and 25 C: dynamic gmin stepping, true gmin stepping and source stepping all failed, after warnings of a singular matrix at the comparator's outn, ptat_ref's c2 and the bias mirror of integrator1. The other eight crossings of corner and temperature converged.

The operating point is chaotic rather than marginal. Hand-run operating points of the nine decks (three corners, -40, 25 and 125 C) failed at up to three crossings, each time at different ones, when only rshunt (1e11 or 1e13 in place of 1e12), gmin (1e-11 or 1e-12), itl1 (1000), the solver (Sparse 1.3 in place of KLU) or the pivot tolerances changed; only rshunt 1e13 converged at all nine. Comparing the solutions at tt and 25 C for rshunt 1e11, 1e12 and 1e13 showed why: about 60 nodes sit between two devices that are both off while en is low, and their levels moved with the shunt, 52 of them by more than 0.05 V and up to 0.75 V. They are the cascode midpoints of ptat_ref (c1, c2, c4, cs, no, nv, ct, co), the OTA tails, tops and bias nodes of both integrators and their CMFB, the front end's ca, cb, fs and da, and the stack midpoints of phase_gen's gates and of level_sync.

In every such deck the direct Newton iteration failed and the dynamic gmin stepping decided. With gminfactor 2, which halves gmin at each step of that stepping in place of ngspice's tenth, the operating point converged in 44 of 45 decks: the nine crossings each at rshunt 1e11, 1e12 and 1e13, with Sparse 1.3 at 1e12, and with the snap PMOS put back at 1e12; it failed at tt and 125 C with the snap PMOS. gminfactor 1.5 failed in 7 of 54 decks, gminfactor 3 in 1 of 54, and pivrel 1e-6 with pivtol 1e-20 in 3 of 54. The converter decks at full supply set gminfactor 2. It changes only how the operating point is found, not the solution's accuracy or the transient. The supply-ramp deck (convert_ramp) starts with vdda at 0 V; there gminfactor 2 failed the dynamic stepping and the true gmin stepping found the point, which the bench counts as a failure (run 15 of the run-time note), while ngspice's default converged in the dynamic stepping (runs 14 and 16). That deck keeps the default.

This does not give the nodes a level. That needs a DC path on each of those nodes while en is low, in ptat_ref, both integrators, the front end, phase_gen and level_sync, and it remains open (operating_point on the pending list).

## A trial of holds on the floating nodes

A trial gave the floating nodes of each block a device or a stack order that holds them at a rail while en is low, block by block, and then put the blocks together. It was not kept.

| Block | Change | MOS |
|---|---|---|
| phase_gen | openm, retm and chopm held by reordering their stacks; strobem1, strobem2, laten, chopxm and foot by a 0.5u/0.45u PMOS on en each | +5 |
| integrator1, integrator2 | an enb port; tail1, tail, topp, topn, bn1, bn2, vbn and vbnc of each OTA held at vss by NMOS on enb, the CMFB plates following vbn through the refresh switches | +16 |
| comparator | tail held at vdda by a PMOS on en | +1 |
| ptat_ref | the comparator tail held at vss, nv and no at vdda | +3 |
| frontend | an enb port; fs held at vss by a 0.5u/4u NMOS (at 1u/0.5u the top's operating point failed at tt) | +1 |

Run on each block alone, the changes left the block benches within simulation noise at tt, slow and fast (phase_gen_timing, level_shift, comparator_decision, settling, stability_int1, stability_int2, frontend_supply, dem_step at tt), except ptat_startup at slow, whose start_us rose from 6.452 to 6.593 us. The disabled current of the macro stayed at 31 pA at tt and 25 C and 19 nA at the fast corner and 125 C. The cascode midpoints c1, c2, c4 and cs of ptat_ref and ca and cb of the front end stayed floating, as did setm in the ten level_sync copies.

Put together (26 more MOS, 435 in all), the blocks converged worse, not better. The operating point of the whole top at tt and 25 C converged with rshunt 1e13 only, and failed with rshunt 1e11 and with no shunt, where the committed circuits converge in all three, after singular-matrix warnings at ptat_ref's e2, the front end's fs and the retime latches. In the converter decks (rshunt 1e12, gminfactor 2) the operating point failed at four of the nine crossings (tt at -40 and 125 C, slow at 25 C, fast at 125 C) against none on the committed circuits. Holding nodes one at a time moves the chaotic solution rather than making it unique: the npn13G2 diodes, the rppd resistors between them and every node reached only through open switches still carry no current while en is low.

Two other changes were tried and dropped. Pulling vbp to vss while en is low holds every cascode midpoint with no added device, but the reference then restarts through an 8 uA overshoot, so start_us rose from 3.79 to 8.48 us at tt and the ptat_startup deck found no operating point at slow. A 0.3u/6u PMOS on setm of every level_sync copy, gated by its output, held setm but slowed the retimed write (sync_ns of level_shift) from 10.29 to 13.59 ns at tt, and level_sync has no en input of its own for a hold that acts only while en is low.
