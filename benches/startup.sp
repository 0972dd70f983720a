startup: bias_gen start-up from an enable edge and from a supply ramp, with wake_seq's kit cells
* bias_gen (schematic, transistors) with the sequencer's synthesised kit cells at transistor level
* (build/spice/wake_seq.spice, made by `make logic`): the IP, im2_mixer, so every bias output carries
* the blocks it feeds, and the preset acts on the injector as built.
* The mirror's output current is the drain current of MPRF, the copy of the constant-gm core that feeds
* the M1 replica (it sets the transconductor's current). Settling: its last crossing into 2% of its
* final value (the mean over the last 0.5 us of each phase), interpolated between the steps, from the
* event; 0 if never outside.
*
* Run 1, one transient:
*   0-1 us    supply ramp 0 -> vdd with en high (en follows the supply through 50 ohm)
*   1-3 us    on: settle_ramp_ns from the end of the ramp; pre_fall_ramp_ns and ready_rise_ramp_ns from
*             the ramp's start (the sequence runs before the supply is full: vdd_at_bias_ok_ramp and
*             vdd_at_pre_fall_ramp say at what supply); bias_ok_clean_ramp = 1 when bias_ok rises once
*   3-4 us    en low (power-down)
*   4-6 us    en high (200 ps edge through 50 ohm): settle_en_ns, bias_ok, pre and ready times from 4 us
* Run 2: en rises at 93.75 ns (the clock phase of run 1's enable); 10 ns after pre falls (at the time
*   run 1 measured), en drops for 20 ns (pre_low_before_pulse = 1 checks that it was low then);
*   pre must be 1 again after the pulse (pre_after_pulse = 1) and the sequence restarts (pre and
*   ready times from the pulse's rising edge).
* Runs 3 and 4 (clock stopped, en high with the supply): a 20 us and a 10 ns supply ramp; the mirror
*   current after them over its final value of run 1 (on_after_20us_ramp, on_after_10ns_ramp: about 1,
*   where 0 would be the self-biased loop's zero-current state).
* The clock is 32 MHz through 50 ohm with 200 ps edges in runs 1 and 2.
* Prints settle_ns, the later of settle_en_ns and settle_ramp_ns (limit bias_startup: <= 100 ns);
* settle_core_en_ns is the same measure on the core's own diode MP2, for comparison.
* signoff supplies the kit cells that the netlist uses (wake_seq's and im2_core's inverters).

.include $ROOT/benches/rf_match.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice
.include $ROOT/build/spice/wake_seq.spice
.include $ROOT/spice/im2_mixer.spice

vsup vdd 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 1u {vdd} 3u {vdd} 3.0002u 0 4u 0 4.0002u {vdd})
ren en_src en 50
vclk clk_src 0 pulse(0 {vdd} 15.625n 200p 200p 15.425n 31.25n)
rclk clk_src clk 50

* The IP itself, so bias_gen starts against its real loads (gm_stage, quad, if_load, im2_injector with
* its preset, the wire-load estimates) and the sequencer's kit cells; the RF and LO ports see the
* quiet bench: 25 ohm halves through the bench's RF match (benches/rf_match.spice), the RF termination; 0.5 pF of next stage.
xdut rfp rfn lop lon ifp ifn en clk ready vdd 0 im2_mixer
crdy ready 0 20f
rrfp rfs_p 0 25
rrfn rfs_n 0 25
xmatch rfs_p rfs_n rfp rfn rf_match
rlop los_p 0 25
rlon los_n 0 25
clop los_p lop 2p
clon los_n lon 2p
cifp ifp 0 0.5p
cifn ifn 0 0.5p

.control
set num_threads=1
save v(vdd) v(en) v(xdut.bias_ok) v(xdut.pre) v(ready) @m.xdut.xcore.xbias.xmprf.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
* Step at most 1 ns in runs 1 and 2: at tt settle_ns 36.15 ns, bias_ok_ns 33.30, pre_fall_ns 140.98, against
* 36.11, 33.31 and 140.98 with 0.25 ns (signoff sim of startup at tt, both with the interpolated settling;
* design note 37)
tran 0.1n 6u 0 1n
let imir = @m.xdut.xcore.xbias.xmprf.msky130_fd_pr__pfet_01v8[id]
* (no probe into gm_stage: it is drawn and extracted, and its devices are renumbered; design review E3)
let vdd_f = v(vdd)[length(v(vdd)) - 1]
let vh = vdd_f / 2
* ---- supply ramp: from its end at 1 us ----
meas tran ifin_r avg imir from=2.5u to=3u
let devr = abs(imir - ifin_r) / abs(ifin_r)
let outr = (devr gt 0.02) * (time ge 1u) * (time le 3u) * time
let tlast_r = vecmax(outr)
let settle_ramp_ns = 0
if tlast_r > 1u
  meas tran tx_r when devr=0.02 cross=last from=1u to=3u
  let settle_ramp_ns = (tx_r - 1u) * 1e9
end
* pre and ready during the ramp, from its start (the sequence runs before the supply is full)
meas tran t_pre_r when v(xdut.pre)=vh fall=1 from=1n
meas tran t_rdy_r when v(ready)=vh rise=1 from=1n
meas tran vdd_at_pre find v(vdd) when v(xdut.pre)=vh fall=1 from=1n
meas tran vdd_at_ok find v(vdd) when v(xdut.bias_ok)=vh rise=1 from=1n
* bias_ok during the ramp, against the ramping supply's own half once the supply is above 1.0 V (below it
* the kit cells are not defined): it must rise
* once and stay up (bias_ok_clean_ramp = 1); a fall after its first rise before 2 us is a false start.
let okhi = (v(xdut.bias_ok) gt (v(vdd) / 2)) * (v(vdd) gt 1.0)
meas tran t_ok_r when okhi=0.5 rise=1
let okafter = okhi + (time lt t_ok_r + 1n) + (time gt 2u)
let bias_ok_clean_ramp = vecmin(okafter) gt 0.5
let pre_fall_ramp_ns = t_pre_r * 1e9
let ready_rise_ramp_ns = t_rdy_r * 1e9
* ---- enable edge at 4 us ----
meas tran t_en when v(en)=vh rise=1 from=3.5u
meas tran ifin_e avg imir from=5.5u to=6u
let deve = abs(imir - ifin_e) / abs(ifin_e)
let oute = (deve gt 0.02) * (time ge t_en) * (time le 6u) * time
let tlast_e = vecmax(oute)
let settle_en_ns = 0
if tlast_e > t_en
  meas tran tx_e when deve=0.02 cross=last from=4u to=6u
  let settle_en_ns = (tx_e - t_en) * 1e9
