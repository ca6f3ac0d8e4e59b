phase generator timing

.include $ROOT/spice/ptat_ref.spice
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/level_up.spice
.include $ROOT/spice/level_down.spice
.options method=gear reltol=1e-4

* Keep chgtol at 1 fC. With ngspice's 10 fC the comparator's latch regenerates within one
* time step, and at the slow corner 4 of the 18 decisions on 2.5 mV came out wrong; the
* tighter charge tolerance keeps the steps short through the regeneration.
.options chgtol=1e-15

.param vcm={vdd/2}

* supplies, phase_gen on its own source so that its current can be read
vsupplya vdda 0 {vdd}
vsupplypg vddpg 0 {vdd}
vsupplyd vddd 0 {vddd}

* en, clock and reset come from the logic as buffer cells at vddd, fed through 1 kohm with
* 2 ns edges, and reach the analog side through level_up. en rises at 0.5 us, so the run
* starts from the operating point with en low. Clock k starts at 6 us + k*10 us, and rst is
* high for clocks 0 and 5, changing 5 ns after the clock edge.
vensrc ensrc 0 pwl(0 0 0.5u 0 0.502u {vddd})
rensrc ensrc enbuf 1k
xenbuf enlogic enbuf vddd 0 sg13g2_buf_1
xenup vddd vdda 0 enlogic en enupb level_up
vclksrc clksrc 0 pulse(0 {vddd} 6u 2n 2n 4.998u 10u)
rclksrc clksrc clkbuf 1k
xclkbuf clklogic clkbuf vddd 0 sg13g2_buf_1
xclkup vddd vdda 0 clklogic clk clkupb level_up
vrstsrc rstsrc 0 pwl(0 {vddd} 6.005u {vddd} 6.007u {vddd} 16.005u {vddd} 16.007u 0
+ 56.005u 0 56.007u {vddd} 66.005u {vddd} 66.007u 0)
rrstsrc rstsrc rstbuf 1k
xrstbuf rstlogic rstbuf vddd 0 sg13g2_buf_1
xrstup vddd vdda 0 rstlogic rst rstb level_up

* bias from the reference, which also sees en
xref vdda 0 en refok vbp vbpc vcmi vcmo ptat_ref

* en, clk and rst reach other blocks too, estimated as 100 fF of wire and gates each
cen en 0 100f
cclk clk 0 50f
crst rst 0 100f
crstb rstb 0 100f

xdut vddpg 0 vbp en clk rst d db p1 p1b p2 p2b p1e p2e strobe
+ fb1 nfb1 fb2 nfb2 chop1 chop1b retime bit0 bit1 phase_gen

* Switch-gate loads, estimated from the integrators' switch sizes plus wire
cp1 p1 0 300f
cp1b p1b 0 300f
cp2 p2 0 300f
cp2b p2b 0 300f
cp1e p1e 0 300f
cp2e p2e 0 300f
cfb1 fb1 0 100f
cnfb1 nfb1 0 100f
cfb2 fb2 0 100f
cnfb2 nfb2 0 100f
cchop1 chop1 0 100f
cchop1b chop1b 0 100f

* retime drives the write tails of the ten level_sync copies
cretime retime 0 80f

