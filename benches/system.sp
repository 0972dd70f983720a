System, the wake: the whole pec-im2-mixer from a settled power-down: enable, sequencer, bias start, preset release, conversion
* One of the system bench's two decks; im2mix/system.py runs it at every corner and, at slow_cold,
* benches/reenable.sp (the re-enable after a short power-down) beside it, and reports the worse of the two.
* The IP is im2_mixer, as shipped, its sequencer included: wake_seq's synthesised kit cells at
* transistor level (build/spice/wake_seq.spice, made by `make logic`; the runner includes the kit's cells),
* so no bridge or behavioural model sits between the IP's blocks (design review D8).
* Stimulus: the transient starts at the power-down operating point (en = 0); en rises at 20 ns through
* 50 ohm with a 200 ps edge; the 32 MHz clock runs through 50 ohm with 200 ps edges; the RF tone and the
* LO of benches/wake_ref.spice run from t = 0 through the bench's RF match (benches/rf_match.spice).
* Settled reference: xref of benches/wake_ref.spice; its drift between two windows shows it is steady.
* Figures, with t_en the enable edge:
*   cg_db          20 MHz IF over 2.42 GHz gate amplitude (both differential) in [t_en+200, t_en+250] ns
*   tone_error_db  |that IF amplitude / the reference's| in dB, the same window
*   cm_error_mv    |IF common mode - the reference's|, mean over the same window (ending 250 ns after enable)
*   power_mw       the IP's supply power, mean over the same window
*   preset_released  1 if pre at im2_core's pin went high and then low, and ready is high, by t_en+250 ns
*   pre_fall_ns, ready_rise_ns (from t_en), ref_cm_drift_mv, ref_tone_drift_db (the reference's steadiness)

.include $ROOT/benches/rf_match.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice
.include $ROOT/build/spice/wake_seq.spice
.include $ROOT/spice/im2_mixer.spice
.include $ROOT/benches/wake_ref.spice

.param t_en=20n
* first clock edge; the clock-phase rows set it over a period (design review E5)
.param t_clk=5n

vdd vdd 0 {vdd}
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
vclk clk_s 0 pulse(0 {vdd} {t_clk} 200p 200p 15.425n 31.25n)

* ---- the IP, in benches/wake_ref.spice's fixture ----
xw en_s clk_s rfs_p rfs_n los_p los_n ifp ifn rfp rfn clk ready vdd ip_fixture
cready ready 0 20f

* Trapezoidal integration, step at most 8 ps: cm_error_mv, tone_error_db and ok_to_edge_ns equal to gear at
* 5 ps within 0.001 mV, 0.0001 dB and 0.001 ns at tt, slow_cold (t_clk = 7.1n),
* slow_hot (8.0n), fast_hot and fast_cold, in about 17 minutes a run against 26 with the machine full;
* trapezoidal at 10 ps stopped at tt with "timestep too small" on the reference's preset source (design
* note 37; that source now drives pre straight, benches/wake_ref.spice).
.options method=trap reltol=1e-4
.control
set num_threads=1
save v(vdd) i(vdd) v(ifp) v(ifn) v(rfp) v(rfn) v(ifpr) v(ifnr) v(rfpr) v(rfnr) v(xw.xdut.pre) v(ready) v(xw.xdut.bias_ok) v(clk)
tran 8p 270n 0 8p
meas tran pre_hi max v(xw.xdut.pre) from=20n to=270n
meas tran t_pre_fall when v(xw.xdut.pre)=0.9 fall=last
meas tran t_ready when v(ready)=0.9 rise=last
meas tran rdy_end find v(ready) at=269.9n
meas tran pre_end find v(xw.xdut.pre) at=269.9n
let pre_fall_ns = (t_pre_fall - 20e-9)*1e9
let ready_rise_ns = (t_ready - 20e-9)*1e9
let ok = (pre_hi gt 0.9) and (pre_end lt 0.9) and (rdy_end gt 0.9) and (pre_fall_ns lt 250) and (ready_rise_ns lt 250)
meas tran t_ok when v(xw.xdut.bias_ok)=0.9 rise=1
let bias_ok_ns = (t_ok - 20e-9)*1e9
* the clock phase: from bias_ok's rise to the next rising clock edge (a period, 31.25 ns, is the latest)
meas tran tclk when v(clk)=0.9 rise=1
let n_edges = ceil((t_ok - tclk)/31.25e-9)
let ok_to_edge_ns = (tclk + n_edges*31.25e-9 - t_ok)*1e9
echo "bias_ok_ns = $&bias_ok_ns"
echo "ok_to_edge_ns = $&ok_to_edge_ns"
echo "preset_released = $&ok"
echo "pre_fall_ns = $&pre_fall_ns"
echo "ready_rise_ns = $&ready_rise_ns"
linearize v(vdd) i(vdd) v(ifp) v(ifn) v(rfp) v(rfn) v(ifpr) v(ifnr)
* window [t_en+200, t_en+250] = [220, 270] ns, its points from linearize's step (20 MHz, 2.4 and 2.42 GHz
* coherent)
let n1 = length(time) - 1
let n0 = n1 + 1 - floor(50e-9 / (time[1] - time[0]) + 0.5)
* reference's earlier window [170, 220] ns for its drift
let m1 = n0 - 1
let m0 = m1 + 1 - floor(50e-9 / (time[1] - time[0]) + 0.5)
let tt = time[n0,n1]
let tm = time[m0,m1]
let w_if = 2*pi*20e6
let w_rf = 2*pi*2.42e9
let vif = v(ifp)[n0,n1] - v(ifn)[n0,n1]
let vg = v(rfp)[n0,n1] - v(rfn)[n0,n1]
let vifr = v(ifpr)[n0,n1] - v(ifnr)[n0,n1]
let vifrm = v(ifpr)[m0,m1] - v(ifnr)[m0,m1]
let a_if = 2*sqrt(mean(vif*cos(w_if*tt))^2 + mean(vif*sin(w_if*tt))^2)
let a_rf = 2*sqrt(mean(vg*cos(w_rf*tt))^2 + mean(vg*sin(w_rf*tt))^2)
let a_ref = 2*sqrt(mean(vifr*cos(w_if*tt))^2 + mean(vifr*sin(w_if*tt))^2)
let a_refm = 2*sqrt(mean(vifrm*cos(w_if*tm))^2 + mean(vifrm*sin(w_if*tm))^2)
let cm = mean(v(ifp)[n0,n1] + v(ifn)[n0,n1]) / 2
let cm_ref = mean(v(ifpr)[n0,n1] + v(ifnr)[n0,n1]) / 2
let cm_refm = mean(v(ifpr)[m0,m1] + v(ifnr)[m0,m1]) / 2
let cg_db = 20*log10(a_if/a_rf)
let tone_error_db = abs(20*log10(a_if/a_ref))
let cm_error_mv = 1e3*abs(cm - cm_ref)
let power_mw = -1e3*mean(i(vdd)[n0,n1]*v(vdd)[n0,n1])
let ref_cm_drift_mv = 1e3*abs(cm_ref - cm_refm)
let ref_tone_drift_db = abs(20*log10(a_ref/a_refm))
echo "cg_db = $&cg_db"
echo "tone_error_db = $&tone_error_db"
echo "cm_error_mv = $&cm_error_mv"
echo "power_mw = $&power_mw"
echo "ref_cm_drift_mv = $&ref_cm_drift_mv"
echo "ref_tone_drift_db = $&ref_tone_drift_db"
.endc
.end
