level shifter delays

.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/level_up.spice
.include $ROOT/spice/level_sync.spice
.include $ROOT/spice/level_down.spice
.options method=gear reltol=1e-4 chgtol=1e-15

.param vcm={vdd/2}

* supplies, vddd switched off at 9 us for the check of the outputs without it
* The shifters under test have their own sources, so that their current can be read.
vsupplya vdda 0 {vdd}
vsupplyup vddup 0 {vdd}
vsupplysync vddsync 0 {vdd}
vsupplyd vddd 0 pwl(0 {vddd} 9u {vddd} 9.02u 0)
vsupplydown vdddown 0 pwl(0 {vddd} 9u {vddd} 9.02u 0)

* logic-side drivers, buffer and inverter cells fed through 1 kohm with 2 ns edges
* The shifted input toggles every microsecond. The level_sync line rises 2 ns after the
* rising clock edge at 4 us and falls 2 ns after the one at 6 us, as the logic's dem and
* chop lines change.
vsource src 0 pulse(0 {vddd} 0.5u 2n 2n 0.5u 1u)
rsource src bufin 1k
xdriver in bufin vddd 0 sg13g2_buf_1
xdriverb inb bufin vddd 0 sg13g2_inv_1
vsyncsrc syncsrc 0 pulse(0 {vddd} 4.002u 2n 2n 2u 4u)
rsyncsrc syncsrc syncbuf 1k
xsyncdrv syncin syncbuf vddd 0 sg13g2_buf_1

* level_up with the rst load, about ten switch gates on out and the PMOS gates on outb
xup vddup 0 in inb out outb level_up
cout out 0 100f
coutb outb 0 40f

* phases from phase_gen, clocked at 1 MHz from a buffer and an inverter cell through level_up
* en and rstb are tied high and rst low. The comparator's inputs sit 5 mV apart towards d = 0,
* so it decides every gap.
venable enh 0 {vdd}
renable enh en 1k
rrun enh rstb 1k
vclksrc clksrc 0 pulse(0 {vddd} 3u 2n 2n 0.498u 1u)
rclksrc clksrc clkbuf 1k
xclkbuf clklogic clkbuf vddd 0 sg13g2_buf_1
xclkinv clklogicb clkbuf vddd 0 sg13g2_inv_1
xclkup vdda 0 clklogic clklogicb clk clkb level_up
xpg vdda 0 en 0 clk clkb 0 ready d db crossed straight strobe p1 p1b p2 p2b p1e p2e
+ fb1 nfb1 fb2 nfb2 chop1 chop1b phase_gen
* OTA1's chopper drive from integrator1 hands the settled chopper state back to phase_gen
xdrive vdda 0 chop1 chop1b crossed straight outdelayb outdelay integrator1_chopdrive
ccrossed crossed 0 10f
cstraight straight 0 10f
coutdelay outdelay 0 40f
coutdelayb outdelayb 0 40f
cpg1 p1 0 300f
cpg1b p1b 0 300f
cpg2 p2 0 300f
cpg2b p2b 0 300f
cpg1e p1e 0 300f
cpg2e p2e 0 300f
xcomp vdda 0 en rstb v1p v1n v2p v2n strobe d db ready comparator
vsrc1p s1p 0 {vcm-2.5m}
vsrc1n s1n 0 {vcm+2.5m}
vsrc2 s2 0 {vcm}
rsrc1p s1p v1p 10k
rsrc1n s1n v1n 10k
rsrc2p s2 v2p 10k
rsrc2n s2 v2n 10k
cload1p v1p 0 1p
cload1n v1n 0 1p
cload2p v2p 0 1p
cload2n v2n 0 1p

* window, p1 shifted down to vddd
xwindown vddd 0 p1b win level_down
cwin win 0 10f

* the logic's set and clear lines, gated by the window
xsyncset syncset syncin win vddd 0 sg13g2_and2_1
xsyncclr syncclr syncin win vddd 0 sg13g2_nor2b_1

* level_sync loaded as a dem line, two 1u/0.5u NMOS gates and wire on each output
xsync vddsync 0 syncset syncclr sync syncb level_sync
csync sync 0 15f
csyncb syncb 0 15f

* down-shifter from its own vdda-level source with 5 ns edges through
* 1 kohm, driving a buffer cell
vdownsrc dsrc 0 pulse(0 {vdd} 0.7u 5n 5n 0.5u 1u)
rdownsrc dsrc downin 1k
cdownin downin 0 20f
xdown vdddown 0 downin down level_down
cdown down 0 5f
xload loadout down vddd 0 sg13g2_buf_1

.tran 5n 10.5u
.save v(vdda) v(vddd) v(in) v(out) v(outb) v(downin) v(down) v(clk) v(win)
+ v(syncin) v(sync) v(syncb) i(vsupplyup) i(vsupplysync) i(vsupplyd) i(vsupplydown)

