# offset_chop: a stop at the fourth clock edge

The offset_chop deck, which has no row of the specification, stops with a timestep too small in ptat_ref's npn13G2 (xq1) at exactly 31.0 us at tt on the current circuits, where its clock starts the rise of clock 3. It stops there for all three decision patterns and with or without the 5 mV offset, with a largest step of 200 ns or 50 ns, and with itl4 = 100. The figure of the design review table came from this deck on the first candidate of the clock path.

A reduced deck of the first pattern alone, run to 31.2 us (39 s), shows how sensitive that instant is:

| Change | Result |
|---|---|
| none | stops at 31.0 us |
| itl4 = 100 | stops at 31.0 us |
| largest step 20 ns | stops at 31.0 us |
| rshunt 1e10 | stops at 31.0 us |
| gmin 1e-11 | stops at 31.0 us |
| gmin 3e-11 or 1e-10 | runs through |
| clock delayed by 0.3 ns | runs through |

A clock 0.3 ns later runs through, so the cause is not in any one setting. The stops of the converter decks at looser tolerances fall at the same kind of instant, at or just after a rising clock edge (design note on converter run time), and a larger gmin did not move those. The deck is not changed, and its run stays open on the pending list (offset_chop_run).
