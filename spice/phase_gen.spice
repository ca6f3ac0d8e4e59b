* Phase generator

.subckt phase_gen vdda vss vbp en clk rst d db p1 p1b p2 p2b p1e p2e strobe
+ fb1 nfb1 fb2 nfb2 chop1 chop1b retime bit0 bit1

* clock complement
xclkbn clkb clk vss vss sg13_hv_nmos w=1u l=0.45u
xclkbp clkb clk vdda vdda sg13_hv_pmos w=2u l=0.45u

* strobe timers
* sramp1 runs in the high half of clk and sramp2 in the low half. Each is reset at the
* edge that starts its half, charged at about 1 uA from the reference bias, and ends
* the strobe about 60 ns later. The feedback PMOS snaps the ramp to vdda once its
* inverter switches, so done1b and done2b have edges of a few ns.
* The switch sits above the source device, so that no charge stored between them is
* dumped onto the ramp when it starts. The source devices are small, because their
* gate charge kicks vbp at every switching instant.
xsswitch1 stop1 clkb vdda vdda sg13_hv_pmos w=1u l=0.45u
xsswitch2 stop2 clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xssource1 sramp1 vbp stop1 vdda sg13_hv_pmos w=0.5u l=2u
xssource2 sramp2 vbp stop2 vdda sg13_hv_pmos w=0.5u l=2u
xsreset1 sramp1 clkb sreset vss sg13_hv_nmos w=1u l=0.45u
xsreset2 sramp2 clk sreset vss sg13_hv_nmos w=1u l=0.45u
xsenable sreset en vss vss sg13_hv_nmos w=1u l=0.45u
xscap1 sramp1 vss cap_cmim w=3.7u l=3.7u
xscap2 sramp2 vss cap_cmim w=3.7u l=3.7u
xsinv1n done1b sramp1 vss vss sg13_hv_nmos w=1u l=0.45u
xsinv1p done1b sramp1 vdda vdda sg13_hv_pmos w=2u l=0.45u
xsinv2n done2b sramp2 vss vss sg13_hv_nmos w=1u l=0.45u
xsinv2p done2b sramp2 vdda vdda sg13_hv_pmos w=2u l=0.45u
xssnap1 sramp1 done1b vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xssnap2 sramp2 done2b vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* hold both timers ended while en is low
* The reference bias is off then, so these PMOS charge the ramps and the tail
* device opens the resets, whatever the clock does.
xshold1 sramp1 en vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xshold2 sramp2 en vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* gap timers
* Each starts when its strobe timer ends and raises the next phase about 110 ns
* later. The inverter that reads the ramp drives the phase complement itself.
xgswitch1 gtop1 done1b vdda vdda sg13_hv_pmos w=1u l=0.45u
xgswitch2 gtop2 done2b vdda vdda sg13_hv_pmos w=1u l=0.45u
xgsource1 gramp1 vbp gtop1 vdda sg13_hv_pmos w=0.5u l=2u
xgsource2 gramp2 vbp gtop2 vdda sg13_hv_pmos w=0.5u l=2u
xgreset1 gramp1 done1b vss vss sg13_hv_nmos w=1u l=0.45u
xgreset2 gramp2 done2b vss vss sg13_hv_nmos w=1u l=0.45u
xgcap1 gramp1 vss cap_cmim w=4.3u l=4.3u
xgcap2 gramp2 vss cap_cmim w=4.3u l=4.3u
xginv1n p1b gramp1 vss vss sg13_hv_nmos w=2u l=0.45u
xginv1p p1b gramp1 vdda vdda sg13_hv_pmos w=4u l=0.45u
xginv2n p2b gramp2 vss vss sg13_hv_nmos w=2u l=0.45u
xginv2p p2b gramp2 vdda vdda sg13_hv_pmos w=4u l=0.45u
xgsnap1 gramp1 p1b vdda vdda sg13_hv_pmos w=1u l=0.45u
xgsnap2 gramp2 p2b vdda vdda sg13_hv_pmos w=1u l=0.45u

* hold both phases on while en is low (done1b and done2b are low then)
xghold1 gramp1 en vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xghold2 gramp2 en vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* phases, 300 fF of switch gates each
xp1n p1 p1b vss vss sg13_hv_nmos w=2u l=0.45u
xp1p p1 p1b vdda vdda sg13_hv_pmos w=6u l=0.45u
xp2n p2 p2b vss vss sg13_hv_nmos w=2u l=0.45u
xp2p p2 p2b vdda vdda sg13_hv_pmos w=6u l=0.45u

* early phases, p1e = clk and p1, p2e = clkb and p2, both high while en is low
* They take the clock edge straight from clk and clkb, so they fall before p1 and p2
* and before the DAC drivers.
xp1en1 p1e en p1es vss sg13_hv_nmos w=3u l=0.45u
xp1en2 p1es clkb vss vss sg13_hv_nmos w=3u l=0.45u
xp1en3 p1es p1b vss vss sg13_hv_nmos w=3u l=0.45u
xp1ep1 p1e en vdda vdda sg13_hv_pmos w=3u l=0.45u
xp1ep2 p1em clkb vdda vdda sg13_hv_pmos w=6u l=0.45u
xp1ep3 p1e p1b p1em vdda sg13_hv_pmos w=6u l=0.45u
xp2en1 p2e en p2es vss sg13_hv_nmos w=3u l=0.45u
xp2en2 p2es clk vss vss sg13_hv_nmos w=3u l=0.45u
xp2en3 p2es p2b vss vss sg13_hv_nmos w=3u l=0.45u
xp2ep1 p2e en vdda vdda sg13_hv_pmos w=3u l=0.45u
xp2ep2 p2em clk vdda vdda sg13_hv_pmos w=6u l=0.45u
xp2ep3 p2e p2b p2em vdda sg13_hv_pmos w=6u l=0.45u

