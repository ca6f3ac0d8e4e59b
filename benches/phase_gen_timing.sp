phase generator timing

.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/level_up.spice
.include $ROOT/spice/level_down.spice
.options method=gear reltol=1e-4

.param vcm={vdd/2}

* supplies, phase_gen on its own source so that its current can be read
vsupplya vdda 0 {vdd}
vsupplypg vddpg 0 {vdd}
vsupplyd vddd 0 {vddd}

* en, clock and rst come from the logic as a buffer and an inverter cell each, fed through
* 1 kohm with 2 ns edges. en rises at 0.5 us, so the run starts from the operating point with
* en low. Clock k starts at 6 us + k*10 us. rst is high for clocks 0 and 5 and changes with
* the clock, as the logic's flip-flops change it.
vensrc ensrc 0 pwl(0 0 0.5u 0 0.502u {vddd})
rensrc ensrc enbuf 1k
xenbuf enlogic enbuf vddd 0 sg13g2_buf_1
xeninv enlogicb enbuf vddd 0 sg13g2_inv_1
xenup vdda 0 enlogic enlogicb en enb level_up
vclksrc clksrc 0 pulse(0 {vddd} 6u 2n 2n 4.998u 10u)
rclksrc clksrc clkbuf 1k
xclkbuf clklogic clkbuf vddd 0 sg13g2_buf_1
xclkinv clklogicb clkbuf vddd 0 sg13g2_inv_1
xclkup vdda 0 clklogic clklogicb clk clkb level_up
vrstsrc rstsrc 0 pwl(0 {vddd} 16u {vddd} 16.002u 0 56u 0 56.002u {vddd} 66u {vddd} 66.002u 0)
rrstsrc rstsrc rstbuf 1k
xrstbuf rstlogic rstbuf vddd 0 sg13g2_buf_1
xrstinv rstlogicb rstbuf vddd 0 sg13g2_inv_1
xrstup vdda 0 rstlogic rstlogicb rst rstb level_up

* en, clk and rst reach the other blocks too, estimated as 100 fF of wire and gates each
cen en 0 100f
cenb enb 0 50f
cclk clk 0 50f
cclkb clkb 0 50f
crst rst 0 100f
crstb rstb 0 100f

xdut vddpg 0 en enb clk clkb rst ready d db crossed straight strobe p1 p1b p2 p2b p1e p2e
+ fb1 nfb1 fb2 nfb2 chop1 chop1b phase_gen

* OTA1's chopper drive from integrator1, which hands the settled chopper state back
xdrive vdda 0 chop1 chop1b crossed straight outdelayb outdelay integrator1_chopdrive
ccrossed crossed 0 10f
cstraight straight 0 10f
coutdelay outdelay 0 40f
coutdelayb outdelayb 0 40f

* switch-gate loads, estimated from the integrators' switch sizes plus wire
* p1 also carries the win shifter.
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
cchop1 chop1 0 20f
cchop1b chop1b 0 20f

* comparator on d and db, its inputs driven as integrator outputs (10 kohm and 1 pF)
* The first pair carries +-2.5 mV, set 2.5 us before each gap. The input before the gap
* at the end of each rst is negative, since that decision may or may not be forced.
xcomp vdda 0 en rstb v1p v1n v2p v2n strobe d db ready comparator
vsrc1p s1p 0 pwl(0 {vcm-2.5m}
+ 8.5u {vcm-2.5m} 8.51u {vcm-2.5m} 13.5u {vcm-2.5m} 13.51u {vcm-2.5m} 18.5u {vcm-2.5m} 18.51u {vcm+2.5m}
+ 23.5u {vcm+2.5m} 23.51u {vcm+2.5m} 28.5u {vcm+2.5m} 28.51u {vcm-2.5m} 33.5u {vcm-2.5m} 33.51u {vcm-2.5m}
+ 38.5u {vcm-2.5m} 38.51u {vcm+2.5m} 43.5u {vcm+2.5m} 43.51u {vcm-2.5m} 48.5u {vcm-2.5m} 48.51u {vcm+2.5m}
+ 53.5u {vcm+2.5m} 53.51u {vcm+2.5m} 58.5u {vcm+2.5m} 58.51u {vcm+2.5m} 63.5u {vcm+2.5m} 63.51u {vcm-2.5m}
+ 68.5u {vcm-2.5m} 68.51u {vcm+2.5m} 73.5u {vcm+2.5m} 73.51u {vcm+2.5m} 78.5u {vcm+2.5m} 78.51u {vcm-2.5m}
+ 83.5u {vcm-2.5m} 83.51u {vcm+2.5m} 88.5u {vcm+2.5m} 88.51u {vcm-2.5m})
vsrc1n s1n 0 pwl(0 {vcm+2.5m}
+ 8.5u {vcm+2.5m} 8.51u {vcm+2.5m} 13.5u {vcm+2.5m} 13.51u {vcm+2.5m} 18.5u {vcm+2.5m} 18.51u {vcm-2.5m}
+ 23.5u {vcm-2.5m} 23.51u {vcm-2.5m} 28.5u {vcm-2.5m} 28.51u {vcm+2.5m} 33.5u {vcm+2.5m} 33.51u {vcm+2.5m}
+ 38.5u {vcm+2.5m} 38.51u {vcm-2.5m} 43.5u {vcm-2.5m} 43.51u {vcm+2.5m} 48.5u {vcm+2.5m} 48.51u {vcm-2.5m}
+ 53.5u {vcm-2.5m} 53.51u {vcm-2.5m} 58.5u {vcm-2.5m} 58.51u {vcm-2.5m} 63.5u {vcm-2.5m} 63.51u {vcm+2.5m}
+ 68.5u {vcm+2.5m} 68.51u {vcm-2.5m} 73.5u {vcm-2.5m} 73.51u {vcm-2.5m} 78.5u {vcm-2.5m} 78.51u {vcm+2.5m}
+ 83.5u {vcm+2.5m} 83.51u {vcm-2.5m} 88.5u {vcm-2.5m} 88.51u {vcm+2.5m})
rsrc1p s1p v1p 10k
rsrc1n s1n v1n 10k
cload1p v1p 0 1p
cload1n v1n 0 1p
vsrc2 s2 0 {vcm}
rsrc2p s2 v2p 10k
rsrc2n s2 v2n 10k
cload2p v2p 0 1p
cload2n v2n 0 1p

