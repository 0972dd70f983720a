startup: bias_gen start-up from an enable edge and from a supply ramp, with wake_seq's kit cells
* bias_gen (schematic, transistors) with the sequencer's synthesised kit cells at transistor level
* (build/spice/wake_seq.spice, made by `make logic`), loaded like the core (the loads of bias_dc and
* the injector's preset gate across R1, driven by pre).
* The mirror's output current is the drain current of MPRF, the copy of the constant-gm core that feeds
* the M1 replica (it sets the transconductor's current). Settling: the last time it is outside 2% of
* its final value (the mean over the last 0.5 us of each phase), from the event; 0 if never outside.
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
* Under signoff the kit library line below is replaced by the kit cells that the deck uses, and
* $ROOT/build/spice/wake_seq.spice is read in place.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/spice/wake_seq.spice

vsup vdd 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 1u {vdd} 3u {vdd} 3.0002u 0 4u 0 4.0002u {vdd})
ren en_src en 50
vclk clk_src 0 pulse(0 {vdd} 15.625n 200p 200p 15.425n 31.25n)
rclk clk_src clk 50

xdut en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok vdd 0 bias_gen
xseq clk en bias_ok pre ready vdd 0 wake_seq
* pre drives the preset below (a kit inverter and a transmission gate) and 10 fF of wire (estimate);
* ready leaves the IP
cpre pre 0 10f
crdy ready 0 20f

* wire loads of the bias nets (as spice/wire_loads.spice estimates them)
cwrf vb_rf 0 20f
cwlo vb_lo 0 20f
cwa vb_a 0 20f
cw3 vb_3 0 20f
cwdeg vb_deg 0 20f
cwvr2 vr2 0 20f

* ---- gm_stage load: RG into each M1 gate, the bench's 2 pF to the 50 ohm source ----
xrg1 gp vb_rf 0 sky130_fd_pr__res_high_po W=1.41 L=20 mult=1 m=1
xrg2 gn vb_rf 0 sky130_fd_pr__res_high_po W=1.41 L=20 mult=1 m=1
cgp gp rfsp 2p
cgn gn rfsn 2p
rsp rfsp 0 25
rsn rfsn 0 25
xm1 dp gp sp 0 sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm2 dn gn sn 0 sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xmdeg1 sp vdeg 0 0 sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xmdeg2 sn vdeg 0 0 sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xcdeg1 sp 0 sky130_fd_pr__cap_mim_m3_1 W=82 L=82 MF=1 m=1
xcdeg2 sn 0 sky130_fd_pr__cap_mim_m3_1 W=82 L=82 MF=1 m=1

* ---- quad load: RLO into each LO side, the bench's 2 pF; LO off; RL and CL ----
xrlo1 lop vb_lo 0 sky130_fd_pr__res_high_po W=1.41 L=20 mult=1 m=1
xrlo2 lon vb_lo 0 sky130_fd_pr__res_high_po W=1.41 L=20 mult=1 m=1
clop lop losp 2p
clon lon losn 2p
rlop losp 0 25
rlon losn 0 25
xm3 ifp lop dp 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm4 ifn lon dp 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm5 ifn lop dn 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm6 ifp lon dn 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xrl1 ifp vdd vdd sky130_fd_pr__res_high_po W=2.85 L=2.7 mult=1 m=1
xrl2 ifn vdd vdd sky130_fd_pr__res_high_po W=2.85 L=2.7 mult=1 m=1
xcl ifp ifn sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
cifp ifp 0 0.5p
cifn ifn 0 0.5p

* ---- im2_injector loads ----
* vb_a through Ra into the M1a and M2a gates; Cc to the quiet RF side
xcc1 gap rfsp sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
xcc2 gan rfsn sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
xra1 gap vb_a 0 sky130_fd_pr__res_high_po W=1.41 L=20 mult=1 m=1
xra2 gan vb_a 0 sky130_fd_pr__res_high_po W=1.41 L=20 mult=1 m=1
xm1a x gap 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm2a x gan 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
vamx vdd xtop 0
xrb1 x xtop 0 sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
* vb_3 through R1 to y, the M3a gate; C1 from x to y
xc1 y x sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
xr1 vb_3 y 0 sky130_fd_pr__res_high_po W=0.69 L=41.5 mult=1 m=1
* the injector's preset: a transmission gate across R1 while pre = 1 (pre_b from a kit inverter)
xpreb pre 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_1
xpren vb_3 pre y 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xprep vb_3 pre_b y vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
* M3a as four 1 um fingers, the finger width of bias_gen's 1:4 replica (with one 4 um finger the
* replica is 30% off and Rb2 carries DC: 94 mV across it at tt)
xm3a vdeg y 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
* vr2 into R2 to vdeg (vamr2 reads its current); Rb2 from vb_deg; C2
vamr2 vr2 r2top 0
xr2 vdeg r2top 0 sky130_fd_pr__res_high_po W=1.41 L=20 mult=1 m=1
xrb2 vb_deg vdeg 0 sky130_fd_pr__res_high_po W=0.69 L=40 mult=1 m=1
xc2 vdeg 0 sky130_fd_pr__cap_mim_m3_1 W=34 L=34 MF=1 m=1

