# Level shifters: output state without vddd

level_up and level_sync are cross-coupled pairs. The logic writes level_up through NMOS on its true and complement outputs, and level_sync through NMOS on its set and clear lines. A shifter whose input is high then draws only leakage: level_shift reads 0.5 pA from vdda at tt and 0.77 nA at the fast corner for level_up, where the earlier shifters with an hv inverter on their input drew 1.68 uA. That inverter's PMOS pulled the output to its inactive level when vddd was absent, because a vddd-level gate cannot turn an hv PMOS from vdda off.

With vddd absent both pull-downs of a cross-coupled pair are off, and the pair keeps its state. en, clk and rst_int can then stay high with the logic unpowered, which misses the architecture's rule that each level_up output falls to its inactive level. The two rules cannot both be met by a shifter alone. A device that pulls the output low when in and its complement are both low needs a gate at vdda level that is high only while vddd is absent, and any gate derived from a vddd-level input through an hv device either conducts while that input is high or needs a bias. A shared vddd detector (an NMOS on vddd against a weak pull-up, one for the macro, with one NMOS on each shifter's output) would meet both rules at the cost of the detector's own current, and is not built yet. The point stays on the pending list (level_vddd_absent).

| level_shift, signoff sim | tt | slow | fast |
|---|---|---|---|
| level_up, up delay, worst edge (ns) | 2.47 | 4.24 | 2.20 |
| level_sync, delay after the window opens (ns) | 6.88 | 7.72 | 7.44 |
| level_up vdda current with in high (nA) | 0.0005 | 0.000007 | 0.77 |
| level_up out, 1.4 us after vddd is removed (V) | 3.30 | 3.00 | 1.26 |
| level_sync out, 1.4 us after vddd is removed (V) | 3.30 | 3.00 | 3.60 |
