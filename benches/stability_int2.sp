Loop gain of integrator2 in the integration phase
* Both loops are broken at the OTA outputs by Tian's method. Differential test signals
* give the differential loop, equal ones the CMFB loop.

.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/ptat_ref.spice

.param avp=0 avn=0 aip=0 ain=0

* supplies
vdda vdda 0 {vdd}
vsup2 vdda2 0 {vdd}

* reference, en held high
ren vdda en 10k
xref vdda 0 en ref_ok vbp vbpc vcmi vcmo ptat_ref

* integrator1 outputs as in its reset, both at vcmo through 5 kOhm
rv1p vcmo v1p 5k
rv1n vcmo v1n 5k

* phases held in p1, where set B transfers, reset off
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
vrst srst 0 0
rrst srst rst 500
vrstb srstb 0 {vdd}
rrstb srstb rstb 500

* integrator2 in its three parts, joined through the probe
xota vdda2 0 vbp vbpc sump sumn opx onx ctrl vbn integrator2_ota
xcmfb vdda2 0 vcmo vbn p1 p1b p2 p2b v2p v2n ctrl integrator2_cmfb
xnetwork vdda2 0 vcmi v1p v1n p1 p1b p2 p2b p1e p2e rst rstb v2p v2n sump sumn integrator2_network

* Tian probe
vinjp opx v2p dc 0 ac {avp}
vinjn onx v2n dc 0 ac {avn}
iinjp 0 opx dc 0 ac {aip}
iinjn 0 onx dc 0 ac {ain}

* comparator input, estimated at 20 fF a side
ccompp v2p 0 20f
ccompn v2n 0 20f

* DC servos
* In the integration phase the summing nodes and ctrl hold only charge. These servos set them
* where the running converter leaves them, through 1 TH inductors that are open in the sweep.
bsump sumpfix 0 v = v(vcmi) + 0.5*(v(v2p) - v(v2n))
lsump sumpfix sump 1e12
bsumn sumnfix 0 v = v(vcmi) - 0.5*(v(v2p) - v(v2n))
lsumn sumnfix sumn 1e12
bctrl ctrlfix 0 v = v(vbn) + 2*((v(v2p) + v(v2n))/2 - v(vcmo))
lctrl ctrlfix ctrl 1e12

* starting point for the operating point at the cold corner
.nodeset v(sump)=0.9 v(sumn)=0.9 v(opx)={vdd/2} v(onx)={vdd/2} v(v2p)={vdd/2} v(v2n)={vdd/2} v(ctrl)=0.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let i_int2_ua = -i(vsup2)*1e6
let v2_cm = (v(v2p) + v(v2n))/2
let sum_cm = (v(sump) + v(sumn))/2
echo "i_int2_ua = $&i_int2_ua"
echo "out_cm_v = $&v2_cm"
echo "in_cm_v = $&sum_cm"

* differential loop, voltage then current injection
alterparam avp=0.5
alterparam avn=-0.5
reset
ac dec 20 10 1g
let tv = -(v(opx) - v(onx))/(v(v2p) - v(v2n))
let aota = -(v(opx) - v(onx))/(v(sump) - v(sumn))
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
let tv = -(v(opx) + v(onx))/(v(v2p) + v(v2n))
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