.control
run
meas tran vdda_v find v(vdda) at=0.1u
meas tran vddd_v find v(vddd) at=0.1u
let halfa = vdda_v/2
let halfd = vddd_v/2

* up-shifter edges in the second cycle
meas tran tin_rise when v(in)=$&halfd rise=2
meas tran tin_fall when v(in)=$&halfd fall=2
meas tran tout_rise when v(out)=$&halfa rise=1 from=tin_rise
meas tran tout_fall when v(out)=$&halfa fall=1 from=tin_fall
meas tran toutb_fall when v(outb)=$&halfa fall=1 from=tin_rise
meas tran toutb_rise when v(outb)=$&halfa rise=1 from=tin_fall

* down-shifter edges in the second cycle, the output inverted
* The hv inverter switches well below vdda/2, so its output falls before the input's
* midpoint and that delay comes out negative.
meas tran tdin_rise when v(downin)=$&halfa rise=2
meas tran tdin_fall when v(downin)=$&halfa fall=2
meas tran tdown_fall when v(down)=$&halfd fall=2
meas tran tdown_rise when v(down)=$&halfd rise=2

* edge times of the shifted output, 10 to 90 %
meas tran tr10 when v(out)=$&halfa*0.2 rise=2
meas tran tr90 when v(out)=$&halfa*1.8 rise=2

* idle supply current of level_up with the input held low and high, of level_sync with its
* line high between windows, of level_down with its input high, and of all of vddd
meas tran idle_a_low avg i(vsupplyup) from=1.3u to=1.45u
meas tran idle_a_high avg i(vsupplyup) from=1.8u to=1.95u
meas tran idle_d_high avg i(vsupplyd) from=1.8u to=1.95u
meas tran idle_sync avg i(vsupplysync) from=4.6u to=4.95u
meas tran idle_down avg i(vsupplydown) from=1.8u to=1.95u

* level_sync: the line rises after the clock edge at 4 us and falls after the one at 6 us
* The output must hold until the window opens and follow within it.
meas tran tclk_a when v(clk)=$&halfa rise=2
meas tran tclk_b when v(clk)=$&halfa rise=4
meas tran topen_a when v(win)=$&halfd rise=1 from=tclk_a
meas tran topen_b when v(win)=$&halfd rise=1 from=tclk_b
meas tran tsync_rise when v(sync)=$&halfa rise=1 from=tclk_a
meas tran tsync_fall when v(sync)=$&halfa fall=1 from=tclk_b
meas tran tsyncb_fall when v(syncb)=$&halfa fall=1 from=tclk_a
meas tran tsyncb_rise when v(syncb)=$&halfa rise=1 from=tclk_b
let early_a = topen_a - 1n
let early_b = topen_b - 1n
meas tran sync_before_a find v(sync) at=early_a
meas tran sync_before_b find v(sync) at=early_b

* outputs 1.4 us after vddd is removed, the level_sync line high since 8 us
meas tran out_off find v(out) at=10.4u
meas tran sync_off find v(sync) at=10.4u

let up_rise_ns = (tout_rise - tin_rise)*1e9
let up_fall_ns = (tout_fall - tin_fall)*1e9
let upb_fall_ns = (toutb_fall - tin_rise)*1e9
let upb_rise_ns = (toutb_rise - tin_fall)*1e9
let up_ns = max(max(up_rise_ns, up_fall_ns), max(upb_rise_ns, upb_fall_ns))
let down_rise_ns = (tdown_rise - tdin_fall)*1e9
let down_fall_ns = (tdown_fall - tdin_rise)*1e9
let down_ns = max(down_rise_ns, down_fall_ns)
let out_edge_ns = (tr90 - tr10)*1e9
let idle_na = max(abs(idle_a_high), abs(idle_a_low))*1e9
let idle_vddd_na = abs(idle_d_high)*1e9
let idle_sync_na = abs(idle_sync)*1e9
let idle_down_na = abs(idle_down)*1e9
let sync_ns = max(max(tsync_rise - topen_a, tsyncb_fall - topen_a), max(tsync_fall - topen_b, tsyncb_rise - topen_b))*1e9
let sync_early_v = max(sync_before_a, vdda_v - sync_before_b)

echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "upb_rise_ns = $&upb_rise_ns"
echo "upb_fall_ns = $&upb_fall_ns"
echo "up_ns = $&up_ns"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "down_ns = $&down_ns"
echo "out_edge_ns = $&out_edge_ns"
echo "idle_vdda_na = $&idle_na"
echo "idle_vddd_na = $&idle_vddd_na"
echo "idle_sync_na = $&idle_sync_na"
echo "idle_down_na = $&idle_down_na"
echo "sync_ns = $&sync_ns"
echo "sync_early_v = $&sync_early_v"
echo "out_off_v = $&out_off"
echo "sync_off_v = $&sync_off"
.endc

.end
