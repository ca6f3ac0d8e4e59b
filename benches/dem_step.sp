sampled dVBE across a DEM step

.include $ROOT/spice/ptat_ref.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/level_up.spice
.include $ROOT/spice/level_sync.spice
.include $ROOT/spice/level_down.spice
.options method=gear reltol=1e-4 chgtol=1e-15

* With en low, nodes between two PMOS that are both off (the cascode midpoints of the
* reference, the front end and the OTA) are held by leakage alone, and the operating point
* failed at every stepping. A 1 Tohm shunt on every node gives them a path and moves no
* node by more than a few uV.
.options rshunt=1e12

* One copy of the clock path and the front end, with integrator1 on the VBE lines
* Integrator1 is held in reset and the DAC at d = 0, so both copies load the VBE lines alike
* and only the timing of the DEM step differs between them. rst forces every completion, and
* the comparator, held by rst, keeps d low. Its second pair sits at vcmo, where a reset
* integrator2 would hold it.
.subckt copy vdda vddd vss clkl clklb enl enlb rstl rstlb chop dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+ vbe0 vbe1 p1e p2e demh0 demh1 chopup
xenup vdda vss enl enlb en enb level_up
xclkup vdda vss clkl clklb clk clkb level_up
xrstup vdda vss rstl rstlb rst rstb level_up
xref vdda vss en refok vbp vbpc vcmi vcmo ptat_ref
xpg vdda vss en enb clk clkb rst ready d db crossed straight strobe p1 p1b p2 p2b p1e p2e
+ fb1 nfb1 fb2 nfb2 chop1 chop1b phase_gen
xcmp vdda vss en rstb v1p v1n vcmo vcmo strobe d db ready comparator
xwindown vddd vss p1b win level_down

* the logic's set and clear lines, gated by the window
xsetc setc chop win vddd vss sg13g2_and2_1
xclrc clrc chop win vddd vss sg13g2_nor2b_1
xset0 set0 dem0 win vddd vss sg13g2_and2_1
xclr0 clr0 dem0 win vddd vss sg13g2_nor2b_1
xset1 set1 dem1 win vddd vss sg13g2_and2_1
xclr1 clr1 dem1 win vddd vss sg13g2_nor2b_1
xset2 set2 dem2 win vddd vss sg13g2_and2_1
xclr2 clr2 dem2 win vddd vss sg13g2_nor2b_1
xset3 set3 dem3 win vddd vss sg13g2_and2_1
xclr3 clr3 dem3 win vddd vss sg13g2_nor2b_1
xset4 set4 dem4 win vddd vss sg13g2_and2_1
xclr4 clr4 dem4 win vddd vss sg13g2_nor2b_1
xset5 set5 dem5 win vddd vss sg13g2_and2_1
xclr5 clr5 dem5 win vddd vss sg13g2_nor2b_1
xset6 set6 dem6 win vddd vss sg13g2_and2_1
xclr6 clr6 dem6 win vddd vss sg13g2_nor2b_1
xset7 set7 dem7 win vddd vss sg13g2_and2_1
xclr7 clr7 dem7 win vddd vss sg13g2_nor2b_1
xset8 set8 dem8 win vddd vss sg13g2_and2_1
xclr8 clr8 dem8 win vddd vss sg13g2_nor2b_1

xsyncc vdda vss setc clrc chopup chopupb level_sync
xsync0 vdda vss set0 clr0 demh0 dembh0 level_sync
xsync1 vdda vss set1 clr1 demh1 dembh1 level_sync
xsync2 vdda vss set2 clr2 demh2 dembh2 level_sync
xsync3 vdda vss set3 clr3 demh3 dembh3 level_sync
xsync4 vdda vss set4 clr4 demh4 dembh4 level_sync
xsync5 vdda vss set5 clr5 demh5 dembh5 level_sync
xsync6 vdda vss set6 clr6 demh6 dembh6 level_sync
xsync7 vdda vss set7 clr7 demh7 dembh7 level_sync
xsync8 vdda vss set8 clr8 demh8 dembh8 level_sync
xfe vdda vss vbp vbpc chopup chopupb demh0 demh1 demh2 demh3 demh4 demh5 demh6 demh7 demh8 dembh0 dembh1 dembh2 dembh3 dembh4 dembh5 dembh6 dembh7 dembh8 vbe0 vbe1 frontend
xint vdda vss vbp vbpc vcmi vcmo vbe0 vbe1 p1 p1b p2 p2b p1e p2e fb1 nfb1 fb2 nfb2
+ chop1 chop1b rst rstb v1p v1n crossed straight integrator1