* the decision and the window go to the logic through level_down into buffer cells
xddown vddd 0 db dlogic level_down
xwindown vddd 0 p1b winlogic level_down
xdload dlogicin dlogic vddd 0 sg13g2_buf_1
xwinload winlogicin winlogic vddd 0 sg13g2_buf_1

* a second phase_gen whose comparator has its inputs at 0 V, as before the integrators are
* biased; outside rst only the fallback can end its gaps
xstuck vdda 0 en enb clk clkb rst sready sd sdb scrossed sstraight sstrobe sp1 sp1b sp2 sp2b sp1e sp2e
+ sfb1 snfb1 sfb2 snfb2 schop1 schop1b phase_gen
xscomp vdda 0 en rstb 0 0 0 0 sstrobe sd sdb sready comparator
csp1 sp1 0 300f
csp1b sp1b 0 300f
csp2 sp2 0 300f
csp2b sp2b 0 300f
csp1e sp1e 0 300f
csp2e sp2e 0 300f
csfb1 sfb1 0 100f
csnfb1 snfb1 0 100f
csfb2 sfb2 0 100f
csnfb2 snfb2 0 100f
cschop1 schop1 0 20f
cschop1b schop1b 0 20f
xsdrive vdda 0 schop1 schop1b scrossed sstraight soutdelayb soutdelay integrator1_chopdrive
cscrossed scrossed 0 10f
csstraight sstraight 0 10f
csoutdelay soutdelay 0 40f
csoutdelayb soutdelayb 0 40f

.tran 20n 96u
.save v(vdda) v(vddd) v(clkbuf) v(clk) v(rst) v(en) v(p1) v(p2) v(p1e) v(p2e) v(p1b) v(p2b)
+ v(strobe) v(chop1) v(chop1b) v(fb1) v(nfb1) v(fb2) v(nfb2) v(d) v(dlogic) v(winlogic)
+ v(sp1) v(sp2) v(schop1) v(sstrobe) i(vsupplypg)

.control
run
meas tran vdda_v find v(vdda) at=0.2u
meas tran vddd_v find v(vddd) at=0.2u
let half = vdda_v/2
let halfd = vddd_v/2
let high = vdda_v*0.9

* state with en low, from the operating point
let enlow_errors = 0
foreach node p1 p2 p1e p2e nfb1 nfb2 chop1b sp1 sp2
  meas tran vlow find v($node) at=0.2u
  if vlow lt half
    let enlow_errors = enlow_errors + 1
  end
end
foreach node strobe chop1 fb1 fb2 d sstrobe
  meas tran vlow find v($node) at=0.2u
  if vlow gt half
    let enlow_errors = enlow_errors + 1
  end
end
meas tran winlow find v(winlogic) at=0.2u
if winlow lt halfd
  let enlow_errors = enlow_errors + 1
end

* decisions expected in gaps 0 to 17 (even gaps follow p2, odd gaps p1); gaps 0, 1, 10 and
* 11 fall under rst and give 0 whatever the input
compose expected values 0 0 0 1 1 0 0 1 0 1 0 0 0 1 1 0 1 0

let gap_min = 1
let gap_max = 0
let early_min = 1
let lead_min = 1
let lag_min = 1
let settle_max = 0
let stuck_max = 0
let chop_after_min = 1
let chop_errors = 0
let decision_errors = 0
let fb_errors = 0
let stuck_errors = 0
let dlogic_errors = 0
let dhold_min = 1
let win_errors = 0
let win_open_min = 1