* comparator on d and db, its inputs driven as integrator outputs
* (10 kohm and 1 pF). The first pair carries +-2.5 mV that gives the
* decision pattern in the control section, set 2.5 us before each gap.
xcomp vdda 0 en v1p v1n v2p v2n strobe d db comparator
vsrc1p s1p 0 pwl(0 {vcm+2.5m} 8.5u {vcm+2.5m} 8.51u {vcm-2.5m}
+ 13.5u {vcm-2.5m} 13.51u {vcm+2.5m} 18.5u {vcm+2.5m} 18.51u {vcm+2.5m}
+ 23.5u {vcm+2.5m} 23.51u {vcm-2.5m} 28.5u {vcm-2.5m} 28.51u {vcm-2.5m}
+ 33.5u {vcm-2.5m} 33.51u {vcm+2.5m} 38.5u {vcm+2.5m} 38.51u {vcm-2.5m}
+ 43.5u {vcm-2.5m} 43.51u {vcm-2.5m} 48.5u {vcm-2.5m} 48.51u {vcm+2.5m}
+ 53.5u {vcm+2.5m} 53.51u {vcm+2.5m} 58.5u {vcm+2.5m} 58.51u {vcm+2.5m}
+ 63.5u {vcm+2.5m} 63.51u {vcm-2.5m} 68.5u {vcm-2.5m} 68.51u {vcm+2.5m}
+ 73.5u {vcm+2.5m} 73.51u {vcm-2.5m} 78.5u {vcm-2.5m} 78.51u {vcm-2.5m}
+ 83.5u {vcm-2.5m} 83.51u {vcm+2.5m} 88.5u {vcm+2.5m} 88.51u {vcm+2.5m})
vsrc1n s1n 0 pwl(0 {vcm-2.5m} 8.5u {vcm-2.5m} 8.51u {vcm+2.5m}
+ 13.5u {vcm+2.5m} 13.51u {vcm-2.5m} 18.5u {vcm-2.5m} 18.51u {vcm-2.5m}
+ 23.5u {vcm-2.5m} 23.51u {vcm+2.5m} 28.5u {vcm+2.5m} 28.51u {vcm+2.5m}
+ 33.5u {vcm+2.5m} 33.51u {vcm-2.5m} 38.5u {vcm-2.5m} 38.51u {vcm+2.5m}
+ 43.5u {vcm+2.5m} 43.51u {vcm+2.5m} 48.5u {vcm+2.5m} 48.51u {vcm-2.5m}
+ 53.5u {vcm-2.5m} 53.51u {vcm-2.5m} 58.5u {vcm-2.5m} 58.51u {vcm-2.5m}
+ 63.5u {vcm-2.5m} 63.51u {vcm+2.5m} 68.5u {vcm+2.5m} 68.51u {vcm-2.5m}
+ 73.5u {vcm-2.5m} 73.51u {vcm+2.5m} 78.5u {vcm+2.5m} 78.51u {vcm+2.5m}
+ 83.5u {vcm+2.5m} 83.51u {vcm-2.5m} 88.5u {vcm-2.5m} 88.51u {vcm-2.5m})
rsrc1p s1p v1p 10k
rsrc1n s1n v1n 10k
cload1p v1p 0 1p
cload1n v1n 0 1p
vsrc2 s2 0 {vcm}
rsrc2p s2 v2p 10k
rsrc2n s2 v2n 10k
cload2p v2p 0 1p
cload2n v2n 0 1p

* bits go to the logic through level_down into buffer cells
xbit0down vdda vddd 0 bit0 bit0logic level_down
xbit1down vdda vddd 0 bit1 bit1logic level_down
xbit0load bit0in bit0logic vddd 0 sg13g2_buf_1
xbit1load bit1in bit1logic vddd 0 sg13g2_buf_1

.tran 20n 96u
.save v(vdda) v(vddd) v(clk) v(rst) v(en) v(p1) v(p2) v(p1e) v(p2e) v(p1b) v(p2b)
+ v(strobe) v(retime) v(chop1) v(chop1b) v(fb1) v(nfb1) v(fb2) v(nfb2) v(d)
+ v(bit0) v(bit1) v(bit0logic) v(bit1logic) i(vsupplypg)

.control
run
meas tran vdda_v find v(vdda) at=0.2u
meas tran vddd_v find v(vddd) at=0.2u
let half = vdda_v/2
let halfd = vddd_v/2

* state with en low, from the operating point
let enlow_errors = 0
foreach node p1 p2 p1e p2e nfb1 nfb2 retime chop1b
  meas tran vlow find v($node) at=0.2u
  if vlow lt half
    let enlow_errors = enlow_errors + 1
  end
