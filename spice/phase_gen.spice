* Phase generator

.subckt phase_gen vdda vss vbp en clk rst d db p1 p1b p2 p2b p1e p2e strobe
+ fb1 nfb1 fb2 nfb2 chop1 chop1b retime bit0 bit1

* clock complement
xclkbn clkb clk vss vss sg13_hv_nmos w=0.5u l=0.45u
xclkbp clkb clk vdda vdda sg13_hv_pmos w=1u l=0.45u

* strobe timers, one a half clock
* Each charges its ramp from one unit source (1 uA, PTAT) for the half in which its clock
* level holds, and is reset by the other half. Only one switch is on at a time, so the two
* share the source.
xsrca rampsrc vbp vdda vdda sg13_hv_pmos w=0.5u l=1u
xsw1 ramp1 clkb rampsrc vdda sg13_hv_pmos w=1u l=0.45u
xsw2 ramp2 clk rampsrc vdda sg13_hv_pmos w=1u l=0.45u
xrst1 ramp1 clkb foot vss sg13_hv_nmos w=1u l=0.45u
xrst2 ramp2 clk foot vss sg13_hv_nmos w=1u l=0.45u
xfoot foot en vss vss sg13_hv_nmos w=2u l=0.45u
xcap1 ramp1 vss cap_cmim w=5.8u l=5.8u
xcap2 ramp2 vss cap_cmim w=5.8u l=5.8u

* hold both ramps high while en is low, since vbp is then at vdda
xhold1 ramp1 en vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xhold2 ramp2 en vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* ramp ends, early1 and early2 low once 50 ns have passed
* Plain inverters: a feedback PMOS that snapped the ramp to vdda regenerated within one
* time step, and phase_gen_timing stopped inside that loop unless chgtol was cut tenfold.
* The gates that follow square the slow edge up (design note on phase_gen timers).
xe1n early1 ramp1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xe1p early1 ramp1 vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xe2n early2 ramp2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xe2p early2 ramp2 vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* gap timer, reset by the strobe and charged from the strobe's end
xsrcg gapsrc vbp vdda vdda sg13_hv_pmos w=0.5u l=1u
xswg rampg strobe gapsrc vdda sg13_hv_pmos w=1u l=0.45u
xrstg rampg strobe vss vss sg13_hv_nmos w=1u l=0.45u
xholdg rampg en vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xcapg rampg vss cap_cmim w=7.8u l=7.8u

* wait low once the gap has passed, a plain inverter like early1 and early2
xwn wait rampg vss vss sg13_hv_nmos w=1u l=0.45u
xwp wait rampg vdda vdda sg13_hv_pmos w=1u l=0.45u

* late = not(early1 and early2), high once the strobe time of this half has passed
xlaten1 late early1 laten vss sg13_hv_nmos w=1u l=0.45u
xlaten2 laten early2 vss vss sg13_hv_nmos w=1u l=0.45u
xlatep1 late early1 vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xlatep2 late early2 vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* strobe = nor(p1, p2, late)
* Taking p1 and p2 in makes the strobe rise only after the ending phase has fallen, so a
* new decision never reaches a DAC driver that is still on.
xstrp1 strobem1 p1 vdda vdda sg13_hv_pmos w=2u l=0.45u
xstrp2 strobem2 p2 strobem1 vdda sg13_hv_pmos w=2u l=0.45u
xstrp3 strobe late strobem2 vdda sg13_hv_pmos w=2u l=0.45u
xstrn1 strobe p1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xstrn2 strobe p2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xstrn3 strobe late vss vss sg13_hv_nmos w=0.5u l=0.45u

* retime = late and wait, or en low
xopenn1 openb late openm vss sg13_hv_nmos w=1u l=0.45u
xopenn2 openm wait vss vss sg13_hv_nmos w=1u l=0.45u
xopenp1 openb late vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xopenp2 openb wait vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xretn1 retime openb retm vss sg13_hv_nmos w=2u l=0.45u
xretn2 retm en vss vss sg13_hv_nmos w=2u l=0.45u
xretp1 retime openb vdda vdda sg13_hv_pmos w=2u l=0.45u
xretp2 retime en vdda vdda sg13_hv_pmos w=2u l=0.45u

* p1e = nor(wait, early1), then p1b and p1 one and two inverters later
* p1e thus opens first at the clock edge. The drivers give edges of a few ns on 300 fF.
xp1ep1 p1em wait vdda vdda sg13_hv_pmos w=4u l=0.45u
xp1ep2 p1e early1 p1em vdda sg13_hv_pmos w=4u l=0.45u
xp1en1 p1e wait vss vss sg13_hv_nmos w=1u l=0.45u
xp1en2 p1e early1 vss vss sg13_hv_nmos w=1u l=0.45u
xp1bn p1b p1e vss vss sg13_hv_nmos w=1u l=0.45u
xp1bp p1b p1e vdda vdda sg13_hv_pmos w=3u l=0.45u
xp1n p1 p1b vss vss sg13_hv_nmos w=1u l=0.45u
xp1p p1 p1b vdda vdda sg13_hv_pmos w=3u l=0.45u

