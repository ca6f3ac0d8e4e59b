Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and with small behavioural models of the loop, and reported only the faults they could show. The plan was corrected for each one. The table gives each failing case, its severity, the fix, and the bench or run that covers it. Where that bench or run does not exist yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The sampling capacitors transfer OTA1's offset as if dVBE were off by it. A 1 mV offset reads 1.7 to 3.3 C high at 25 C, and the dVBE trim cannot remove it, so 18 to 45 % of dies miss 2.5 C after trim.
     - serious
     - OTA1 is chopped at its input and output with CI1 outside the choppers. The chopper toggles in every non-overlap gap and restarts at clock 0, so the offset charge alternates each half clock and falls in the sinc3 null. The residual is budgeted at 60 uV (1 sigma).
     - The chopper is in integrator1 and its sequence in phase_gen and the logic testbench (clock 0 state). Not built yet: the fixed-seed mismatch run of integrator1 with and without the chopper, convert_fine with a mismatch seed, model_spread with OTA1 offset and switch injection, and the planted fault that stops the chopper.
   * - The kit's 10 % area mismatch of each npn13G2 leaves, after DEM, a dVBE gain error of mean +0.21 % and sigma 0.11 %, so mean minus 3 sigma at 125 C misses 1.0 C in about 7 % of seed sets.
     - serious
     - The batch constants alpha, A and B are fitted on a batch of fixed-seed mismatch samples whose seeds differ from those of signoff, so the batch mean absorbs the bias.
     - Not built yet: the characterization script fits at the typical corner without mismatch for now. The fit on a mismatch batch and model_spread come with the corners.
   * - At 12 minutes a fine conversion, the whole-converter runs need about 240 core-minutes, and the ripple run alone reaches signoff's 30-minute limit.
     - serious
     - A fine conversion must take at most 7 minutes on one core. The ripple bench runs its two conversions as two single-thread ngspice processes at once and sets its minutes. Only the nodes a figure needs are saved, and faults aim at short benches.
     - The time of each bench in CI's run is tabled in the README. The 7-minute target is missed by far (about 70 s a clock), and the converter rows stay pending. The converter benches save only the five nodes their figures need.
   * - With en high while vdda ramps over 200 us, a wait counted from en ends at 80 us with nothing biased. The first decisions are stuck and the reading is 1 to 28 C off, with done still asserted. A short en pulse does the same mid-conversion.
     - serious
     - ptat_ref senses its running loop and raises ref_ok, which is shifted down to vddd. The 8-clock wait starts when ref_ok rises, a conversion aborts without done when en or ref_ok falls, and en is synchronized before it drives the analog part.
     - ptat_startup takes the worst of a 20 us ramp, a 1 ms ramp with en high and an en pulse. The logic testbench checks that an aborted conversion gives no done.
   * - 18 DEM states divide neither 160 nor 40 clocks, so a free-running sequence starts each conversion in another state and turns bipolar mismatch into 0.03 to 0.07 C rms of noise at 125 C.
     - minor
     - The DEM and chop sequences restart at clock 0 of every conversion.
     - The logic testbench checks DEM and chop at clock 0 of each conversion. Not built yet: the model's use of the same sequence.
   * - With Cs = 1 pF the thermal noise reaches about 0.039 C at 125 C, which misses the 0.03 C stretch row.
     - minor
     - Cu = 350 fF (Cs = 1.75 pF), OTA1 at 16 uA to keep its settling, and a fine budget of 0.03 C thermal plus 0.01 C quantization.
     - Not built yet: model_noise, with the noise of each phase from .noise.

Second review
-------------

