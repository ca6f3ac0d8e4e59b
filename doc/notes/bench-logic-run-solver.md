# Supply bench: the logic-only run was too slow

The synthesized logic has about 800 cells, roughly ten thousand transistors. With ngspice's default sparse solver, 12 us of its transient took 160 s, so the 24 clocks that the supply bench needs would have taken over an hour. Most of the time went into the matrix solution, not into the device models.

The logic-only deck now selects KLU, which ran the same 12 us in 8 s of analysis. A reltol of 1e-2 halved the run again, and an idle run at 1e-2 read its supply current 15 % lower than at 1e-3 (0.38 against 0.45 uA). But with 1 ohm in series with vddd the run stopped on a timestep too small at vddd, after 18 clocks at reltol 1e-2 and after 2 clocks at 1e-3. The deck now runs at reltol 1e-3 with vddd straight from its source, for 18 clocks, which took 6.5 minutes with the bench's stand-in analog part.

The first full logic-only run then failed after its last clock, because the end of the averaging window, computed as 5 us plus 18 clocks, came out a rounding error later than the last time point. The run now goes on for half a clock past the window.

## A timestep too small at a clock edge, and the integration method

CI's supply bench on commit c793199 stopped its logic-only run with a timestep too small at a clock edge (125 us, node clk), with gear integration at reltol 1e-3. Hand runs on 22 December 2026 of the logic-only deck at tt, with fixed decision patterns in place of a conversion's, showed the stop to depend on small changes:

| Deck | Decision pattern | Result | Accepted points | Analysis s (loaded machine) | Logic current, clocks 12 to 18 (uA) |
|---|---|---|---|---|---|
| gear, largest step 1 us (the bench's deck) | A | done | 1,244 | 1,090 | 0.416 |
| gear, largest step 50 ns | A | timestep too small at 65.0006 us, node clk | 1,524 to the stop | 580 | |
| gear, clock edges cut into four PWL pieces | A | done | 1,939 | 1,148 | 0.535 |
| trap | A | done | 1,018 | 582 | 0.333 |
| trap | B, C, D (random, seeds 1 to 3) | done, done, done | 972, 964, 1,005 | 507, 507, 538 | 0.322, 0.328, 0.332 |

The three gear runs of the same pattern read the logic current 0.42 and 0.53 uA, the trap runs 0.32 to 0.33 uA across four patterns. Under trapezoidal integration the charge that a capacitor takes in a step is the step times the mean of the currents at its two ends, so the trapezoid sum of i(vlogic) that the bench averages is the charge that the run moved; under gear it is not, and its sum depends on where the points fall. The logic-only deck now runs with method=trap. Its logic current is about 1 % of the macro's, so even the spread of the gear runs moves total_ua by 0.2 uA against the 80 uA row.
