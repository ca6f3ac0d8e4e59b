# level_up and level_sync at the slow corner

This note belongs to the first candidate of the clock path, which was not kept (phase_gen-first-candidate.md).

In level_shift at the slow corner the first level_sync never switched for a rising input, and level_up took 32 ns to pull clk low.

At -40 C an hv NMOS with its gate at vddd (1.08 V) carries only about 32 uA per micron, and the pass device of level_sync leaves the sampled node near 0.96 V, where a 1u device gives 16 uA. The 0.5u/2u PMOS load gives 21 uA at that corner, so the pull-down lost. The NMOS whose gate is at vddd also conducted backwards from the sampled node into the low output at the start of the write and pulled the sampled node down further. In level_up the 3u pull-down of out stood against a 1u/1u load of 75 uA.

Both shifters are now sized for three to one at the slow corner: level_up has a 4u pull-down against a 0.5u/1u load for out, level_sync has 2u pull-downs against 0.5u/4u loads and a 2u pass device. level_shift then switches at tt, slow and fast, with level_up delays of 2.5 to 8.5 ns at slow and the level_sync outputs moving 7 ns after retime.
