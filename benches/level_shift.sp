level shifter delays

.include $ROOT/spice/level_up.spice
.include $ROOT/spice/level_sync.spice
.include $ROOT/spice/level_down.spice
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/ptat_ref.spice
.options method=gear reltol=1e-4

* Hold trtol at 1, as ngspice does by itself in the converter decks (they carry
* XSPICE devices). At the default of 7 the run stops with a timestep too small at
* the end of a strobe timer in phase_gen.
.options trtol=1

.param vcm={vdd/2}

* supplies; vddd falls to 0 from 36 us to 37 us to check the outputs' default
vsupplya vdda 0 {vdd}
vsupplyd vddd 0 pwl(0 {vddd} 36u {vddd} 37u 0)

* logic-side drivers, buffer cells fed through 1 kohm with 2 ns edges
* en rises at 1 us, the clock's rising edges fall at 1 us + k*10 us.
vensrc ensrc 0 pwl(0 0 1u 0 1.002u {vddd})
rensrc ensrc enbuf 1k
xenbuf enlogic enbuf vddd 0 sg13g2_buf_1
vclksrc clksrc 0 pulse(0 {vddd} 1u 2n 2n 4.998u 10u)
rclksrc clksrc clkbuf 1k
xclkbuf clklogic clkbuf vddd 0 sg13g2_buf_1

* test input of level_up and of level_sync, changing 2 ns after the rising
* clock edges at 21 us (up) and 31 us (down), as the logic's dem and chop do
vtestsrc testsrc 0 pwl(0 0 21.002u 0 21.004u {vddd} 31.002u {vddd} 31.004u 0)
rtestsrc testsrc testbuf 1k
xtestbuf in testbuf vddd 0 sg13g2_buf_1

* a second level_sync input, high from 31 us so that vddd falls with it high
vholdsrc holdsrc 0 pwl(0 0 31.002u 0 31.004u {vddd})
rholdsrc holdsrc holdbuf 1k
xholdbuf inhold holdbuf vddd 0 sg13g2_buf_1

* en, clock and the test input through level_up
xenup vddd vdda 0 enlogic en enb level_up
xclkup vddd vdda 0 clklogic clk clkb level_up
xup vddd vdda 0 in out outb level_up

* Up-shifter loads, estimated: 50 fF on each output (the reset switch gates of
* the integrators and wire), 50 fF on en
cout out 0 50f
coutb outb 0 50f
cen en 0 50f

* retime from phase_gen, biased by the reference
xref vdda 0 en ref_ok vbp vbpc vcmi vcmo ptat_ref
xpg vdda 0 vbp en clk 0 d db p1 p1b p2 p2b p1e p2e strobe
+ fb1 nfb1 fb2 nfb2 chop1 chop1b retime bit0 bit1 phase_gen
xcomp vdda 0 en vcm vcm vcm vcm strobe d db comparator
vcm vcm 0 {vcm}
cp1 p1 0 300f
cp1b p1b 0 300f
cp2 p2 0 300f
cp2b p2b 0 300f
cp1e p1e 0 300f
cp2e p2e 0 300f
cretime retime 0 80f

* level_sync on the test input and the held input, loaded as a dem line
* (two 1u/0.5u NMOS gates and wire, about 20 fF on each output)
xsync vddd vdda 0 in retime sync syncb level_sync
xsynchold vddd vdda 0 inhold retime synchold syncholdb level_sync
csync sync 0 20f
csyncb syncb 0 20f
csynchold synchold 0 20f
csyncholdb syncholdb 0 20f

* down-shifter from its own vdda-level source with 5 ns edges through
* 1 kohm, driving a buffer cell
vdownsrc dsrc 0 pulse(0 {vdd} 10.7u 5n 5n 0.5u 1u)
rdownsrc dsrc downin 1k
cdownin downin 0 20f
xdown vdda vddd 0 downin down level_down
cdown down 0 5f
xload loadout down vddd 0 sg13g2_buf_1

.tran 20n 40u
.save v(vdda) v(vddd) v(in) v(out) v(outb) v(clk) v(p2e) v(retime) v(sync) v(syncb)
+ v(synchold) v(syncholdb) v(downin) v(down) v(en) i(vsupplya) i(vsupplyd)

.control
run
rusage all
meas tran vdda_v find v(vdda) at=0.1u
meas tran vddd_v find v(vddd) at=0.1u
let halfa = vdda_v/2
let halfd = vddd_v/2