* wire of the VBE buses and the integrator outputs' next stages, estimated
cwire0 vbe0 vss 20f
cwire1 vbe1 vss 20f
cv1p v1p vss 500f
cv1n v1n vss 500f
.ends copy

* supplies
vsupplya vdda 0 {vdd}
vsupplyd vddd 0 {vddd}

* logic outputs, shared by both copies
* en rises at 0.5 us and rst stays high. The clock rises at 10 us and 20 us. en, clk and rst
* reach the level_up pairs through a buffer and an inverter cell each, fed through 1 kohm
* with 2 ns edges. dem and chop, like the chip's, change 2 ns after a rising edge with 1 ns
* edges through 2 kohm.
vensrc ensrc 0 pwl(0 0 0.5u 0 0.502u {vddd})
rensrc ensrc enbuf 1k
xenbuf enl enbuf vddd 0 sg13g2_buf_1
xeninv enlb enbuf vddd 0 sg13g2_inv_1
vrstsrc rstsrc 0 {vddd}
rrstsrc rstsrc rstbuf 1k
xrstbuf rstl rstbuf vddd 0 sg13g2_buf_1
xrstinv rstlb rstbuf vddd 0 sg13g2_inv_1
vclksrc clksrc 0 pulse(0 {vddd} 10u 2n 2n 4.998u 10u)
rclksrc clksrc clkbuf 1k
xclkbuf clkl clkbuf vddd 0 sg13g2_buf_1
xclkinv clklb clkbuf vddd 0 sg13g2_inv_1
vlow low 0 0
vhigh high 0 {vddd}

* copy a steps DEM and chop at the 20 us edge, copy b a clock later (past the end of the run)
vdem0a dem0srca 0 pwl(0 {vddd} 20.002u {vddd} 20.003u 0)
rdem0a dem0srca dem0a 2k
vdem1a dem1srca 0 pwl(0 0 20.002u 0 20.003u {vddd})
rdem1a dem1srca dem1a 2k
vchopa chopsrca 0 pwl(0 0 20.002u 0 20.003u {vddd})
rchopa chopsrca chopa 2k
rdem0b high dem0b 2k
rdem1b low dem1b 2k
rchopb low chopb 2k
xa vdda vddd 0 clkl clklb enl enlb rstl rstlb chopa dem0a dem1a low low low low low low low
+ vbe0a vbe1a p1ea p2ea demh0a demh1a chopupa copy
xb vdda vddd 0 clkl clklb enl enlb rstl rstlb chopb dem0b dem1b low low low low low low low
+ vbe0b vbe1b p1eb p2eb demh0b demh1b chopupb copy

.tran 20n 20.3u
.save v(vdda) v(clkl) v(vbe0a) v(vbe1a) v(vbe0b) v(vbe1b) v(p1ea) v(p1eb) v(p2ea) v(p2eb)
+ v(demh0a) v(demh1a) v(chopupa) v(dem1a)
+ v(xa.xint.xnetwork.xap.top) v(xa.xint.xnetwork.xap.bcs)
+ v(xa.xint.xnetwork.xan.top) v(xa.xint.xnetwork.xan.bcs)
+ v(xb.xint.xnetwork.xap.top) v(xb.xint.xnetwork.xap.bcs)
+ v(xb.xint.xnetwork.xan.top) v(xb.xint.xnetwork.xan.bcs)

.control
run
meas tran vdda_v find v(vdda) at=1u
let half = vdda_v/2

