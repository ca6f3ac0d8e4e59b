Offset of the chopped OTA1 against the decision pattern
* A 5 mV source in series with one input of OTA1, inside the choppers, stands for its offset.
* Each d pattern runs with and without it. What the offset adds to v1 after eight half clocks
* should not depend on d, because every top plate of Cs and Cfb moves between vcmi and the
* summing node in every half clock.

.include $ROOT/spice/ptat_ref.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/level_up.spice
.include $ROOT/spice/integrator1.spice

* Hold trtol at 1, as in the settling testbench, for phase_gen's timers.
.options trtol=1

.param vos=0 rsela=10k rselb=1e12 rselc=1e12

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference, en held high
ren vdda refen 10k
xref vdda 0 refen ref_ok vbp vbpc vcmi vcmo ptat_ref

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

* en, clock and reset from the logic at vddd through 1 kOhm with 2 ns edges
* Clock k rises at 1 us + k*10 us. rst is high for clock 0, so the eight half clocks run from
* the p1 of clock 1 to the p2 of clock 4.
vensrc ensrc 0 pwl(0 0 0.5u 0 0.502u {vddd})
rensrc ensrc enlogic 1k
xenup vddd vdda 0 enlogic en enb level_up
vclksrc clksrc 0 pulse(0 {vddd} 1u 2n 2n 4.998u 10u)
rclksrc clksrc clklogic 1k
xclkup vddd vdda 0 clklogic clk clkb level_up
vrstsrc rstsrc 0 pwl(0 {vddd} 11.005u {vddd} 11.007u 0)
rrstsrc rstsrc rstlogic 1k
xrstup vddd vdda 0 rstlogic rst rstb level_up

* decision patterns, one per half clock from the p1 of clock 1, changed inside the strobe
* a is 10 repeating, b is 1001 and c is 01. All three average d = 0.5, so v1 stays within its
* swing. The pattern of a run drives d and db through 10 kOhm, the others through 1 TOhm.
vda sda 0 pwl(0 0 11.020u 0 11.022u {vdd} 16.020u {vdd} 16.022u 0 21.020u 0 21.022u {vdd} 26.020u {vdd} 26.022u 0 31.020u 0 31.022u {vdd} 36.020u {vdd} 36.022u 0 41.020u 0 41.022u {vdd} 46.020u {vdd} 46.022u 0)
rda sda d {rsela}
vdba sdba 0 pwl(0 {vdd} 11.020u {vdd} 11.022u 0 16.020u 0 16.022u {vdd} 21.020u {vdd} 21.022u 0 26.020u 0 26.022u {vdd} 31.020u {vdd} 31.022u 0 36.020u 0 36.022u {vdd} 41.020u {vdd} 41.022u 0 46.020u 0 46.022u {vdd})
rdba sdba db {rsela}
vdb sdb 0 pwl(0 0 11.020u 0 11.022u {vdd} 16.020u {vdd} 16.022u 0 26.020u 0 26.022u {vdd} 36.020u {vdd} 36.022u 0 46.020u 0 46.022u {vdd})
rdb sdb d {rselb}
vdbb sdbb 0 pwl(0 {vdd} 11.020u {vdd} 11.022u 0 16.020u 0 16.022u {vdd} 26.020u {vdd} 26.022u 0 36.020u 0 36.022u {vdd} 46.020u {vdd} 46.022u 0)
rdbb sdbb db {rselb}
vdc sdc 0 pwl(0 0 16.020u 0 16.022u {vdd} 21.020u {vdd} 21.022u 0 26.020u 0 26.022u {vdd} 31.020u {vdd} 31.022u 0 36.020u 0 36.022u {vdd} 41.020u {vdd} 41.022u 0 46.020u 0 46.022u {vdd})
rdc sdc d {rselc}
vdbc sdbc 0 pwl(0 {vdd} 16.020u {vdd} 16.022u 0 21.020u 0 21.022u {vdd} 26.020u {vdd} 26.022u 0 31.020u 0 31.022u {vdd} 36.020u {vdd} 36.022u 0 41.020u 0 41.022u {vdd} 46.020u {vdd} 46.022u 0)
rdbc sdbc db {rselc}

* phases
xpg vdda 0 vbp en clk rst d db p1 p1b p2 p2b p1e p2e strobe
+ fb1 nfb1 fb2 nfb2 chop1 chop1b retime bit0 bit1 phase_gen
cstrobe strobe 0 20f
cretime retime 0 80f

* integrator1 in its three parts, the offset in series with the OTA's plus input
xota vdda 0 vbp vbpc gpos gn op on ctrl vbn integrator1_ota
vos gpos gp dc {vos}
xcmfb vdda 0 vcmo vbn p1 p1b p2 p2b op on ctrl integrator1_cmfb
xnetwork vdda 0 vcmi vbe0 vbe1 p1 p1b p2 p2b p1e p2e fb1 nfb1 fb2 nfb2 chop1 chop1b rst rstb v1p v1n gp gn op on integrator1_network

* loads: integrator2's sampling capacitors and the comparator input, estimated
cloadp v1p 0 120f
cloadn v1n 0 120f

.control
set num_threads=1
save v1p v1n vbe0 vbe1

* v1 after the eight half clocks, for each pattern with and without the offset
foreach pattern a b c
  foreach offset 0 5m
    alterparam rsela=1e12
    alterparam rselb=1e12
    alterparam rselc=1e12
    alterparam rsel$pattern=10k
    alterparam vos=$offset
    reset
    tran 20n 51u 0 200n
    let v1 = v(v1p) - v(v1n)
    let dvbe = v(vbe0) - v(vbe1)
    meas tran v1_start find v1 at=11.1u
    meas tran v1_stop find v1 at=50.95u
    meas tran dvbe_stop find dvbe at=50.95u
    meas tran vbe0_stop find v(vbe0) at=50.95u
    let moved = v1_stop - v1_start
    let expected = 2/3*(40*dvbe_stop - 4*vbe0_stop)
    echo "pattern $pattern, offset $offset: v1 moved by $&v1_stop V"
  end
end

* what the offset adds to v1 with each pattern
* Each run leaves its results in a plot of its own, tran1 to tran6 in the order above.
setplot const
let offset_a_uv = (tran2.moved - tran1.moved)*1e6
let offset_b_uv = (tran4.moved - tran3.moved)*1e6
let offset_c_uv = (tran6.moved - tran5.moved)*1e6

* differential v1 per volt of dVBE and half clock, 2*Cs/CI1
* Each half clock moves v1 by 2/3*(5*dVBE - d*VBE0); step_ratio checks that on pattern b.
let gain = 10/3
let step_ratio = tran3.moved/tran3.expected
let error_a_uv = (offset_a_uv - offset_b_uv)/(8*gain)
let error_c_uv = (offset_c_uv - offset_b_uv)/(8*gain)
echo "step_ratio = $&step_ratio"
echo "offset_a_uv = $&offset_a_uv"
echo "offset_b_uv = $&offset_b_uv"
echo "offset_c_uv = $&offset_c_uv"
echo "dvbe_error_a_uv = $&error_a_uv"
echo "dvbe_error_c_uv = $&error_c_uv"
.endc

.end
