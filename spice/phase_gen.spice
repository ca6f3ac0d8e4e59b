* Phase generator

.subckt phase_gen vdda vss en enb clk clkb rst ready d db crossed straight strobe p1 p1b p2 p2b p1e p2e
+ fb1 nfb1 fb2 nfb2 chop1 chop1b

* phase latch, chop1 follows clk once the decision is in
* The comparator pulls ready low when its outputs are apart, and clk or clkb steers
* ready to the side that must fall. The keepers' PMOS are narrow so that three series
* NMOS win. chop1 is the latch itself, so the OTA1 chopper toggles at the second instant.
xqp chop1 chop1b vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xqn chop1 chop1b vss vss sg13_hv_nmos w=1u l=0.45u
xqbp chop1b chop1 vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xqbn chop1b chop1 vss vss sg13_hv_nmos w=1u l=0.45u
xset chop1b clk ready vss sg13_hv_nmos w=3u l=0.45u
xclr chop1 clkb ready vss sg13_hv_nmos w=3u l=0.45u

* latch low while en is low
xoff chop1 enb vss vss sg13_hv_nmos w=1u l=0.45u

* completion forced while rst is high
* The comparator's inputs then sit at reset integrators or at 0 V, and no decision
* would come.
xforce ready rst forcem vss sg13_hv_nmos w=3u l=0.45u
xforces forcem strobe vss vss sg13_hv_nmos w=3u l=0.45u

* fallback for a comparator that does not decide
* A slow inverter of the strobe, with no bias, ends the gap some 20 to 40 ns into the
* strobe. A decision lets the strobe fall first, and slow then only dips.
xslowp slow strobe vdda vdda sg13_hv_pmos w=1u l=0.45u
xslown slow strobe vss vss sg13_hv_nmos w=0.3u l=20u
xslowc slow vss cap_cmim w=4.5u l=4.5u
xlatep late slow vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xlaten late slow vss vss sg13_hv_nmos w=0.5u l=0.45u
xlate ready late vss vss sg13_hv_nmos w=1u l=0.45u

* p1e = clk and the chopper settled crossed, or en low; p2e likewise with clkb and straight
* integrator1's chopper drive sequences its switches in about 10 ns after chop1 toggles, and the
* next phase must not start its charge transfer before the OTA is connected again.
xp1yp1 p1y clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xp1yp2 p1y crossed vdda vdda sg13_hv_pmos w=1u l=0.45u
xp1yn1 p1y clk p1ym vss sg13_hv_nmos w=2u l=0.45u
xp1yn2 p1ym crossed vss vss sg13_hv_nmos w=2u l=0.45u
xp1ep1 p1e en vdda vdda sg13_hv_pmos w=4u l=0.45u
xp1ep2 p1e p1y vdda vdda sg13_hv_pmos w=4u l=0.45u
xp1en1 p1e en p1en vss sg13_hv_nmos w=2u l=0.45u
xp1en2 p1en p1y vss vss sg13_hv_nmos w=2u l=0.45u
xp2yp1 p2y clkb vdda vdda sg13_hv_pmos w=1u l=0.45u
xp2yp2 p2y straight vdda vdda sg13_hv_pmos w=1u l=0.45u
xp2yn1 p2y clkb p2ym vss sg13_hv_nmos w=2u l=0.45u
xp2yn2 p2ym straight vss vss sg13_hv_nmos w=2u l=0.45u
xp2ep1 p2e en vdda vdda sg13_hv_pmos w=4u l=0.45u
xp2ep2 p2e p2y vdda vdda sg13_hv_pmos w=4u l=0.45u
xp2en1 p2e en p2en vss sg13_hv_nmos w=2u l=0.45u
xp2en2 p2en p2y vss vss sg13_hv_nmos w=2u l=0.45u

* p1b and p1, then p2b and p2, a few ns edges on 300 fF
xp1bn p1b p1e vss vss sg13_hv_nmos w=1u l=0.45u
xp1bp p1b p1e vdda vdda sg13_hv_pmos w=3u l=0.45u
xp1n p1 p1b vss vss sg13_hv_nmos w=1u l=0.45u
xp1p p1 p1b vdda vdda sg13_hv_pmos w=3u l=0.45u
xp2bn p2b p2e vss vss sg13_hv_nmos w=1u l=0.45u
xp2bp p2b p2e vdda vdda sg13_hv_pmos w=3u l=0.45u
xp2n p2 p2b vss vss sg13_hv_nmos w=1u l=0.45u
xp2p p2 p2b vdda vdda sg13_hv_pmos w=3u l=0.45u

* strobe = nor(p1, p2), so it rises once the ending phase has fallen
xstrp1 strobem p1 vdda vdda sg13_hv_pmos w=2u l=0.45u
xstrp2 strobe p2 strobem vdda sg13_hv_pmos w=2u l=0.45u
xstrn1 strobe p1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xstrn2 strobe p2 vss vss sg13_hv_nmos w=0.5u l=0.45u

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

.ends phase_gen