* sampling instants, where p2e falls after the 10 us and 20 us edges
meas tran tsamp1a when v(p2ea)=$&half fall=1 from=10u
meas tran tsamp1b when v(p2eb)=$&half fall=1 from=10u
meas tran tsamp2a when v(p2ea)=$&half fall=1 from=20u
meas tran tsamp2b when v(p2eb)=$&half fall=1 from=20u

* ends of the gaps, where p1e starts to rise after the 10 us and 20 us edges
let start = vdda_v/10
meas tran tend1a when v(p1ea)=$&start rise=1 from=10u
meas tran tend1b when v(p1eb)=$&start rise=1 from=10u
meas tran tend2a when v(p1ea)=$&start rise=1 from=20u
meas tran tend2b when v(p1eb)=$&start rise=1 from=20u

* sampled dVBE of both copies
* Set A's Cs pair holds vbe0 - vbe1 once its top plates open at the fall of p2e, and keeps
* it through the gap while both plates move with the lines. The gap under rst lasts only a
* few ns, so the pair is read at the gap's end, before p1e closes its top plates onto the
* summing nodes. The lines themselves are read at the fall of p2e.
let vcsa = v(xa.xint.xnetwork.xap.top) - v(xa.xint.xnetwork.xap.bcs)
+ - v(xa.xint.xnetwork.xan.top) + v(xa.xint.xnetwork.xan.bcs)
let vcsb = v(xb.xint.xnetwork.xap.top) - v(xb.xint.xnetwork.xap.bcs)
+ - v(xb.xint.xnetwork.xan.top) + v(xb.xint.xnetwork.xan.bcs)
meas tran dvbe1a find vcsa at=tend1a
meas tran dvbe1b find vcsb at=tend1b
meas tran dvbe2a find vcsa at=tend2a
meas tran dvbe2b find vcsb at=tend2b
let dvbea = v(vbe0a) - v(vbe1a)
let dvbeb = v(vbe0b) - v(vbe1b)
meas tran lines2a find dvbea at=tsamp2a
meas tran lines2b find dvbeb at=tsamp2b
meas tran vbe0_2a find v(vbe0a) at=tsamp2a
meas tran vbe0_2b find v(vbe0b) at=tsamp2b

* when the stepped lines reach the front end, and how far they move the VBE lines
meas tran tdem when v(demh1a)=$&half rise=1 from=20u
meas tran tchop when v(chopupa)=$&half rise=1 from=20u
meas tran tlogic when v(dem1a)=0.6 rise=1 from=20u
meas tran dvbe_min min dvbea from=tsamp2a to=20.3u
meas tran dvbe_max max dvbea from=tsamp2a to=20.3u

let shift_uv = (dvbe2a - dvbe2b)*1e6
let reference_uv = (dvbe1a - dvbe1b)*1e6
let dvbe_mv = dvbe2b*1e3
let vbe0_mv = vbe0_2b*1e3
let lines_shift_uv = (lines2a - lines2b)*1e6
let vbe0_shift_uv = (vbe0_2a - vbe0_2b)*1e6
let logic_after_ns = (tlogic - 20u)*1e9
let read_after_ns = (tend2a - tsamp2a)*1e9
let dem_after_ns = (tdem - tsamp2a)*1e9
let chop_after_ns = (tchop - tsamp2a)*1e9
let disturb_uv = max(abs(dvbe_max - lines2a), abs(dvbe_min - lines2a))*1e6

echo "shift_uv = $&shift_uv"
echo "reference_uv = $&reference_uv"
echo "lines_shift_uv = $&lines_shift_uv"
echo "vbe0_shift_uv = $&vbe0_shift_uv"
echo "dvbe_mv = $&dvbe_mv"
echo "vbe0_mv = $&vbe0_mv"
echo "logic_after_ns = $&logic_after_ns"
echo "read_after_ns = $&read_after_ns"
echo "dem_after_ns = $&dem_after_ns"
echo "chop_after_ns = $&chop_after_ns"
echo "disturb_uv = $&disturb_uv"
.endc

.end
