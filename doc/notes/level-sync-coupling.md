# level_sync: the logic's edge reached the sampled dVBE

level_sync holds the front end's dem and chop lines until retime opens at the strobe's end, after the top plates have opened. Its first two versions still let a DEM step move the sampled dVBE, which dem_step measures as the dVBE held by set A's Cs pair when DEM steps at that edge, against a copy that steps a clock later.

1. With one retime tail shared by both sides of the latch, a rising input turned on the set device while the clear device was still on, and the floating low output took charge from the high one through the tail. The sampled dVBE moved by about 2 mV at tt.
2. With separate tails but the input devices on the outputs, the logic's edge, which arrives about 1 ns before the top plates open, kicked the weakly held dem lines through the input devices' gate overlap by up to 0.2 V. A few aC into a bipolar node at 125 nA moves it by a millivolt, and the sampled dVBE moved by 264 uV at tt and 224 uV at slow, as much as the race that level_sync was meant to remove.

Each side now has its own stack with the retime device on the output, so the input devices only see their own middle node while retime is low. dem_step then gives a shift of 0.41 uV at tt and 0.35 uV at slow, and the lines move 57 ns (tt) and 77 ns (slow) after p2e falls. The retime edge itself still kicks the lines, but at the second instant, when no plate samples.
