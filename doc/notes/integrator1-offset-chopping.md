# integrator1: OTA1 offset under chopping does not depend on d

OTA1 is chopped at its input and output, with CI1 outside the choppers, and chop1 toggles in every non-overlap gap. Its offset therefore appears at the summing nodes with a sign that alternates every half clock. In integrator1 each Cfb shares its top plate with the Cs of its set and side, and that top plate moves between vcmi and the summing node in every half clock, whatever d is. The offset charge of a half clock is then (Cs + Cfb)·Vos·(-1)^n and cancels over an even number of half clocks. A reading of the switch network in which only one Cfb a side sees the moving summing node when d = 0 would instead leave Cfb·Vos·(1 - d)·(-1)^n, which does not fall in the sinc3 null and would act as a dVBE error.

benches/offset_chop.sp tells the two apart. It builds integrator1 from its three subcircuits with a 5 mV source in series with the plus input of OTA1, inside the choppers, and takes its bias from ptat_ref, its inputs from frontend and its phases from phase_gen. Three d patterns, each averaging d = 0.5 so that v1 stays within its swing, run for eight half clocks with and without the offset:

| Pattern | Sum of (1 - d)·(-1)^n over eight half clocks | Offset's share of v1 | Prediction of the second reading |
|---|---|---|---|
| a, 10 repeating | -4 | -10056.4 uV | -6.67 mV more than b |
| b, 1001 repeating | 0 | -10056.4 uV | reference |
| c, 01 repeating | +4 | -10054.5 uV | +6.67 mV more than b |

The offset's share is v1 after the eight half clocks with the offset minus v1 without it, both counted from the end of the reset. It is the same for the three patterns to within 2 uV. Its part that depends on d, taken against pattern b and divided by the gain of eight half clocks (2·Cs/CI1 = 10/3 per half clock), is an equivalent dVBE error of -0.0006 uV for pattern a and +0.07 uV for pattern c. The second reading would have given -250 uV and +250 uV. The 10 mV that remains does not grow with the number of half clocks, because it is the offset held across CI1 and the integrating set at the start and at the end of the run. An offset that was not chopped would have added 80 mV.

The figures come from a hand run of the deck with ngspice at tt (3.3 V, 25 C), about 6.5 minutes of CPU time for the six transients. The step of pattern b without the offset matched 2/3·(5·dVBE - d·VBE0) a half clock to 0.26 % (step_ratio = 0.9974). The deck was not run at slow or fast.
