Settling of integrator1 on its largest step
* phase_gen holds every phase on until en rises, so the run starts from an operating point with
* the reference already running. Two reset clocks let vcmo and the CMFB recover from that state,
* then set A integrates in the p1 of clock 2 with d = 1 from v1 = 0. The run stops at the falling
* clock edge, before p1e falls, so the end of the data closes the measured window.

.include $ROOT/spice/ptat_ref.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/level_up.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* Hold trtol at 1, as ngspice does by itself in the converter decks.
.options trtol=1

.param vcm={vdd/2}

* supplies, integrator1 on its own source to read its current
vdda vdda 0 {vdd}
vsup1 vdda1 0 {vdd}
vddd vddd 0 {vddd}

* reference, en held high
ren vdda refen 10k
xref vdda 0 refen ref_ok vbp vbpc vcmi vcmo ptat_ref

* front end held in one DEM state, device 0 single and chop low
* The step a1*(5*dVBE - VBE0) is largest where VBE0 is highest, at the cold corner.
rdem0 vdda dem0 10k
rdemb0 0 demb0 10k
rdem1 0 dem1 10k
rdemb1 vdda demb1 10k
rdem2 0 dem2 10k
rdemb2 vdda demb2 10k
rdem3 0 dem3 10k
rdemb3 vdda demb3 10k
rdem4 0 dem4 10k
rdemb4 vdda demb4 10k
rdem5 0 dem5 10k
rdemb5 vdda demb5 10k
rdem6 0 dem6 10k
rdemb6 vdda demb6 10k
rdem7 0 dem7 10k
rdemb7 vdda demb7 10k
rdem8 0 dem8 10k
rdemb8 vdda demb8 10k
rchop 0 chop 10k
rchopb vdda chopb 10k
xfe vdda 0 vbp vbpc chop chopb dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+ demb0 demb1 demb2 demb3 demb4 demb5 demb6 demb7 demb8 vbe0 vbe1 frontend

* en, clock and reset from the logic, a buffer and an inverter cell each, fed through 1 kOhm
* with 2 ns edges
* en rises at 0.5 us and clock k at 1 us + k*10 us. rst is high for clocks 0 and 1 and falls
* 50 ns before the edge of clock 2, so that the comparator decides that gap rather than the
* completion forced by rst, which would give d = 0.
vensrc ensrc 0 pwl(0 0 0.5u 0 0.502u {vddd})
rensrc ensrc enbuf 1k
xenbuf enlogic enbuf vddd 0 sg13g2_buf_1
xeninv enlogicb enbuf vddd 0 sg13g2_inv_1
xenup vdda 0 enlogic enlogicb en enb level_up
vclksrc clksrc 0 pulse(0 {vddd} 1u 2n 2n 4.998u 10u)
rclksrc clksrc clkbuf 1k
xclkbuf clklogic clkbuf vddd 0 sg13g2_buf_1
xclkinv clklogicb clkbuf vddd 0 sg13g2_inv_1
xclkup vdda 0 clklogic clklogicb clk clkb level_up
vrstsrc rstsrc 0 pwl(0 {vddd} 20.95u {vddd} 20.952u 0)
rrstsrc rstsrc rstbuf 1k
xrstbuf rstlogic rstbuf vddd 0 sg13g2_buf_1
xrstinv rstlogicb rstbuf vddd 0 sg13g2_inv_1
xrstup vdda 0 rstlogic rstlogicb rst rstb level_up

* comparator, its inputs 50 mV apart so that d = 1 once rst has fallen
xcomp vdda 0 en rstb cmp1p cmp1n cmp2p cmp2n strobe d db ready comparator
vcmp1p scmp1p 0 {vcm+25m}
vcmp1n scmp1n 0 {vcm-25m}
vcmp2 scmp2 0 {vcm}
rcmp1p scmp1p cmp1p 10k
rcmp1n scmp1n cmp1n 10k
rcmp2p scmp2 cmp2p 10k
rcmp2n scmp2 cmp2n 10k
ccmp1p cmp1p 0 1p
ccmp1n cmp1n 0 1p
ccmp2p cmp2p 0 1p
ccmp2n cmp2n 0 1p

* phases
xpg vdda 0 en enb clk clkb rst ready d db crossed straight strobe p1 p1b p2 p2b p1e p2e
+ fb1 nfb1 fb2 nfb2 chop1 chop1b phase_gen

* integrator1
xint1 vdda1 0 vbp vbpc vcmi vcmo vbe0 vbe1 p1 p1b p2 p2b p1e p2e fb1 nfb1 fb2 nfb2 chop1 chop1b rst rstb v1p v1n crossed straight integrator1

* loads: integrator2, and the comparator input estimated at 20 fF a side
xint2 vdda 0 vbp vbpc vcmi vcmo v1p v1n p1 p1b p2 p2b p1e p2e rst rstb v2p v2n integrator2
ccompp v1p 0 20f
ccompn v1n 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v1p v1n p1 vbe0 vbe1 d vsup1#branch
tran 5n 26u
let out = v(v1p) - v(v1n)
let window = v(p1)
wrdata settle.txt out window

* quantities the figure rests on
meas tran step_v find out at=26u
meas tran d_v find v(d) at=26u
meas tran vbe0_v find v(vbe0) at=26u
let dvbe = v(vbe0) - v(vbe1)
meas tran dvbe_v find dvbe at=26u
meas tran i_int1_a avg vsup1#branch from=21.5u to=26u
let i_int1_ua = -i_int1_a*1e6
echo "step_v = $&step_v"
echo "d_v = $&d_v"
echo "vbe0_v = $&vbe0_v"
echo "dvbe_v = $&dvbe_v"
echo "i_int1_ua = $&i_int1_ua"
.endc

.end
