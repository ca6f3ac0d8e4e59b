# Comparator: a skewed input pair hid 1 mV decisions

The comparator's minus-side input devices were drawn 1 % wider (4.04 um) so that the balanced inputs of reset integrators, in the first gap after rst_int falls, would resolve at once to d = 0 instead of hanging in the latch until phase_gen's fallback ended the gap.

comparator_decision then decided d = 0 for every one of its 1 mV cases (+1 mV and -1 mV on each pair and on their sum) at tt. The 1 % skew of both pairs is an offset of a few mV, larger than the 1 mV that the comparator must resolve within 20 ns at the slow corner, and the decision time measures failed for lack of a rising d.

The pairs are equal again, as the architecture draws them. The balanced first gap after rst_int is left to the fallback, which ends it some 34 ns after the edge at tt (phase_gen_timing), and d keeps the 0 that rst_int left in the SR latch. With equal pairs every 1 mV case decides with the right sign at tt, slow and fast, in 0.82, 0.92 and 0.89 ns (`signoff sim signoff/lietherm.toml comparator_decision --corner C`).