end
let icore = @m.xdut.xcore.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
meas tran icore_fin avg icore from=5.5u to=6u
let devc = abs(icore - icore_fin) / abs(icore_fin)
let outc = (devc gt 0.02) * (time ge t_en) * (time le 6u) * time
let settle_core_en_ns = 0
if vecmax(outc) > t_en
  meas tran tx_c when devc=0.02 cross=last from=4u to=6u
  let settle_core_en_ns = (tx_c - t_en) * 1e9
end
meas tran t_ok when v(xdut.bias_ok)=vh rise=1 from=3.5u
meas tran t_pre_e when v(xdut.pre)=vh fall=1 from=3.5u
meas tran t_rdy_e when v(ready)=vh rise=1 from=3.5u
let bias_ok_ns = (t_ok - t_en) * 1e9
let pre_fall_ns = (t_pre_e - t_en) * 1e9
let ready_rise_ns = (t_rdy_e - t_en) * 1e9
let settle_ns = settle_en_ns
if settle_ramp_ns > settle_en_ns
  let settle_ns = settle_ramp_ns
end
let imir_ua = ifin_e * 1e6
echo "imir_ua = $&imir_ua"
echo "settle_en_ns = $&settle_en_ns"
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "settle_core_en_ns = $&settle_core_en_ns"
echo "bias_ok_ns = $&bias_ok_ns"
echo "pre_fall_ns = $&pre_fall_ns"
echo "ready_rise_ns = $&ready_rise_ns"
echo "pre_fall_ramp_ns = $&pre_fall_ramp_ns"
echo "ready_rise_ramp_ns = $&ready_rise_ramp_ns"
echo "vdd_at_bias_ok_ramp = $&vdd_at_ok"
echo "bias_ok_clean_ramp = $&bias_ok_clean_ramp"
echo "vdd_at_pre_fall_ramp = $&vdd_at_pre"
echo "settle_ns = $&settle_ns"
* ---- run 2: a 20 ns en-low pulse 10 ns after pre falls ----
let tp1 = 93.85n + pre_fall_ns * 1e-9 + 10n
let tp2 = tp1 + 0.2n
let tp3 = tp1 + 20n
let tp4 = tp3 + 0.2n
set tp1v = "$&tp1"
set ifv = "$&ifin_e"
set vddv = "$&vdd_f"
set tp4v = "$&tp4"
set vhv = "$&vh"
alter @vsup[pwl] = [ 0 $&vdd_f 1 $&vdd_f ]
alter @ven[pwl] = [ 0 0 93.75n 0 93.95n $&vdd_f $&tp1 $&vdd_f $&tp2 0 $&tp3 0 $&tp4 $&vdd_f ]
tran 0.1n 800n 0 1n
meas tran pre_pulse_start find v(xdut.pre) at=$tp1v
meas tran pre_max max v(xdut.pre) from=$tp1v to=$tp4v
meas tran t_up when v(en)=$vhv rise=2
meas tran t_pre_p when v(xdut.pre)=$vhv fall=1 from=$tp4v
meas tran t_rdy_p when v(ready)=$vhv rise=1 from=$tp4v
let pre_low_before_pulse = pre_pulse_start lt $vhv
let pre_after_pulse = pre_max gt $vhv
let pre_fall_pulse_ns = (t_pre_p - t_up) * 1e9
let ready_rise_pulse_ns = (t_rdy_p - t_up) * 1e9
echo "pre_low_before_pulse = $&pre_low_before_pulse"
echo "pre_after_pulse = $&pre_after_pulse"
echo "pre_fall_pulse_ns = $&pre_fall_pulse_ns"
echo "ready_rise_pulse_ns = $&ready_rise_pulse_ns"
* ---- runs 3 and 4: no zero-current state from a slow or a fast ramp (clock stopped, en high) ----
* the clock stopped: a zero pulse whose period (1 s) sets no breakpoint in the run (a 2 ns period set
* one every nanosecond: 92,000 steps in 21 us; design note 37)
alter @vclk[pulse] = [ 0 0 0 1n 1n 1n 1 ]
alter @vsup[pwl] = [ 0 0 20u $vddv ]
alter @ven[pwl] = [ 0 0 20u $vddv ]
tran 10n 21u 0 20n
let imir3 = @m.xdut.xcore.xbias.xmprf.msky130_fd_pr__pfet_01v8[id]
meas tran i_slow avg imir3 from=20.5u to=21u
let on_slow_ramp = i_slow / $ifv
echo "on_after_20us_ramp = $&on_slow_ramp"
alter @vsup[pwl] = [ 0 0 10n $vddv ]
alter @ven[pwl] = [ 0 0 10n $vddv ]
tran 0.1n 1u 0 1n
let imir4 = @m.xdut.xcore.xbias.xmprf.msky130_fd_pr__pfet_01v8[id]
meas tran i_fast avg imir4 from=0.9u to=1u
let on_fast_ramp = i_fast / $ifv
echo "on_after_10ns_ramp = $&on_fast_ramp"
.endc
.end
