# Converter decks: operating point at the crossings

The converter decks start from the operating point at the corner's supply with en low. With the DC paths that the integrators and the phase generator now hold while en is low, the whole analog part converged at tt (3.3 V), slow (3.0 V, -40 C) and fast (3.6 V, 125 C), each through ngspice's dynamic gmin stepping, in a hand-run deck of the analog top with the logic's levels from sources.

It failed at tt with vdda at 3.6 V, and in the first sign-off run of the converter benches it failed at the slow and fast corners at 25 C, where the locked rows move the temperature away from the corner's own. ngspice named ptat_ref's npn13G2 (xq1) at the initial time point. With en low the reference carries no current, so the npn13G2 diodes and the nodes between two PMOS that are both off (the cascode midpoints of the reference and the front end) are held by nothing but their junctions.

The converter decks therefore set rshunt = 1e12, a 1 Tohm resistor from every node to ground. It draws at most 3.6 pA from a node, which moves the charge integrated on a summing node at 0.9 V by about 1e-5 of a fast conversion's signal charge. With it the operating point converged in all nine fast conversions of CI's sign-off run on commit c793199, the slow and fast corners at 25 C among them. A design fix in the blocks (defined levels on those nodes while en is low) was not made, and the plain operating point at 3.6 V and 25 C without the shunt still fails.
