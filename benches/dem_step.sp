sampled dVBE across a DEM step

.include $ROOT/spice/ptat_ref.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/level_up.spice
.include $ROOT/spice/level_sync.spice
.options method=gear reltol=1e-4 chgtol=1e-15

* With en low, nodes between two PMOS that are both off (the cascode midpoints of the
* reference, the front end and the OTA) are held by leakage alone, and the operating point
* failed at every stepping. A 1 Tohm shunt on every node gives them a path and moves no
* node by more than a few uV.
.options rshunt=1e12

* One copy of the clock path and the front end, with integrator1 on the VBE lines
* Integrator1 is held in reset and the DAC at d = 0, so both copies load the VBE lines alike
* and only the timing of the DEM step differs between them.
.subckt copy vdda vddd vss clkl enl rstl chop dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 vbe0 vbe1 p2e retime demh0 demh1 chopup
xenup vddd vdda vss enl en enb level_up
xclkup vddd vdda vss clkl clk clkb level_up
xrstup vddd vdda vss rstl rst rstb level_up
xref vdda vss en refok vbp vbpc vcmi vcmo ptat_ref
xpg vdda vss vbp en clk rst dlow dhigh p1 p1b p2 p2b p1e p2e strobe
+ fb1 nfb1 fb2 nfb2 chop1 chop1b retime bit0 bit1 phase_gen
rdlow dlow vss 10k
rdhigh dhigh vdda 10k
xsyncc vddd vdda vss chop retime chopup chopupb level_sync
xsync0 vddd vdda vss dem0 retime demh0 dembh0 level_sync
xsync1 vddd vdda vss dem1 retime demh1 dembh1 level_sync
xsync2 vddd vdda vss dem2 retime demh2 dembh2 level_sync
xsync3 vddd vdda vss dem3 retime demh3 dembh3 level_sync
xsync4 vddd vdda vss dem4 retime demh4 dembh4 level_sync
xsync5 vddd vdda vss dem5 retime demh5 dembh5 level_sync
xsync6 vddd vdda vss dem6 retime demh6 dembh6 level_sync
xsync7 vddd vdda vss dem7 retime demh7 dembh7 level_sync
xsync8 vddd vdda vss dem8 retime demh8 dembh8 level_sync
xfe vdda vss vbp vbpc chopup chopupb demh0 demh1 demh2 demh3 demh4 demh5 demh6 demh7 demh8 dembh0 dembh1 dembh2 dembh3 dembh4 dembh5 dembh6 dembh7 dembh8 vbe0 vbe1 frontend
xint vdda vss vbp vbpc vcmi vcmo vbe0 vbe1 p1 p1b p2 p2b p1e p2e fb1 nfb1 fb2 nfb2
+ chop1 chop1b rst rstb v1p v1n integrator1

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
* en rises at 0.5 us and rst stays high. The clock rises at 10 us and 20 us, and the logic's
* levels, like the chip's, change 2 ns after a rising edge with 1 ns edges through 2 kohm.
vensrc ensrc 0 pwl(0 0 0.5u 0 0.501u {vddd})
rensrc ensrc enl 2k
vrstsrc rstl 0 {vddd}
vclksrc clksrc 0 pulse(0 {vddd} 10u 2n 2n 4.998u 10u)
rclksrc clksrc clkbuf 1k
xclkbuf clkl clkbuf vddd 0 sg13g2_buf_1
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
xa vdda vddd 0 clkl enl rstl chopa dem0a dem1a low low low low low low low
+ vbe0a vbe1a p2ea retimea demh0a demh1a chopupa copy
xb vdda vddd 0 clkl enl rstl chopb dem0b dem1b low low low low low low low
+ vbe0b vbe1b p2eb retimeb demh0b demh1b chopupb copy

.tran 20n 20.3u
.save v(vdda) v(clkl) v(vbe0a) v(vbe1a) v(vbe0b) v(vbe1b) v(p2ea) v(p2eb) v(retimea)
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

* sampled dVBE of both copies
* Set A's Cs pair holds vbe0 - vbe1 once its top plates open at the fall of p2e, and keeps
* it through the gap while both plates move with the lines, so it is read 20 ns after the
* edge. The lines themselves are read at the fall of p2e.
let vcsa = v(xa.xint.xnetwork.xap.top) - v(xa.xint.xnetwork.xap.bcs)
+ - v(xa.xint.xnetwork.xan.top) + v(xa.xint.xnetwork.xan.bcs)
let vcsb = v(xb.xint.xnetwork.xap.top) - v(xb.xint.xnetwork.xap.bcs)
+ - v(xb.xint.xnetwork.xan.top) + v(xb.xint.xnetwork.xan.bcs)
meas tran dvbe1a find vcsa at=10.02u
meas tran dvbe1b find vcsb at=10.02u
meas tran dvbe2a find vcsa at=20.02u
meas tran dvbe2b find vcsb at=20.02u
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
echo "dem_after_ns = $&dem_after_ns"
echo "chop_after_ns = $&chop_after_ns"
echo "disturb_uv = $&disturb_uv"
.endc

.end
