Offset of the chopped OTA1 against the decision pattern
* A 5 mV source in series with one input of OTA1, inside the choppers, stands for its offset.
* Each d pattern runs with and without it. What the offset adds to v1 after eight half clocks
* should not depend on d, because every top plate of Cs and Cfb moves between vcmi and the
* summing node in every half clock.

.include $ROOT/spice/ptat_ref.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/level_up.spice
.include $ROOT/spice/integrator1.spice

* Hold trtol at 1, as in the settling testbench.
.options trtol=1

.param vos=0 rsela=10k rselb=1e12 rselc=1e12
.param vcm={vdd/2}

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

* en, clock and reset from the logic, a buffer and an inverter cell each, fed through 1 kOhm
* with 2 ns edges
* Clock k rises at 1 us + k*10 us. rst is high for clock 0, so the eight half clocks run from
* the p1 of clock 1 to the p2 of clock 4. rst falls 50 ns before the edge of clock 1, so that
* the comparator decides that gap rather than the completion forced by rst.
vensrc ensrc 0 pwl(0 0 0.5u 0 0.502u {vddd})
rensrc ensrc enbuf 1k
xenbuf enlogic enbuf vddd 0 sg13g2_buf_1
xeninv enlogicb enbuf vddd 0 sg13g2_inv_1
xenup vdda 0 enlogic enlogicb en enb level_up
* List the clock's corners in a PWL. ngspice reads a pulse period of 10u one rounding step
* short, and at 31 us the pulse then set no breakpoint at the end of its rise, which left the
* first step after the edge at a tenth of the step before it.
vclksrc clksrc 0 pwl(0 0
+ 1u 0 1.002u {vddd} 6u {vddd} 6.002u 0
+ 11u 0 11.002u {vddd} 16u {vddd} 16.002u 0
+ 21u 0 21.002u {vddd} 26u {vddd} 26.002u 0
+ 31u 0 31.002u {vddd} 36u {vddd} 36.002u 0
+ 41u 0 41.002u {vddd} 46u {vddd} 46.002u 0)
rclksrc clksrc clkbuf 1k
xclkbuf clklogic clkbuf vddd 0 sg13g2_buf_1
xclkinv clklogicb clkbuf vddd 0 sg13g2_inv_1
xclkup vdda 0 clklogic clklogicb clk clkb level_up
vrstsrc rstsrc 0 pwl(0 {vddd} 10.95u {vddd} 10.952u 0)
rrstsrc rstsrc rstbuf 1k
xrstbuf rstlogic rstbuf vddd 0 sg13g2_buf_1
xrstinv rstlogicb rstbuf vddd 0 sg13g2_inv_1
xrstup vdda 0 rstlogic rstlogicb rst rstb level_up

* decision patterns, one per half clock from the p1 of clock 1
* a is 10 repeating, b is 1001 and c is 01. All three average d = 0.5, so v1 stays within its
* swing. Each pattern is a level 25 mV above or below vcm on the comparator's first pair, set
* 2.5 us before its gap. The pattern of a run drives the pair through 10 kOhm, the others
* through 1 TOhm.
xcomp vdda 0 en rstb cmp1p cmp1n cmp2p cmp2n strobe d db ready comparator
vpata spata 0 pwl(0 {vcm-25m}
+ 8.5u {vcm-25m} 8.51u {vcm+25m} 13.5u {vcm+25m} 13.51u {vcm-25m}
+ 18.5u {vcm-25m} 18.51u {vcm+25m} 23.5u {vcm+25m} 23.51u {vcm-25m}
+ 28.5u {vcm-25m} 28.51u {vcm+25m} 33.5u {vcm+25m} 33.51u {vcm-25m}
+ 38.5u {vcm-25m} 38.51u {vcm+25m} 43.5u {vcm+25m} 43.51u {vcm-25m})
rpata spata cmp1p {rsela}
vpatb spatb 0 pwl(0 {vcm-25m}
+ 8.5u {vcm-25m} 8.51u {vcm+25m} 13.5u {vcm+25m} 13.51u {vcm-25m}
+ 23.5u {vcm-25m} 23.51u {vcm+25m} 33.5u {vcm+25m} 33.51u {vcm-25m}
+ 43.5u {vcm-25m} 43.51u {vcm+25m})
rpatb spatb cmp1p {rselb}
vpatc spatc 0 pwl(0 {vcm-25m}
+ 13.5u {vcm-25m} 13.51u {vcm+25m} 18.5u {vcm+25m} 18.51u {vcm-25m}
+ 23.5u {vcm-25m} 23.51u {vcm+25m} 28.5u {vcm+25m} 28.51u {vcm-25m}
+ 33.5u {vcm-25m} 33.51u {vcm+25m} 38.5u {vcm+25m} 38.51u {vcm-25m}
+ 43.5u {vcm-25m} 43.51u {vcm+25m})
rpatc spatc cmp1p {rselc}
vcmp scmp 0 {vcm}
rcmp1n scmp cmp1n 10k
rcmp2p scmp cmp2p 10k
rcmp2n scmp cmp2n 10k
ccmp1p cmp1p 0 1p
ccmp1n cmp1n 0 1p
ccmp2p cmp2p 0 1p
ccmp2n cmp2n 0 1p

