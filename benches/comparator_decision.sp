comparator decision time and sign

.include $ROOT/spice/comparator.spice
.options method=gear reltol=1e-4

.param vcm={vdd/2}

* supply, and en and rstb high through 1 kohm as level_up drives them
vsupply vdda 0 {vdd}
venable enh 0 {vdd}
renable enh en 1k
rrun enh rstb 1k

* Each input comes from an integrator output. The OTA is estimated as
* 10 kohm in series, and the integrating and next-stage sampling
* capacitors as 1 pF to ground, so kickback shows up as it would there.
* Inputs step 300 ns after each strobe falls and sit still by the next one.
vsrc1p s1p 0 pwl(0 {vcm-12.5m}
+ 1.1u {vcm-12.5m} 1.11u {vcm+0.5m} 2.1u {vcm+0.5m} 2.11u {vcm-0.5m}
+ 3.1u {vcm-0.5m} 3.11u {vcm} 5.1u {vcm} 5.11u {vcm+100m}
+ 6.1u {vcm+100m} 6.11u {vcm-100m})
vsrc1n s1n 0 pwl(0 {vcm+12.5m}
+ 1.1u {vcm+12.5m} 1.11u {vcm-0.5m} 2.1u {vcm-0.5m} 2.11u {vcm+0.5m}
+ 3.1u {vcm+0.5m} 3.11u {vcm} 5.1u {vcm} 5.11u {vcm-100m}
+ 6.1u {vcm-100m} 6.11u {vcm+100m})
vsrc2p s2p 0 pwl(0 {vcm-12.5m}
+ 1.1u {vcm-12.5m} 1.11u {vcm} 3.1u {vcm} 3.11u {vcm+0.5m}
+ 4.1u {vcm+0.5m} 4.11u {vcm-0.5m} 5.1u {vcm-0.5m} 5.11u {vcm-99.5m}
+ 6.1u {vcm-99.5m} 6.11u {vcm+99.5m})
vsrc2n s2n 0 pwl(0 {vcm+12.5m}
+ 1.1u {vcm+12.5m} 1.11u {vcm} 3.1u {vcm} 3.11u {vcm-0.5m}
+ 4.1u {vcm-0.5m} 4.11u {vcm+0.5m} 5.1u {vcm+0.5m} 5.11u {vcm+99.5m}
+ 6.1u {vcm+99.5m} 6.11u {vcm-99.5m})
rsrc1p s1p v1p 10k
rsrc1n s1n v1n 10k
rsrc2p s2p v2p 10k
rsrc2n s2n v2n 10k
cload1p v1p 0 1p
cload1n v1n 0 1p
cload2p v2p 0 1p
cload2n v2n 0 1p

* Strobe once a microsecond, 60 ns wide with 3 ns edges, through 1 kohm
* as an estimate of the phase generator's driver. The first strobe
* clears d with a large negative input.
vstrobe sdrive 0 pulse(0 {vdd} 0.8u 3n 3n 60n 1u)
rstrobe sdrive strobe 1k
cstrobe strobe 0 20f

xdut vdda 0 en rstb v1p v1n v2p v2n strobe d db ready comparator

* next stage, the DAC drivers in phase_gen, about four hv gates on each output
cd d 0 10f
cdb db 0 10f

* phase_gen's latch side that ready pulls down, through the set device with clk high
* The keeper PMOS stays on here, where the real latch would flip and turn it off, so ready
* settles a little above ground during the strobe and returns high once the strobe falls.
* It has its own supply, so the comparator's charge is read alone.
vsupplylatch vddlatch 0 {vdd}
xlatchset latch vddlatch ready 0 sg13_hv_nmos w=3u l=0.45u
xlatchkeep latch 0 vddlatch vddlatch sg13_hv_pmos w=0.5u l=0.45u
clatch latch 0 40f
cready ready 0 5f

.tran 0.5n 7u
.save v(vdda) v(v1p) v(v1n) v(strobe) v(d) v(db) v(ready) i(vsupply)

.control
run
meas tran vsupply_v find v(vdda) at=0.5u
let half = vsupply_v/2

