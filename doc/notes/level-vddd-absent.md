# Level shifters: output state without vddd

The first level_up was a cross-coupled pair set by in and by its complement, both at vddd. With vddd absent both pull-downs are off, and the pair keeps whatever state it had, so en, clk and rst_int could stay high with the logic unpowered. The same holds for any latch written only from vddd-level signals.

The input stage of level_up and level_sync is now an hv inverter on in, whose PMOS pulls its output to vdda when in is low and also when vddd is absent, which takes the shifter's output low. That PMOS cannot be turned off by a vddd-level gate: the 0.3u/6u device passes 1.68 uA at tt with in at vddd (1.75 uA at fast), about a third of its current with in low. With en, one dem line and half of clk and chop high, that is about 5 uA in all.

A 0.3u/40u PMOS cut the idle current to 0.25 uA (level_shift at tt), with a 0.3u/4u PMOS from out to snap the node high and a second output inverter. The fast corner of phase_gen_timing then stopped with a timestep too small at the clock edge at 36 us, on the clock's level_up input, at chgtol 1e-15 and 1e-16 and with trtol 1 alike, and so it did with 0.3u/20u and 0.15u/12u, with or without the snap PMOS. With 0.3u/6u it ran through. The shifters keep 0.3u/6u, and the idle current is open.

| level_shift, signoff sim | tt | slow | fast |
|---|---|---|---|
| level_up vdda current with in high (nA) | 1678 | 1416 | 1748 |
| level_sync vdda current with in high (nA) | 1678 | 1424 | 1748 |
| level_up out, 1.4 us after vddd is removed (V) | 0.000 | 0.000 | 0.000 |
| level_sync out, after the next retime window (V) | -0.052 | -0.046 | -0.046 |