end
foreach node strobe chop1 fb1 fb2 d bit0 bit1
  meas tran vlow find v($node) at=0.2u
  if vlow gt half
    let enlow_errors = enlow_errors + 1
  end
end

* decisions expected in gaps 0 to 17 (even gaps follow p2, odd gaps p1)
compose expected values 1 0 1 1 0 0 1 0 0 1 1 1 0 1 0 0 1 1
* chop1 toggles in every gap except under rst (gaps 0, 1, 10 and 11)
compose toggles values 0 0 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1

let gap_min = 1
let gap_max = 0
let early_min = 1
let early_max = 0
let skew_max = 0
let lead_min = 1
let lag_min = 1
let width_min = 1
let chop_after_min = 1
let chop_before_min = 1
let open_after_min = 1
let close_before_min = 1
let retime_edge_max = 0
let chop_errors = 0
let decision_errors = 0
let fb_errors = 0

* timing of every gap
let j = 0
while j < 18
  let jj = j + 1
  meas tran tedge when v(clk)=$&half cross=$&jj
  let odd = j - 2*floor(j/2)
  if odd
    set old = p1
    set olde = p1e
    set new = p2
    set newe = p2e
  else
    set old = p2
    set olde = p2e
    set new = p1
    set newe = p1e
  end
  meas tran toldefall when v($olde)=$&half fall=1 from=$&tedge
  meas tran toldfall when v($old)=$&half fall=1 from=$&tedge
  meas tran tstrobeup when v(strobe)=$&half rise=1 from=$&tedge
  meas tran tstrobedown when v(strobe)=$&half fall=1 from=$&tedge
  meas tran tnewrise when v($new)=$&half rise=1 from=$&tedge
  meas tran tnewerise when v($newe)=$&half rise=1 from=$&tedge
  meas tran topen when v(retime)=$&half rise=1 from=$&tedge
  meas tran tclose when v(retime)=$&half fall=1 from=$&tedge
  meas tran retime_edge find v(retime) at=$&tedge
  let gap = tnewrise - toldfall
  let early = toldfall - toldefall
  let skew = abs(tnewerise - tnewrise)
  let lead = tstrobeup - toldfall
  let lag = tnewrise - tstrobedown
  let width = tstrobedown - tstrobeup
  let gap_min = min(gap_min, gap)
  let gap_max = max(gap_max, gap)
  let early_min = min(early_min, early)
  let early_max = max(early_max, early)
  let skew_max = max(skew_max, skew)
  let lead_min = min(lead_min, lead)
  let lag_min = min(lag_min, lag)
  let width_min = min(width_min, width)
  let open_after_min = min(open_after_min, topen - tstrobedown)
  let close_before_min = min(close_before_min, min(tnewerise, tnewrise) - tclose)
  let retime_edge_max = max(retime_edge_max, retime_edge)

  * chop1 toggle, or none under rst
  let tend = tedge + 1u
  meas tran chopswing pp v(chop1) from=$&tedge to=$&tend
  let toggled = chopswing gt half
  if toggled ne toggles[j]
    let chop_errors = chop_errors + 1
  end
  if toggled
    meas tran tchop when v(chop1)=$&half cross=1 from=$&tedge
    let chop_after_min = min(chop_after_min, tchop - tstrobedown)
    let chop_before_min = min(chop_before_min, tnewrise - tchop)
  end

  * decision, and the DAC drivers in the phase that follows
  let tmid = tedge + 2.5u
  meas tran dmid find v(d) at=$&tmid
  meas tran fbmid find v(fb1) at=$&tmid
  meas tran nfbmid find v(nfb1) at=$&tmid
  meas tran fboff find v(fb2) at=$&tmid
  meas tran nfboff find v(nfb2) at=$&tmid
  if odd
    meas tran fbmid find v(fb2) at=$&tmid
    meas tran nfbmid find v(nfb2) at=$&tmid
    meas tran fboff find v(fb1) at=$&tmid
    meas tran nfboff find v(nfb1) at=$&tmid
  end
  let dbit = dmid gt half
  if dbit ne expected[j]
    let decision_errors = decision_errors + 1
  end
  if (fbmid gt half) ne dbit
    let fb_errors = fb_errors + 1
  end
  if (nfbmid gt half) eq dbit
    let fb_errors = fb_errors + 1
  end
  if (fboff gt half) or (nfboff gt half)
    let fb_errors = fb_errors + 1
  end
  echo "gap $&j: decision $&dbit, chop toggled $&toggled"
  let j = j + 1