* strobe edges of the six cases
meas tran ts1 when v(strobe)=$&half rise=2
meas tran ts2 when v(strobe)=$&half rise=3
meas tran ts3 when v(strobe)=$&half rise=4
meas tran ts4 when v(strobe)=$&half rise=5
meas tran ts5 when v(strobe)=$&half rise=6
meas tran ts6 when v(strobe)=$&half rise=7

* d edges that follow
meas tran td1 when v(d)=$&half rise=1 from=ts1
meas tran td2 when v(d)=$&half fall=1 from=ts2
meas tran td3 when v(d)=$&half rise=1 from=ts3
meas tran td4 when v(d)=$&half fall=1 from=ts4
meas tran td5 when v(d)=$&half rise=1 from=ts5
meas tran td6 when v(d)=$&half fall=1 from=ts6

* completion of the same six decisions
meas tran tr1 when v(ready)=$&half fall=1 from=ts1
meas tran tr2 when v(ready)=$&half fall=1 from=ts2
meas tran tr3 when v(ready)=$&half fall=1 from=ts3
meas tran tr4 when v(ready)=$&half fall=1 from=ts4
meas tran tr5 when v(ready)=$&half fall=1 from=ts5
meas tran tr6 when v(ready)=$&half fall=1 from=ts6

* decisions held just before the next strobe
meas tran dv1 find v(d) at=2.7u
meas tran dv2 find v(d) at=3.7u
meas tran dv3 find v(d) at=4.7u
meas tran dv4 find v(d) at=5.7u
meas tran dv5 find v(d) at=6.7u
meas tran dv6 find v(d) at=6.99u

* kickback onto the first pair around a strobe
let vin1 = v(v1p) - v(v1n)
meas tran kick_dm pp vin1 from=1.79u to=1.9u
meas tran kick_cm pp v(v1p) from=1.79u to=1.9u

* supply charge over the six decisions
meas tran qsupply integ i(vsupply) from=1.7u to=6.99u

let t1 = (td1 - ts1)*1e9
let t2 = (td2 - ts2)*1e9
let t3 = (td3 - ts3)*1e9
let t4 = (td4 - ts4)*1e9
let t5 = (td5 - ts5)*1e9
let t6 = (td6 - ts6)*1e9
let rise_ns = max(max(t1, t3), t5)
let fall_ns = max(max(t2, t4), t6)
let slow_ns = max(rise_ns, fall_ns)
let r1 = (tr1 - ts1)*1e9
let r2 = (tr2 - ts2)*1e9
let r3 = (tr3 - ts3)*1e9
let r4 = (tr4 - ts4)*1e9
let r5 = (tr5 - ts5)*1e9
let r6 = (tr6 - ts6)*1e9
let ready_ns = max(max(max(r1, r2), max(r3, r4)), max(r5, r6))
let d_v1_plus_1mv = dv1 gt $&half
let d_v1_minus_1mv = dv2 gt $&half
let d_v2_plus_1mv = dv3 gt $&half
let d_v2_minus_1mv = dv4 gt $&half
let d_sum_plus_1mv = dv5 gt $&half
let d_sum_minus_1mv = dv6 gt $&half
let kickback_dm_mv = kick_dm*1e3
let kickback_cm_mv = kick_cm*1e3
let charge_pc = -qsupply/5*1e12
let current_ua = charge_pc*1e-12*200e3*1e6

echo "d_v1_plus_1mv = $&d_v1_plus_1mv"
echo "d_v1_minus_1mv = $&d_v1_minus_1mv"
echo "d_v2_plus_1mv = $&d_v2_plus_1mv"
echo "d_v2_minus_1mv = $&d_v2_minus_1mv"
echo "d_sum_plus_1mv = $&d_sum_plus_1mv"
echo "d_sum_minus_1mv = $&d_sum_minus_1mv"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "decision_ns = $&slow_ns"
echo "ready_ns = $&ready_ns"
echo "kickback_dm_mv = $&kickback_dm_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
echo "charge_pc = $&charge_pc"
echo "current_ua = $&current_ua"
.endc

.end