* level_up edges
meas tran tin_rise when v(in)=$&halfd rise=1 from=20u
meas tran tin_fall when v(in)=$&halfd fall=1 from=30u
meas tran tout_rise when v(out)=$&halfa rise=1 from=tin_rise
meas tran tout_fall when v(out)=$&halfa fall=1 from=tin_fall
meas tran toutb_fall when v(outb)=$&halfa fall=1 from=tin_rise
meas tran toutb_rise when v(outb)=$&halfa rise=1 from=tin_fall
meas tran tr10 when v(out)=$&halfa*0.2 rise=1 from=20u
meas tran tr90 when v(out)=$&halfa*1.8 rise=1 from=20u

* level_sync edges, against the early phase that opens the top plates and
* against retime
meas tran tearly_a when v(p2e)=$&halfa fall=1 from=20.9u
meas tran tearly_b when v(p2e)=$&halfa fall=1 from=30.9u
meas tran tretime_a when v(retime)=$&halfa rise=1 from=20.9u
meas tran tretime_b when v(retime)=$&halfa rise=1 from=30.9u
meas tran tsync_rise when v(sync)=$&halfa rise=1 from=20.9u
meas tran tsync_fall when v(sync)=$&halfa fall=1 from=30.9u
meas tran tsyncb_fall when v(syncb)=$&halfa fall=1 from=20.9u
meas tran tsyncb_rise when v(syncb)=$&halfa rise=1 from=30.9u

* level_sync must not move before retime opens
meas tran sync_early_a max v(sync) from=20.9u to=tretime_a
meas tran syncb_early_b max v(sync) from=30.9u to=tretime_b

* outputs once vddd is gone
meas tran up_absent find v(out) at=39.9u
meas tran upb_absent find v(outb) at=39.9u
meas tran en_absent find v(en) at=39.9u
meas tran sync_absent find v(synchold) at=39.9u
meas tran syncb_absent find v(syncholdb) at=39.9u
meas tran synchold_before find v(synchold) at=35.9u

* down-shifter edges
meas tran tdin_rise when v(downin)=$&halfa rise=2
meas tran tdin_fall when v(downin)=$&halfa fall=2
meas tran tdown_rise when v(down)=$&halfd rise=2
meas tran tdown_fall when v(down)=$&halfd fall=2

* vdda current with the test input high, then low, and with vddd gone
meas tran idle_a_high avg i(vsupplya) from=25u to=30u
meas tran idle_a_low avg i(vsupplya) from=15u to=20u
meas tran idle_absent avg i(vsupplya) from=38u to=40u

let up_rise_ns = (tout_rise - tin_rise)*1e9
let up_fall_ns = (tout_fall - tin_fall)*1e9
let upb_rise_ns = (toutb_rise - tin_fall)*1e9
let upb_fall_ns = (toutb_fall - tin_rise)*1e9
let up_ns = max(max(up_rise_ns, up_fall_ns), max(upb_rise_ns, upb_fall_ns))
let out_edge_ns = (tr90 - tr10)*1e9
let sync_after_early_ns = min(min(tsync_rise - tearly_a, tsync_fall - tearly_b), min(tsyncb_fall - tearly_a, tsyncb_rise - tearly_b))*1e9
let sync_after_retime_ns = max(max(tsync_rise - tretime_a, tsync_fall - tretime_b), max(tsyncb_fall - tretime_a, tsyncb_rise - tretime_b))*1e9
let sync_before_retime_v = max(sync_early_a, vdda_v - syncb_early_b)
let up_absent_v = up_absent
let upb_absent_v = upb_absent
let en_absent_v = en_absent
let sync_absent_v = sync_absent
let syncb_absent_v = syncb_absent
let sync_held_v = synchold_before
let down_rise_ns = (tdown_rise - tdin_rise)*1e9
let down_fall_ns = (tdown_fall - tdin_fall)*1e9
let down_ns = max(down_rise_ns, down_fall_ns)
let vdda_high_ua = -idle_a_high*1e6
let vdda_low_ua = -idle_a_low*1e6
let vdda_absent_na = -idle_absent*1e9

echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "upb_rise_ns = $&upb_rise_ns"
echo "upb_fall_ns = $&upb_fall_ns"
echo "up_ns = $&up_ns"
echo "out_edge_ns = $&out_edge_ns"
echo "sync_after_early_ns = $&sync_after_early_ns"
echo "sync_after_retime_ns = $&sync_after_retime_ns"
echo "sync_before_retime_v = $&sync_before_retime_v"
echo "sync_held_v = $&sync_held_v"
echo "up_absent_v = $&up_absent_v"
echo "upb_absent_v = $&upb_absent_v"
echo "en_absent_v = $&en_absent_v"
echo "sync_absent_v = $&sync_absent_v"
echo "syncb_absent_v = $&syncb_absent_v"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "down_ns = $&down_ns"
echo "vdda_high_ua = $&vdda_high_ua"
echo "vdda_low_ua = $&vdda_low_ua"
echo "vdda_absent_na = $&vdda_absent_na"
.endc

.end