* phases
xpg vdda 0 en enb clk clkb rst ready d db crossed straight strobe p1 p1b p2 p2b p1e p2e
+ fb1 nfb1 fb2 nfb2 chop1 chop1b phase_gen

* integrator1 in its three parts, the offset in series with the OTA's plus input
xota vdda 0 vbp vbpc gpos gn op on ctrl vbn integrator1_ota
vos gpos gp dc {vos}
xcmfb vdda 0 vcmo vbn p1 p1b p2 p2b op on ctrl integrator1_cmfb
xnetwork vdda 0 vcmi vbe0 vbe1 p1 p1b p2 p2b p1e p2e fb1 nfb1 fb2 nfb2 chop1 chop1b rst rstb v1p v1n gp gn op on crossed straight integrator1_network

* loads: integrator2's sampling capacitors and the comparator input, estimated
cloadp v1p 0 120f
cloadn v1n 0 120f

.control
set num_threads=1
save v1p v1n vbe0 vbe1 cmp1p cmp1n d db

* v1 after the eight half clocks, for each pattern with and without the offset
foreach pattern a b c
  foreach offset 0 5m
    alterparam rsela=1e12
    alterparam rselb=1e12
    alterparam rselc=1e12
    alterparam rsel$pattern=10k
    alterparam vos=$offset
    reset

    * Hold the largest step at 5 ns, as in the settling testbench. After 200 ns steps ngspice
    * entered each clock edge with 0.2 and 0.4 ns and then tried 0.8 ns across the switching of
    * level_up, where a Newton failure could stop the run.
    tran 20n 51u 0 5n
    let v1 = v(v1p) - v(v1n)
    let dvbe = v(vbe0) - v(vbe1)
    meas tran v1_start find v1 at=11u
    meas tran v1_stop find v1 at=50.95u
    meas tran dvbe_stop find dvbe at=50.95u
    meas tran vbe0_stop find v(vbe0) at=50.95u
    let moved = v1_stop - v1_start
    let expected = 2/3*(40*dvbe_stop - 4*vbe0_stop)

    * compare each decision with the sign of the comparator's input before its gap
    * A run that stopped early counts only the gaps it reached.
    let vin = v(cmp1p) - v(cmp1n)
    let dout = v(d) - v(db)
    let tlast = time[length(time) - 1]
    let wrong = 0
    let k = 0
    while k < 8
      let tbefore = 10.5e-6 + k*5e-6
      let tafter = 13.5e-6 + k*5e-6
      if tafter lt tlast
        meas tran vgap find vin at=$&tbefore
        meas tran dgap find dout at=$&tafter
        if (vgap gt 0) ne (dgap gt 0)
          let wrong = wrong + 1
        end
      end
      let k = k + 1
    end
    echo "pattern $pattern, offset $offset: v1 moved by $&moved V, $&wrong wrong decisions"
  end
end

* what the offset adds to v1 with each pattern
* Each run leaves its results in a plot of its own, tran1 to tran6 in the order above.
setplot const
let decision_errors = tran1.wrong + tran2.wrong + tran3.wrong + tran4.wrong + tran5.wrong + tran6.wrong
let offset_a_uv = (tran2.moved - tran1.moved)*1e6
let offset_b_uv = (tran4.moved - tran3.moved)*1e6
let offset_c_uv = (tran6.moved - tran5.moved)*1e6

* differential v1 per volt of dVBE and half clock, 2*Cs/CI1
* Each half clock moves v1 by 2/3*(5*dVBE - d*VBE0); step_ratio checks that on pattern b.
let gain = 10/3
let step_ratio = tran3.moved/tran3.expected
let error_a_uv = (offset_a_uv - offset_b_uv)/(8*gain)
let error_c_uv = (offset_c_uv - offset_b_uv)/(8*gain)
echo "decision_errors = $&decision_errors"
echo "step_ratio = $&step_ratio"
echo "offset_a_uv = $&offset_a_uv"
echo "offset_b_uv = $&offset_b_uv"
echo "offset_c_uv = $&offset_c_uv"
echo "dvbe_error_a_uv = $&error_a_uv"
echo "dvbe_error_c_uv = $&error_c_uv"
.endc

.end