.control
set num_threads=1
save v(vdd) v(en) v(bias_ok) v(pre) v(ready) @m.xdut.xmprf.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xm1.msky130_fd_pr__nfet_01v8[id]
tran 0.1n 6u 0 0.25n
let imir = @m.xdut.xmprf.msky130_fd_pr__pfet_01v8[id]
let im1 = @m.xm1.msky130_fd_pr__nfet_01v8[id]
let vdd_f = v(vdd)[length(v(vdd)) - 1]
let vh = vdd_f / 2
* ---- supply ramp: from its end at 1 us ----
meas tran ifin_r avg imir from=2.5u to=3u
let outr = (abs(imir - ifin_r) gt 0.02 * abs(ifin_r)) * (time ge 1u) * (time le 3u) * time
let tlast_r = vecmax(outr)
let settle_ramp_ns = 0
if tlast_r > 1u
  let settle_ramp_ns = (tlast_r - 1u) * 1e9
end
* pre and ready during the ramp, from its start (the sequence runs before the supply is full)
meas tran t_pre_r when v(pre)=vh fall=1 from=1n
meas tran t_rdy_r when v(ready)=vh rise=1 from=1n
meas tran vdd_at_pre find v(vdd) when v(pre)=vh fall=1 from=1n
meas tran vdd_at_ok find v(vdd) when v(bias_ok)=vh rise=1 from=1n
* bias_ok during the ramp, against the ramping supply's own half once the supply is above 1.0 V (below it
* the kit cells are not defined): it must rise
* once and stay up (bias_ok_clean_ramp = 1); a fall after its first rise before 2 us is a false start.
let okhi = (v(bias_ok) gt (v(vdd) / 2)) * (v(vdd) gt 1.0)
meas tran t_ok_r when okhi=0.5 rise=1
let okafter = okhi + (time lt t_ok_r + 1n) + (time gt 2u)
let bias_ok_clean_ramp = vecmin(okafter) gt 0.5
let pre_fall_ramp_ns = t_pre_r * 1e9
let ready_rise_ramp_ns = t_rdy_r * 1e9
* ---- enable edge at 4 us ----
meas tran t_en when v(en)=vh rise=1 from=3.5u
meas tran ifin_e avg imir from=5.5u to=6u
let oute = (abs(imir - ifin_e) gt 0.02 * abs(ifin_e)) * (time ge t_en) * (time le 6u) * time
let tlast_e = vecmax(oute)
let settle_en_ns = 0
if tlast_e > t_en
  let settle_en_ns = (tlast_e - t_en) * 1e9
end
meas tran im1_fin avg im1 from=5.5u to=6u
let icore = @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[id]
meas tran icore_fin avg icore from=5.5u to=6u
let outc = (abs(icore - icore_fin) gt 0.02 * abs(icore_fin)) * (time ge t_en) * (time le 6u) * time
let settle_core_en_ns = 0
if vecmax(outc) > t_en
  let settle_core_en_ns = (vecmax(outc) - t_en) * 1e9
end
meas tran t_ok when v(bias_ok)=vh rise=1 from=3.5u
meas tran t_pre_e when v(pre)=vh fall=1 from=3.5u
meas tran t_rdy_e when v(ready)=vh rise=1 from=3.5u
let bias_ok_ns = (t_ok - t_en) * 1e9
let pre_fall_ns = (t_pre_e - t_en) * 1e9
let ready_rise_ns = (t_rdy_e - t_en) * 1e9
let settle_ns = settle_en_ns
if settle_ramp_ns > settle_en_ns
  let settle_ns = settle_ramp_ns
end
let imir_ua = ifin_e * 1e6
let im1_ma = im1_fin * 1e3
echo "imir_ua = $&imir_ua"
echo "im1_ma = $&im1_ma"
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
tran 0.1n 800n 0 0.25n
meas tran pre_pulse_start find v(pre) at=$tp1v
meas tran pre_max max v(pre) from=$tp1v to=$tp4v
meas tran t_up when v(en)=$vhv rise=2
meas tran t_pre_p when v(pre)=$vhv fall=1 from=$tp4v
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
alter @vclk[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter @vsup[pwl] = [ 0 0 20u $vddv ]
alter @ven[pwl] = [ 0 0 20u $vddv ]
tran 10n 21u 0 20n
let imir3 = @m.xdut.xmprf.msky130_fd_pr__pfet_01v8[id]
meas tran i_slow avg imir3 from=20.5u to=21u
let on_slow_ramp = i_slow / $ifv
echo "on_after_20us_ramp = $&on_slow_ramp"
alter @vsup[pwl] = [ 0 0 10n $vddv ]
alter @ven[pwl] = [ 0 0 10n $vddv ]
tran 0.1n 1u 0 1n
let imir4 = @m.xdut.xmprf.msky130_fd_pr__pfet_01v8[id]
meas tran i_fast avg imir4 from=0.9u to=1u
let on_fast_ramp = i_fast / $ifv
echo "on_after_10ns_ramp = $&on_fast_ramp"
.endc
.end