* half-clock windows, high from the end of the strobe to the next clock edge
* retime lets the level_sync copies take the logic's dem and chop.
xdone1n retime done1b vss vss sg13_hv_nmos w=1u l=0.45u
xdone1p retime done1b vdda vdda sg13_hv_pmos w=2u l=0.45u
xdone2n done2 done2b vss vss sg13_hv_nmos w=0.5u l=0.45u
xdone2p done2 done2b vdda vdda sg13_hv_pmos w=1u l=0.45u

* strobe, high from each clock edge to the end of its timer
xstrn1 strobe retime vss vss sg13_hv_nmos w=1u l=0.45u
xstrn2 strobe done2 vss vss sg13_hv_nmos w=1u l=0.45u
xstrp1 strm retime vdda vdda sg13_hv_pmos w=2u l=0.45u
xstrp2 strobe done2 strm vdda sg13_hv_pmos w=2u l=0.45u

* DAC drivers, fb = window and d, nfb = not fb
* nfb connects Cfb to its sampling level, so it may overlap the sampling phase.
xfb1n1 fb1 done1b vss vss sg13_hv_nmos w=1u l=0.45u
xfb1n2 fb1 db vss vss sg13_hv_nmos w=1u l=0.45u
xfb1p1 fb1m done1b vdda vdda sg13_hv_pmos w=2u l=0.45u
xfb1p2 fb1 db fb1m vdda sg13_hv_pmos w=2u l=0.45u
xnfb1n nfb1 fb1 vss vss sg13_hv_nmos w=1u l=0.45u
xnfb1p nfb1 fb1 vdda vdda sg13_hv_pmos w=2u l=0.45u
xfb2n1 fb2 done2b vss vss sg13_hv_nmos w=1u l=0.45u
xfb2n2 fb2 db vss vss sg13_hv_nmos w=1u l=0.45u
xfb2p1 fb2m done2b vdda vdda sg13_hv_pmos w=2u l=0.45u
xfb2p2 fb2 db fb2m vdda sg13_hv_pmos w=2u l=0.45u
xnfb2n nfb2 fb2 vss vss sg13_hv_nmos w=1u l=0.45u
xnfb2p nfb2 fb2 vdda vdda sg13_hv_pmos w=2u l=0.45u

* chopper drive, clk delayed to the end of the strobe and held low by rst
* chop1 = not (done2 or rst or (clk and done1b)). Each term of the OR overlaps the next
* at the clock edges, so chop1 changes only when a timer ends.
xchopn1 chop1 done2 vss vss sg13_hv_nmos w=1u l=0.45u
xchopn2 chop1 rst vss vss sg13_hv_nmos w=1u l=0.45u
xchopn3 chop1 clk chops vss sg13_hv_nmos w=2u l=0.45u
xchopn4 chops done1b vss vss sg13_hv_nmos w=2u l=0.45u
xchopp1 chopm1 done2 vdda vdda sg13_hv_pmos w=3u l=0.45u
xchopp2 chopm2 rst chopm1 vdda sg13_hv_pmos w=3u l=0.45u
xchopp3 chop1 clk chopm2 vdda sg13_hv_pmos w=3u l=0.45u
xchopp4 chop1 done1b chopm2 vdda sg13_hv_pmos w=3u l=0.45u
xchopbn chop1b chop1 vss vss sg13_hv_nmos w=1u l=0.45u
xchopbp chop1b chop1 vdda vdda sg13_hv_pmos w=2u l=0.45u

* decision latches
* Each latch is written through an NMOS pass device while its window is high and
* held by a weak inverter. The pass device leaves a written 1 near vdda - 1 V, so the
* strong inverter that reads it is skewed low.
* held takes d in the low half of clk.
xheldpass d done2 heldn vss sg13_hv_nmos w=0.5u l=0.45u
xheldfn heldn heldq vss vss sg13_hv_nmos w=0.5u l=4u
xheldfp heldn heldq vdda vdda sg13_hv_pmos w=0.5u l=2u
xheldqn heldq heldn vss vss sg13_hv_nmos w=1u l=0.45u
xheldqp heldq heldn vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* bit1 takes d in the high half of clk
xbit1pass db retime bit1n vss sg13_hv_nmos w=0.5u l=0.45u
xbit1fn bit1n bit1 vss vss sg13_hv_nmos w=0.5u l=4u
xbit1fp bit1n bit1 vdda vdda sg13_hv_pmos w=0.5u l=2u
xbit1qn bit1 bit1n vss vss sg13_hv_nmos w=1u l=0.45u
xbit1qp bit1 bit1n vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* bit0 takes the held decision together with bit1
xbit0pass heldq retime bit0n vss sg13_hv_nmos w=0.5u l=0.45u
xbit0fn bit0n bit0 vss vss sg13_hv_nmos w=0.5u l=4u
xbit0fp bit0n bit0 vdda vdda sg13_hv_pmos w=0.5u l=2u
xbit0qn bit0 bit0n vss vss sg13_hv_nmos w=1u l=0.45u
xbit0qp bit0 bit0n vdda vdda sg13_hv_pmos w=0.5u l=0.45u

.ends phase_gen