After the first whole-converter runs, the changed parts of the plan were reviewed again against the measured run cost and the first circuits.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A fast conversion at tt costs about 20 s a clock on one idle core (2,212 accepted time points a clock, 93 % of them within 200 ns of a clock edge, in bursts at each tap of the RC delay line), so no converter row can be judged in CI.
     - serious
     - Gap delays from current-starved stages with fast edges, at most three switching instants a half clock, at most 400 MOS, lean level shifters, and the converter decks drive the shifters from dac_bridge through a buffer's output resistance.
     - The table of time points and seconds a clock in the run-time design note, and the bench CPU table in the README from CI's run. At xtrtol 2 a fine conversion takes about 16 s a clock, still three times the budget, so the fine rows stay pending; the fast conversions hold CI to 34 minutes on 8 cores.
   * - The whole macro has no DC operating point with en low, because integrator2's set B top plate floats while both its switches are open and the latches have no defined state.
     - serious
     - While en is low, phase_gen closes every integrator switch, the comparator holds d low and every latch takes one state. The converter benches start from the operating point at the corner's supply with en low.
     - The converter benches fail a run whose operating point needed a transient or failed its stepping, at every corner. The decks still need a 1 Tohm shunt on every node and a finer gmin stepping (gminfactor 2): about 60 nodes between two off devices have no level while en is low, which stays open. A trial that held about 40 of them made the operating point fail at four of nine crossings and was not kept (design note on the converter operating point).
   * - At the slow corner the logic's dem and chop reach the front end up to 2.4 ns after the clock edge, while p2e falls 1.8 ns after it, so a DEM step can move the sampled VBE by about 0.2 mV.
     - serious
     - Clocked shifters (level_sync) pass dem and chop only while a retime window is open, from the second switching instant, after the top plates have opened. The third review moved the window's end (below).
     - dem_step, at tt, slow and fast, kept as the row dem_step_shift (within 5 uV) of the project's own review configuration.
   * - The settling row is met only with an ideal bias. With 0.707 uA from ptat_ref at the slow corner the deck gives 2.10 us against 2.0 us.
     - serious
     - settling, stability_int1 and stability_int2 take ptat_ref as transistors, and settling also frontend and phase_gen. integrator1 is mended for at least 10 % margin on the schematic.
     - settling at tt, slow and fast with the real blocks.
   * - ref_ok rises at 2.54 to 2.83 V, so on a 1 ms ramp the first conversion runs below 3.0 V and done marks its reading. A start pulse given during the wait, or with en in the same clock, is dropped, and a conversion aborted by ref_ok uses up its request.
     - serious
     - The control waits 128 clocks after ref_ok, which outlasts the slowest ramp allowed (1 ms). A start request is remembered through the wait, cleared by rst_n and the fall of the synchronized en, and set again when ref_ok aborts a conversion while en stays high.
     - convert_ramp at tt, outside CI: the first reading after a 1 ms ramp came 0.020 C below that of its own front end (run 14 of the run-time design note). The logic testbench runs each start, abort and wait sequence.
   * - A phase generator frozen while rst_int is high gives clock 0 no sampling phase, so clock 1 integrates a stale sample.
     - minor
     - phase_gen is held only while en is low and runs through the reset clock, in which rst_int only holds chop1 low.
     - The converter benches' first clocks, and the logic testbench's DEM state at clock 0.
   * - Two equally correct fast conversions differ by their quantization, 15 to 22 LSB rms, so a code match within 2 LSB says nothing about a looser tolerance.
     - minor
     - A looser tolerance is kept only where fine readings at 25 C agree within 0.05 C.
     - The comparison in the run-time design note: fine readings at trtol 1 and xtrtol 2 agreed within 0.002 C (runs 13 and 27), and the decks at a settled supply run at xtrtol 2. xtrtol 3 agreed within 0.0015 C but stopped at six of nine crossings, and both stopped on the supply ramp, which keeps trtol 1.
   * - With one Cfb a side and the chopper toggled at half the decision rate, an OTA1 offset that meets Cfb only when d = 0 mixes with the bitstream down to DC, about 0.6 C at Z = 0.75 for 5 mV.
     - none, the case does not hold here
     - No change. The top plates of Cs and Cfb switch between vcmi and the summing node whatever d is, so the offset charge alternates each half clock and falls in the sinc3 null.
     - offset_chop at tt (`signoff sim signoff/lietherm.toml offset_chop --corner tt`) on the self-timed clock path: with 5 mV in series with one OTA1 input, the part of the offset's effect on v1 that depends on d is -0.022 and -0.056 uV of equivalent dVBE for the two patterns that differ from the reference pattern, against about 250 uV that the case predicts, and no decision is wrong. The deck runs with a PWL clock and a 5 ns largest step (design note on the offset_chop stop).

Third review
------------

The third review read the measured cost of the converter runs against the clock path that caused it, and the changed parts of the plan that followed.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The clock path's timers set the cost of every converter run. A half clock spent about 250, 240 and 240 accepted time points in 0 to 30, 30 to 100 and 100 to 300 ns after the edge, in five clusters of transitions, three of them at the ends of current-starved timer ramps. The benches needed a grid of 17 breakpoints a half clock and a 50 ns largest step to finish, and a fine conversion took 46 to 58 minutes.
     - serious
     - phase_gen is self-timed, with two switching instants a half clock. The clock edge drops the early phase and the phase, the strobe rises with them, and the comparator's completion flips the phase latch (chop1). The next phase rises once integrator1's chopper drive reports its new state. No timer, RC line or delay chain sets a time of its own. The converter benches run without the grid and with a 250 ns largest step.
     - phase_gen_timing at tt, slow and fast: gap 8.7 to 9.1 ns, second instant 16.8 to 20.4 ns after the edge, the copy whose comparator cannot decide ends its gaps 33.8 to 38.2 ns after the edge, and 42.5 ns at the latest at the crossings. The run-time design note tables the accepted points by window of the half clock with the nodes that move most, and the cost of the fine conversion at tt and 25 C.
   * - The simulation budget of 300 MOS (100 in the clock path) did not match a deck of 468 MOS, of which 203 were phase_gen and the 16 shifters.
     - serious
     - The budget is 5 s a clock of one core at about 380 MOS, with at most 120 in the clock path. The comparator's decision is captured by the logic on both clock edges through one level_down, in place of three latches in phase_gen, and the shifters are cross-coupled pairs written from the logic's true and complement outputs.
     - The deck holds 385 MOS, 114 of them in the clock path (phase_gen 54, three level_up 12, ten level_sync 40, four level_down 8). Every converter bench prints its accepted points, Newton iterations and seconds a clock. The logic testbench checks the capture of both decisions.
   * - While en is low and just after it rises, the comparator's inputs sit near 0 V and no completion can come, so a fallback timer would end every gap of the wait tens of ns after the edge.
     - serious
     - While rst_int is high the comparator's tail is off, d is held at 0 and phase_gen forces the completion with the strobe. The fallback is a slow inverter of the strobe built without bias.
     - phase_gen_timing's second copy, whose comparator has its inputs at 0 V, counts no transition later than 50 ns after its edge at tt, slow and fast (stuck_errors = 0). The converter benches run their first clocks after en on the same circuits.
   * - A retime window opened at a second instant and left open across the rising edge lets the logic's DEM and chop change reach the front end as the sample freezes.
     - serious
     - The window is the phase p1 shifted down to vddd. It opens at the second instant after the rising edge and closes at the first instant of the falling edge, and the logic gates its set and clear lines with it.
     - dem_step at tt, slow and fast: the sampled dVBE moved by -0.02, 0.00 and -0.01 uV, and the DEM lines changed 9.0, 11.5 and 9.2 ns after the sampling instant. phase_gen_timing checks the window at every edge (win_errors = 0).
