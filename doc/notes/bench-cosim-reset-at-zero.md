# Converter bench: the logic missed its reset and held its outputs

With the clock pair, en and rst_int driven by the logic's own outputs, the first converter runs started with every shifter undefined and the logic never left its reset state.

d_cosim passes a digital input to the simulator only when it changes, and an output to the analog side only when it changes after time 0. The bench held rst_n low from time 0 and released it later, so Icarus saw rst_n unknown and then high, never a falling edge, and the asynchronous reset never acted. Every input started unknown in the same way, and outputs that the logic set at time 0 and kept (en_an, rst_a) never reached the shifters, which then had no operating point.

The bench wrapper in benches/lietherm_cosim.sv now takes each input at a defined level until the bench first moves it (win as 1, the others as 0), and holds every output low until rst_n first rises, so each output changes once after time 0. The converter decks pulse rst_n high, low at 0.2 us and high again at 1 us, which gives Icarus a real falling edge. The logic testbench itself is not affected, since it drives its inputs from time 0.