end

* chop1 under rst, from each rst rise to 20 ns after rst falls
meas tran chop_rst_a max v(chop1) from=6.005u to=16.025u
meas tran chop_rst_b max v(chop1) from=56.005u to=66.025u
let chop_rst_v = max(chop_rst_a, chop_rst_b)

* bits at the logic side, from just after the update to the next read
let bit_errors = 0
let k = 0
while k < 8
  let tearly = 6u + (k + 1)*10u + 1u
  let tlate = 6u + (k + 2)*10u - 10n
  meas tran b0early find v(bit0logic) at=$&tearly
  meas tran b1early find v(bit1logic) at=$&tearly
  meas tran b0late find v(bit0logic) at=$&tlate
  meas tran b1late find v(bit1logic) at=$&tlate
  let want0 = expected[2*k + 1]
  let want1 = expected[2*k + 2]
  if ((b0early gt halfd) ne want0) or ((b0late gt halfd) ne want0)
    let bit_errors = bit_errors + 1
  end
  if ((b1early gt halfd) ne want1) or ((b1late gt halfd) ne want1)
    let bit_errors = bit_errors + 1
  end
  let got0 = b0early gt halfd
  let got1 = b1early gt halfd
  let kept0 = b0late gt halfd
  let kept1 = b1late gt halfd
  echo "clock $&k: bits $&got0 $&got1 held $&kept0 $&kept1, expected $&want0 $&want1"
  let k = k + 1
end

* edge time of p1, 10 to 90 %
meas tran p1r10 when v(p1)=$&half*0.2 rise=2
meas tran p1r90 when v(p1)=$&half*1.8 rise=2

* phase_gen supply current over clocks 1 to 8, loads included
meas tran qphase integ i(vsupplypg) from=16u to=96u

let gap_ns = gap_min*1e9
let gap_max_ns = gap_max*1e9
let early_ns = early_min*1e9
let early_max_ns = early_max*1e9
let rise_skew_ns = skew_max*1e9
let strobe_lead_ns = lead_min*1e9
let strobe_lag_ns = lag_min*1e9
let strobe_width_ns = width_min*1e9
let chop_after_ns = chop_after_min*1e9
let chop_before_ns = chop_before_min*1e9
let retime_after_ns = open_after_min*1e9
let retime_before_ns = close_before_min*1e9
let p1_edge_ns = (p1r90 - p1r10)*1e9
let current_ua = -qphase/80u*1e6

echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_ns = $&early_ns"
echo "early_max_ns = $&early_max_ns"
echo "rise_skew_ns = $&rise_skew_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "strobe_lag_ns = $&strobe_lag_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "chop_after_ns = $&chop_after_ns"
echo "chop_before_ns = $&chop_before_ns"
echo "chop_errors = $&chop_errors"
echo "chop_rst_v = $&chop_rst_v"
echo "retime_after_ns = $&retime_after_ns"
echo "retime_before_ns = $&retime_before_ns"
echo "retime_edge_v = $&retime_edge_max"
echo "enlow_errors = $&enlow_errors"
echo "decision_errors = $&decision_errors"
echo "fb_errors = $&fb_errors"
echo "bit_errors = $&bit_errors"
echo "p1_edge_ns = $&p1_edge_ns"
echo "current_ua = $&current_ua"
.endc

.end