* timing of every gap, against the logic's clock edge
let j = 0
while j < 18
  let jj = j + 1
  meas tran tedge when v(clkbuf)=$&halfd cross=$&jj
  let odd = j - 2*floor(j/2)
  if odd
    set old = p1
    set olde = p1e
    set new = p2
    set newe = p2e
    set sold = sp1
    set snew = sp2
  else
    set old = p2
    set olde = p2e
    set new = p1
    set newe = p1e
    set sold = sp2
    set snew = sp1
  end
  meas tran toldefall when v($olde)=$&half fall=1 from=$&tedge
  meas tran toldfall when v($old)=$&half fall=1 from=$&tedge
  meas tran tstrobeup when v(strobe)=$&half rise=1 from=$&tedge
  meas tran tstrobedown when v(strobe)=$&half fall=1 from=$&tedge
  meas tran tnewrise when v($new)=$&half rise=1 from=$&tedge
  meas tran tnewdone when v($new)=$&high rise=1 from=$&tedge
  let gap = tnewrise - toldfall
  let gap_min = min(gap_min, gap)
  let gap_max = max(gap_max, gap)
  let early_min = min(early_min, toldfall - toldefall)
  let lead_min = min(lead_min, tstrobeup - toldfall)
  let lag_min = min(lag_min, tnewrise - tstrobedown)
  let settle_max = max(settle_max, tnewdone - tedge)

  * the same gap of the phase_gen whose comparator cannot decide
  meas tran tsnewdone when v($snew)=$&high rise=1 from=$&tedge
  meas tran tsoldfall when v($sold)=$&half fall=1 from=$&tedge
  let stuck_max = max(stuck_max, tsnewdone - tedge)
  if tsnewdone - tedge gt 50n
    let stuck_errors = stuck_errors + 1
  end

  * chop1 toggles once the decision is in, in every gap
  let tend = tedge + 1u
  meas tran chopswing pp v(chop1) from=$&tedge to=$&tend
  if chopswing lt half
    let chop_errors = chop_errors + 1
  else
    meas tran tchop when v(chop1)=$&half cross=1 from=$&tedge
    let chop_after_min = min(chop_after_min, tchop - tstrobeup)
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

  * the logic reads the previous decision at this edge, and the new one comes later
  if j gt 0
    let tbefore = tedge - 1n
    meas tran dbefore find v(dlogic) at=$&tbefore
    if (dbefore gt halfd) ne expected[j - 1]
      let dlogic_errors = dlogic_errors + 1
    end
    if expected[j] ne expected[j - 1]
      meas tran tdlogic when v(dlogic)=$&halfd cross=1 from=$&tedge
      let dhold_min = min(dhold_min, tdlogic - tedge)
    end
  end

  * the window is shut across each rising edge, opens after the top plates, and is open before
* each falling edge
  let tbefore = tedge - 1n
  let tafter = tedge + 5n
  meas tran wbefore find v(winlogic) at=$&tbefore
  meas tran wafter find v(winlogic) at=$&tafter
  if odd
    if wbefore lt halfd
      let win_errors = win_errors + 1
    end
  else
    if (wbefore gt halfd) or (wafter gt halfd)
      let win_errors = win_errors + 1
    end
    meas tran twin when v(winlogic)=$&halfd rise=1 from=$&tedge
    let win_open_min = min(win_open_min, twin - toldefall)
  end
  echo "gap $&j: decision $&dbit, instant $&settle_max"
  let j = j + 1
end

* edge time of p1, 10 to 90 %
meas tran p1r10 when v(p1)=$&half*0.2 rise=2
meas tran p1r90 when v(p1)=$&half*1.8 rise=2

* phase_gen supply current over clocks 1 to 8, loads included
meas tran qphase integ i(vsupplypg) from=16u to=96u

let gap_ns = gap_min*1e9
let gap_max_ns = gap_max*1e9
let early_ns = early_min*1e9
let strobe_lead_ns = lead_min*1e9
let strobe_lag_ns = lag_min*1e9
let instant_ns = settle_max*1e9
let fallback_ns = stuck_max*1e9
let chop_after_ns = chop_after_min*1e9
let d_hold_ns = dhold_min*1e9
let win_after_ns = win_open_min*1e9
let p1_edge_ns = (p1r90 - p1r10)*1e9
let current_ua = -qphase/80u*1e6

echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_ns = $&early_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "strobe_lag_ns = $&strobe_lag_ns"
echo "instant_ns = $&instant_ns"
echo "fallback_ns = $&fallback_ns"
echo "chop_after_ns = $&chop_after_ns"
echo "d_hold_ns = $&d_hold_ns"
echo "win_after_ns = $&win_after_ns"
echo "enlow_errors = $&enlow_errors"
echo "chop_errors = $&chop_errors"
echo "decision_errors = $&decision_errors"
echo "fb_errors = $&fb_errors"
echo "dlogic_errors = $&dlogic_errors"
echo "win_errors = $&win_errors"
echo "stuck_errors = $&stuck_errors"
echo "p1_edge_ns = $&p1_edge_ns"
echo "current_ua = $&current_ua"
.endc

.end
