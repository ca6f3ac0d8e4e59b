Loop gain of integrator1 in the integration phase
* Both loops are broken at the OTA outputs (op, on) by Tian's method. Differential test signals
* give the differential loop, equal ones the CMFB loop.

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/ptat_ref.spice
.include $ROOT/spice/frontend.spice

.param avp=0 avn=0 aip=0 ain=0

* supplies, one per block to read their currents
vdda vdda 0 {vdd}
vsup1 vdda1 0 {vdd}
vsup2 vdda2 0 {vdd}

* reference, en held high
ren vdda en 10k
xref vdda 0 en ref_ok vbp vbpc vcmi vcmo ptat_ref

* front end held in one DEM state, device 0 single and chop low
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

* phases held in p1 with d = 1, chopper straight, reset off
vp1 sp1 0 {vdd}
rp1 sp1 p1 500
vp1b sp1b 0 0
rp1b sp1b p1b 500
vp2 sp2 0 0
rp2 sp2 p2 500
vp2b sp2b 0 {vdd}
rp2b sp2b p2b 500
vp1e sp1e 0 {vdd}
rp1e sp1e p1e 500
vp2e sp2e 0 0
rp2e sp2e p2e 500
vfb1 sfb1 0 {vdd}
rfb1 sfb1 fb1 500
vnfb1 snfb1 0 0
rnfb1 snfb1 nfb1 500
vfb2 sfb2 0 0
rfb2 sfb2 fb2 500
vnfb2 snfb2 0 0
rnfb2 snfb2 nfb2 500
vchop1 schop1 0 0
rchop1 schop1 chop1 500
vchop1b schop1b 0 {vdd}
rchop1b schop1b chop1b 500
vrst srst 0 0
rrst srst rst 500
vrstb srstb 0 {vdd}
rrstb srstb rstb 500

* integrator1 in its three parts, joined through the probe
xota vdda1 0 vbp vbpc gp gn opx onx ctrl vbn integrator1_ota
xcmfb vdda1 0 vcmo vbn p1 p1b p2 p2b op on ctrl integrator1_cmfb
xnetwork vdda1 0 vcmi vbe0 vbe1 p1 p1b p2 p2b p1e p2e fb1 nfb1 fb2 nfb2 chop1 chop1b rst rstb v1p v1n gp gn op on crossed straight integrator1_network

* Tian probe
vinjp opx op dc 0 ac {avp}
vinjn onx on dc 0 ac {avn}
iinjp 0 opx dc 0 ac {aip}
iinjn 0 onx dc 0 ac {ain}

* loads: integrator2 samples v1 in p1, comparator input estimated at 20 fF a side
xint2 vdda2 0 vbp vbpc vcmi vcmo v1p v1n p1 p1b p2 p2b p1e p2e rst rstb v2p v2n integrator2
ccompp v1p 0 20f
ccompn v1n 0 20f

* DC servos
* In the integration phase the summing nodes and ctrl hold only charge. These servos set them
* where the running converter leaves them, through 1 TH inductors that are open in the sweep.
bsump sumpfix 0 v = v(vcmi) + 0.5*(v(v1p) - v(v1n))
lsump sumpfix gp 1e12
bsumn sumnfix 0 v = v(vcmi) - 0.5*(v(v1p) - v(v1n))
lsumn sumnfix gn 1e12
bctrl ctrlfix 0 v = v(vbn) + 2*((v(op) + v(on))/2 - v(vcmo))
lctrl ctrlfix ctrl 1e12
bsump2 sump2fix 0 v = v(vcmi) + 0.5*(v(v2p) - v(v2n))
lsump2 sump2fix xint2.sump 1e12
bsumn2 sumn2fix 0 v = v(vcmi) - 0.5*(v(v2p) - v(v2n))
lsumn2 sumn2fix xint2.sumn 1e12
bctrl2 ctrl2fix 0 v = v(xint2.vbn) + 2*((v(v2p) + v(v2n))/2 - v(vcmo))
lctrl2 ctrl2fix xint2.ctrl 1e12

* starting point for the operating point at the cold corner
.nodeset v(gp)=0.9 v(gn)=0.9 v(op)={vdd/2} v(on)={vdd/2} v(opx)={vdd/2} v(onx)={vdd/2} v(v1p)={vdd/2} v(v1n)={vdd/2} v(ctrl)=0.75 v(v2p)={vdd/2} v(v2n)={vdd/2} v(xint2.sump)=0.9 v(xint2.sumn)=0.9 v(xint2.ctrl)=0.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let i_int1_ua = -i(vsup1)*1e6
let i_int2_ua = -i(vsup2)*1e6
let v1_cm = (v(v1p) + v(v1n))/2
let sum_cm = (v(gp) + v(gn))/2
echo "i_int1_ua = $&i_int1_ua"
echo "i_int2_ua = $&i_int2_ua"
echo "out_cm_v = $&v1_cm"
echo "in_cm_v = $&sum_cm"

* differential loop, voltage then current injection
alterparam avp=0.5
alterparam avn=-0.5
reset
ac dec 20 10 1g
let tv = -(v(opx) - v(onx))/(v(op) - v(on))
let aota = -(v(opx) - v(onx))/(v(gp) - v(gn))
alterparam avp=0
alterparam avn=0
alterparam aip=0.5
alterparam ain=-0.5
reset
ac dec 20 10 1g
let is = i(vinjp) - i(vinjn)
let ti = (1 - is)/is
let T = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop_dm.txt T
let tdb = db(T)
let adb = db(ac1.aota)
meas ac loop_dc_gain_db find tdb at=10
meas ac loop_unity_hz when tdb=0
meas ac ota_dc_gain_db find adb at=10
* loaded GBW: the loop's unity-gain frequency over the feedback factor
let loop_unity_mhz = loop_unity_hz/1e6
let ota_gbw_mhz = loop_unity_mhz*10^((ota_dc_gain_db - loop_dc_gain_db)/20)
echo "loop_dc_gain_db = $&loop_dc_gain_db"
echo "loop_unity_mhz = $&loop_unity_mhz"
echo "ota_dc_gain_db = $&ota_dc_gain_db"
echo "ota_gbw_mhz = $&ota_gbw_mhz"

* common-mode loop
alterparam aip=0
alterparam ain=0
alterparam avp=0.5
alterparam avn=0.5
reset
ac dec 20 10 1g
let tv = -(v(opx) + v(onx))/(v(op) + v(on))
alterparam avp=0
alterparam avn=0
alterparam aip=0.5
alterparam ain=0.5
reset
ac dec 20 10 1g
let is = i(vinjp) + i(vinjn)
let ti = (1 - is)/is
let T = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
wrdata loop_cm.txt T
let tdb = db(T)
meas ac cm_loop_unity_hz when tdb=0
let cm_loop_unity_mhz = cm_loop_unity_hz/1e6
echo "cm_loop_unity_mhz = $&cm_loop_unity_mhz"
.endc

.end