* p2e, p2b and p2 likewise
xp2ep1 p2em wait vdda vdda sg13_hv_pmos w=4u l=0.45u
xp2ep2 p2e early2 p2em vdda sg13_hv_pmos w=4u l=0.45u
xp2en1 p2e wait vss vss sg13_hv_nmos w=1u l=0.45u
xp2en2 p2e early2 vss vss sg13_hv_nmos w=1u l=0.45u
xp2bn p2b p2e vss vss sg13_hv_nmos w=1u l=0.45u
xp2bp p2b p2e vdda vdda sg13_hv_pmos w=3u l=0.45u
xp2n p2 p2b vss vss sg13_hv_nmos w=1u l=0.45u
xp2p p2 p2b vdda vdda sg13_hv_pmos w=3u l=0.45u

* DAC switch drivers, inverters of db and d powered from the phase
xfb1p fb1 db p1 vdda sg13_hv_pmos w=1u l=0.45u
xfb1n fb1 db vss vss sg13_hv_nmos w=0.5u l=0.45u
xfb1o fb1 p1b vss vss sg13_hv_nmos w=0.5u l=0.45u
xnfb1p nfb1 d p1 vdda sg13_hv_pmos w=1u l=0.45u
xnfb1n nfb1 d vss vss sg13_hv_nmos w=0.5u l=0.45u
xnfb1o nfb1 p1b vss vss sg13_hv_nmos w=0.5u l=0.45u
xfb2p fb2 db p2 vdda sg13_hv_pmos w=1u l=0.45u
xfb2n fb2 db vss vss sg13_hv_nmos w=0.5u l=0.45u
xfb2o fb2 p2b vss vss sg13_hv_nmos w=0.5u l=0.45u
xnfb2p nfb2 d p2 vdda sg13_hv_pmos w=1u l=0.45u
xnfb2n nfb2 d vss vss sg13_hv_nmos w=0.5u l=0.45u
xnfb2o nfb2 p2b vss vss sg13_hv_nmos w=0.5u l=0.45u

* chop1 = early2 and not(early1 and clk), held low by rst
* chop1 rises when the p1 half passes its strobe time and falls when the p2 half does. It is
* built from the timers rather than from a latch, so it holds no state of its own, and
* early1 = early2 = 0 keeps it low while en is low.
xchan1 chopx early1 chopxm vss sg13_hv_nmos w=1u l=0.45u
xchan2 chopxm clk vss vss sg13_hv_nmos w=1u l=0.45u
xchap1 chopx early1 vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xchap2 chopx clk vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xchbn1 chopy early2 chopym vss sg13_hv_nmos w=1u l=0.45u
xchbn2 chopym chopx vss vss sg13_hv_nmos w=1u l=0.45u
xchbp1 chopy early2 vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xchbp2 chopy chopx vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xchcp1 chopm chopy vdda vdda sg13_hv_pmos w=2u l=0.45u
xchcp2 chop1 rst chopm vdda sg13_hv_pmos w=2u l=0.45u
xchcn1 chop1 chopy vss vss sg13_hv_nmos w=0.5u l=0.45u
xchcn2 chop1 rst vss vss sg13_hv_nmos w=0.5u l=0.45u
xchdn chop1b chop1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xchdp chop1b chop1 vdda vdda sg13_hv_pmos w=1u l=0.45u

* held takes the p2 decision from fb2 and nfb2
* The keepers of the three decision latches pass a few uA into about 15 fF. ngspice restarts
* a step that fails to converge from the failed iterate, and stronger keepers let a latch
* settle in its other state within the shorter step.
xhkn held heldb vss vss sg13_hv_nmos w=0.3u l=12u
xhkp held heldb vdda vdda sg13_hv_pmos w=0.3u l=6u
xhbkn heldb held vss vss sg13_hv_nmos w=0.3u l=12u
xhbkp heldb held vdda vdda sg13_hv_pmos w=0.3u l=6u
xhset heldb fb2 vss vss sg13_hv_nmos w=1u l=0.45u
xhclr held nfb2 vss vss sg13_hv_nmos w=1u l=0.45u
xhc held vss cap_cmim w=3u l=3u
xhbc heldb vss cap_cmim w=3u l=3u

* bit1 takes the p1 decision from fb1 and nfb1
xb1kn bit1 bit1b vss vss sg13_hv_nmos w=0.3u l=12u
xb1kp bit1 bit1b vdda vdda sg13_hv_pmos w=0.3u l=6u
xb1bkn bit1b bit1 vss vss sg13_hv_nmos w=0.3u l=12u
xb1bkp bit1b bit1 vdda vdda sg13_hv_pmos w=0.3u l=6u
xb1set bit1b fb1 vss vss sg13_hv_nmos w=1u l=0.45u
xb1clr bit1 nfb1 vss vss sg13_hv_nmos w=1u l=0.45u
xb1c bit1 vss cap_cmim w=3u l=3u
xb1bc bit1b vss cap_cmim w=3u l=3u

* bit0 takes held at the start of p1, together with bit1
xb0kn bit0 bit0b vss vss sg13_hv_nmos w=0.3u l=12u
xb0kp bit0 bit0b vdda vdda sg13_hv_pmos w=0.3u l=6u
xb0bkn bit0b bit0 vss vss sg13_hv_nmos w=0.3u l=12u
xb0bkp bit0b bit0 vdda vdda sg13_hv_pmos w=0.3u l=6u
xb0w bit0foot p1 vss vss sg13_hv_nmos w=1u l=0.45u
xb0set bit0b held bit0foot vss sg13_hv_nmos w=1u l=0.45u
xb0clr bit0 heldb bit0foot vss sg13_hv_nmos w=1u l=0.45u
xb0c bit0 vss cap_cmim w=3u l=3u
xb0bc bit0b vss cap_cmim w=3u l=3u

.ends phase_gen
