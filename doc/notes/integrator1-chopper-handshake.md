# integrator1: a phase started while OTA1's chopper was switching

The first fast conversion on the self-timed clock path read 1.09 C high at tt and 25 C (code 7242, Z = 0.41204 against 0.40958 from the same run's front-end voltages), where the clock path with timers had read within 0.03 C.

chop1 is phase_gen's phase latch, so it toggles at the second instant of every half clock, and the next phase rose a few gate delays after it. integrator1's chopper drive (integrator1_chopdrive) opens OTA1's input switches on the chop1 edge and closes the new ones only after two slow inverters, about 10 ns later. The new phase therefore began its charge transfer while OTA1 was cut off from the summing nodes, and Z from the code came out 0.6 % high.

The chopper drive now hands its settled state back to phase_gen. crossed (chop1 and the delayed output drive high) and straight (both low) are ports of integrator1, and phase_gen starts p1e only with clk and crossed, and p2e only with clkb and straight. phase_gen_timing at tt now gives a gap of 8.7 ns and the second instant 16.8 ns after the edge.

| Fast conversion at tt and 25 C | Code | Z from code | Z from front end | Error (C) |
|---|---|---|---|---|
| phase starts after chop1 | 7242 | 0.41204 | 0.40958 | +1.09 |
| phase starts after crossed or straight | 7200 | 0.40965 | 0.40958 | +0.03 |

Both rows come from `signoff sim signoff/lietherm.toml convert_fast --corner tt --at temp=25`. The second row ran on the circuits of this change with the comparator's input pairs equal (note on the comparator's skewed input pair).
