# Latches that flip when ngspice restarts a step

In the first runs of the new phase generator, with ptat_ref on vbp and the bench's 20 ns largest step, latches changed state with no input. The bit1 latch went from 0 to 3.3 V in one step of 0.5 ns while the gap timer's ramp passed about 1.1 V, the comparator's StrongARM stage flipped a decision it had already made, 20 ns into the strobe, and at the fast corner the run ended with a timestep too small at a clock edge. With a largest step of 2 ns the same deck ran through, and the flips came back at 5 ns.

The cause is in how ngspice retries a step. When Newton fails, the step is cut by eight and solved again, starting from the last iterate of the failed attempt. ngspice's own device models start the retry from values predicted from their state history, but the OSDI devices (PSP for every MOS of the kit) read the node voltages of that failed iterate. A latch node that ended the failed attempt on the wrong side is then solved on that side. The 0.5 ns step of the bit1 flip is one eighth of the 4 ns attempt before it. Raising itl4 to 100, gmin, abstol, rshunt and maxord changed nothing.

What was changed:

- The three decision latches of phase_gen (held, bit0 and bit1) have keepers of a few uA (0.3u/12u NMOS, 0.3u/6u PMOS) and 13.5 fF of cap_cmim on each node. A restarted step of a few ns cannot then swing a node across its threshold. They are written by 1 um NMOS from the DAC drivers, so writes still take a few ns.
- chop1 is built from the timers (early1, early2 and clk) and rst with gates only, so it holds no state that a restart could lose.
- level_sync's cross-coupled loads pass about 5 uA, and its low node floats between windows, which a restart cannot move either.
- phase_gen_timing runs at chgtol=1e-15, which keeps the steps short enough that Newton does not fail at any of the three corners. The old deck used 1e-16.

The comparator's StrongARM stage cannot be made weak, and a weakened SR latch made decisions wrong (see the comparator note of the same date). Any deck that holds the comparator therefore still depends on steps that Newton solves. In a scratch deck at tt, trtol=1, which the converter decks get from their XSPICE devices, also ran through without a flip (7057 points against 8883 at chgtol=1e-16), but that was not checked at the other corners.

| Setting of phase_gen_timing | Corner | Result |
|---|---|---|
| defaults (trtol 7, chgtol 10 fC) | tt | timestep too small at 41 us |
| trtol=1 | fast | timestep too small at 36 us, at a clock edge |
| chgtol=1e-15 | tt, slow, fast | no error, every decision and bit right |
| chgtol=1e-16 | fast | no error, 37 % more time points than 1e-15 |
