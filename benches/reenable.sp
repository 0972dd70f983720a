System, the re-enable: pec-im2-mixer enabled again after a short power-down, from the awake state
* One of the system bench's two decks; im2mix/system.py runs it beside benches/system.sp (the wake from a
* settled power-down) at slow_cold (make reenable-corners at the others), and reports the worse of the two.
* The specification sets no shortest time for en to stay low, and en may fall at any time. Three copies of
* im2_mixer, as shipped (wake_seq's kit cells at transistor level), with the RF tone and the LO of
* benches/wake_ref.spice, start awake and settled: the operating point with en high and every stage of
* the sequencer at 1 (pre low, ready high). en falls and stays low for 12, 22 and 32 ns (xre12, xre22,
* xre32; from the end of its fall to the start of its rise), then rises at t_re = 70 ns, 10.9 ns after a
* rising edge of a 42 MHz clock (the top of clk's window) with 2.5 ns edges (the slowest allowed): late in
* clk's high phase, so the clock gate makes an edge at en's rise. en and clk come through 50 ohm, en with
* 200 ps edges; ready drives one kit inverter; the IF is loaded with 0.5 pF a side.
* Reference: xref of benches/wake_ref.spice, the same as the wake's, from the same operating point; until
* en falls each copy runs as it does.
* Figures (W = 12, 22, 32; times from t_re):
*   reenable_cm_error_mv     the worst of the copies' |IF common mode - the reference's|, mean over
*                            [t_re+200, t_re+250] ns (ending 250 ns after the enable)
*   reenable_tone_error_db   the worst of |20 MHz IF amplitude / the reference's| in dB, the same window
*   reenable_preset_released 1 if in every copy pre went high after en fell and then low, and ready is
*                            high, by t_re + 250 ns
*   reenable_awake           1 if every copy had pre low and ready high 1 ns before en fell (the start
*                            this deck claims)
*   reenableW_ok_fall_ns     bias_ok's fall after en's fall; -1 if bias_ok still stood high at t_re
*   reenableW_pre_fall_ns, reenableW_ready_rise_ns, reenableW_cm_error_mv, reenableW_tone_error_db

.include $ROOT/benches/rf_match.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice
.include $ROOT/build/spice/wake_seq.spice
.include $ROOT/spice/im2_mixer.spice
.include $ROOT/benches/wake_ref.spice

.param t_re=70n
.param tper_re={1/42e6}

vdd vdd 0 {vdd}
* the 42 MHz clock: a rising edge starts 10.9 ns before t_re
vclkr clkr_s 0 pulse(0 {vdd} {t_re-10.9n-2*tper_re} 2.5n 2.5n {tper_re/2-2.5n} {tper_re})
* en: high from the operating point, low for W
ven12 en12_s 0 pwl(0 {vdd} {t_re-12n-200p} {vdd} {t_re-12n} 0 {t_re} 0 {t_re+200p} {vdd})
ven22 en22_s 0 pwl(0 {vdd} {t_re-22n-200p} {vdd} {t_re-22n} 0 {t_re} 0 {t_re+200p} {vdd})
ven32 en32_s 0 pwl(0 {vdd} {t_re-32n-200p} {vdd} {t_re-32n} 0 {t_re} 0 {t_re+200p} {vdd})

* three copies of the IP in the wake deck's fixture (benches/wake_ref.spice); ready drives one kit inverter
xre12 en12_s clkr_s rfs_p rfs_n los_p los_n if12p if12n rf12p rf12n clk12 rdy12 vdd ip_fixture
xre22 en22_s clkr_s rfs_p rfs_n los_p los_n if22p if22n rf22p rf22n clk22 rdy22 vdd ip_fixture
xre32 en32_s clkr_s rfs_p rfs_n los_p los_n if32p if32n rf32p rf32n clk32 rdy32 vdd ip_fixture
xrl12 rdy12 0 0 vdd vdd rdy12_b sky130_fd_sc_hd__inv_1
xrl22 rdy22 0 0 vdd vdd rdy22_b sky130_fd_sc_hd__inv_1
xrl32 rdy32 0 0 vdd vdd rdy32_b sky130_fd_sc_hd__inv_1

* awake at the operating point: the slave latch of each of wake_seq's six flops (kit cell dfrtp_1; its
* storage node a_1108_47#, which Q follows; instance names X_05_ to X_10_ of scripts/synth_wake_seq.ys's
* mapping) held at 1, so pre is low and ready high; released at t = 0 (reenable_awake checks it)
.ic v(xre12.xdut.xseq.x_05_.a_1108_47#)={vdd} v(xre12.xdut.xseq.x_06_.a_1108_47#)={vdd}
+ v(xre12.xdut.xseq.x_07_.a_1108_47#)={vdd} v(xre12.xdut.xseq.x_08_.a_1108_47#)={vdd}
+ v(xre12.xdut.xseq.x_09_.a_1108_47#)={vdd} v(xre12.xdut.xseq.x_10_.a_1108_47#)={vdd}
.ic v(xre22.xdut.xseq.x_05_.a_1108_47#)={vdd} v(xre22.xdut.xseq.x_06_.a_1108_47#)={vdd}
+ v(xre22.xdut.xseq.x_07_.a_1108_47#)={vdd} v(xre22.xdut.xseq.x_08_.a_1108_47#)={vdd}
+ v(xre22.xdut.xseq.x_09_.a_1108_47#)={vdd} v(xre22.xdut.xseq.x_10_.a_1108_47#)={vdd}
.ic v(xre32.xdut.xseq.x_05_.a_1108_47#)={vdd} v(xre32.xdut.xseq.x_06_.a_1108_47#)={vdd}
+ v(xre32.xdut.xseq.x_07_.a_1108_47#)={vdd} v(xre32.xdut.xseq.x_08_.a_1108_47#)={vdd}
+ v(xre32.xdut.xseq.x_09_.a_1108_47#)={vdd} v(xre32.xdut.xseq.x_10_.a_1108_47#)={vdd}

* Trapezoidal integration, step at most 8 ps, as the wake deck (benches/system.sp)
.options method=trap reltol=1e-4
.control
set num_threads=1
save v(ifpr) v(ifnr) v(if12p) v(if12n) v(rdy12) v(xre12.xdut.pre) v(xre12.xdut.bias_ok) v(if22p) v(if22n) v(rdy22) v(xre22.xdut.pre) v(xre22.xdut.bias_ok) v(if32p) v(if32n) v(rdy32) v(xre32.xdut.pre) v(xre32.xdut.bias_ok)
tran 8p 320n 0 8p
let awake = 1
let released = 1
* ---- en low for 12 ns: falls at 58 ns ----
meas tran pb12 find v(xre12.xdut.pre) at=57n
meas tran rb12 find v(rdy12) at=57n
let awake = awake and (pb12 lt 0.9) and (rb12 gt 0.9)
meas tran okmin12 min v(xre12.xdut.bias_ok) from=58n to=70n
let reenable12_ok_fall_ns = -1
if okmin12 lt 0.9
  meas tran okf12 when v(xre12.xdut.bias_ok)=0.9 fall=1
  let reenable12_ok_fall_ns = (okf12 - 58e-9)*1e9
end
meas tran ph12 max v(xre12.xdut.pre) from=58n to=320n
meas tran pf12 when v(xre12.xdut.pre)=0.9 fall=last
meas tran rr12 when v(rdy12)=0.9 rise=last
meas tran pe12 find v(xre12.xdut.pre) at=319.9n
meas tran re12 find v(rdy12) at=319.9n
let reenable12_pre_fall_ns = (pf12 - 70e-9)*1e9
let reenable12_ready_rise_ns = (rr12 - 70e-9)*1e9
let released = released and (ph12 gt 0.9) and (pe12 lt 0.9) and (re12 gt 0.9) and (reenable12_pre_fall_ns gt 0) and (reenable12_pre_fall_ns lt 250) and (reenable12_ready_rise_ns lt 250)
echo "reenable12_ok_fall_ns = $&reenable12_ok_fall_ns"
echo "reenable12_pre_fall_ns = $&reenable12_pre_fall_ns"
echo "reenable12_ready_rise_ns = $&reenable12_ready_rise_ns"
* ---- en low for 22 ns: falls at 48 ns ----
meas tran pb22 find v(xre22.xdut.pre) at=47n
meas tran rb22 find v(rdy22) at=47n
let awake = awake and (pb22 lt 0.9) and (rb22 gt 0.9)
meas tran okmin22 min v(xre22.xdut.bias_ok) from=48n to=70n
let reenable22_ok_fall_ns = -1
if okmin22 lt 0.9
  meas tran okf22 when v(xre22.xdut.bias_ok)=0.9 fall=1
  let reenable22_ok_fall_ns = (okf22 - 48e-9)*1e9
end
meas tran ph22 max v(xre22.xdut.pre) from=48n to=320n
meas tran pf22 when v(xre22.xdut.pre)=0.9 fall=last
meas tran rr22 when v(rdy22)=0.9 rise=last
meas tran pe22 find v(xre22.xdut.pre) at=319.9n
meas tran re22 find v(rdy22) at=319.9n
let reenable22_pre_fall_ns = (pf22 - 70e-9)*1e9
let reenable22_ready_rise_ns = (rr22 - 70e-9)*1e9
let released = released and (ph22 gt 0.9) and (pe22 lt 0.9) and (re22 gt 0.9) and (reenable22_pre_fall_ns gt 0) and (reenable22_pre_fall_ns lt 250) and (reenable22_ready_rise_ns lt 250)
echo "reenable22_ok_fall_ns = $&reenable22_ok_fall_ns"
echo "reenable22_pre_fall_ns = $&reenable22_pre_fall_ns"
echo "reenable22_ready_rise_ns = $&reenable22_ready_rise_ns"
* ---- en low for 32 ns: falls at 38 ns ----
meas tran pb32 find v(xre32.xdut.pre) at=37n
meas tran rb32 find v(rdy32) at=37n
let awake = awake and (pb32 lt 0.9) and (rb32 gt 0.9)
meas tran okmin32 min v(xre32.xdut.bias_ok) from=38n to=70n
let reenable32_ok_fall_ns = -1
if okmin32 lt 0.9
  meas tran okf32 when v(xre32.xdut.bias_ok)=0.9 fall=1
  let reenable32_ok_fall_ns = (okf32 - 38e-9)*1e9
end
meas tran ph32 max v(xre32.xdut.pre) from=38n to=320n
meas tran pf32 when v(xre32.xdut.pre)=0.9 fall=last
meas tran rr32 when v(rdy32)=0.9 rise=last
meas tran pe32 find v(xre32.xdut.pre) at=319.9n
meas tran re32 find v(rdy32) at=319.9n
let reenable32_pre_fall_ns = (pf32 - 70e-9)*1e9
let reenable32_ready_rise_ns = (rr32 - 70e-9)*1e9
let released = released and (ph32 gt 0.9) and (pe32 lt 0.9) and (re32 gt 0.9) and (reenable32_pre_fall_ns gt 0) and (reenable32_pre_fall_ns lt 250) and (reenable32_ready_rise_ns lt 250)
echo "reenable32_ok_fall_ns = $&reenable32_ok_fall_ns"
echo "reenable32_pre_fall_ns = $&reenable32_pre_fall_ns"
echo "reenable32_ready_rise_ns = $&reenable32_ready_rise_ns"
echo "reenable_awake = $&awake"
echo "reenable_preset_released = $&released"
linearize
* the window [t_re+200, t_re+250] = [270, 320] ns, 50 ns (20 MHz, 2.4 and 2.42 GHz coherent), on
* linearize's grid
let dt = time[1] - time[0]
let k0 = floor(270e-9/dt + 0.5)
let k1 = k0 + floor(50e-9/dt + 0.5) - 1
let tk = time[k0,k1]
let w_if = 2*pi*20e6
let vr = v(ifpr)[k0,k1] - v(ifnr)[k0,k1]
let a_ref = 2*sqrt(mean(vr*cos(w_if*tk))^2 + mean(vr*sin(w_if*tk))^2)
let cm_ref = mean(v(ifpr)[k0,k1] + v(ifnr)[k0,k1]) / 2
let reenable_tone_error_db = 0
let reenable_cm_error_mv = 0
let vk = v(if12p)[k0,k1] - v(if12n)[k0,k1]
let reenable12_tone_error_db = abs(20*log10(2*sqrt(mean(vk*cos(w_if*tk))^2 + mean(vk*sin(w_if*tk))^2)/a_ref))
let reenable12_cm_error_mv = 1e3*abs(mean(v(if12p)[k0,k1] + v(if12n)[k0,k1])/2 - cm_ref)
let reenable_tone_error_db = max(reenable_tone_error_db, reenable12_tone_error_db)
let reenable_cm_error_mv = max(reenable_cm_error_mv, reenable12_cm_error_mv)
echo "reenable12_tone_error_db = $&reenable12_tone_error_db"
echo "reenable12_cm_error_mv = $&reenable12_cm_error_mv"
let vk = v(if22p)[k0,k1] - v(if22n)[k0,k1]
let reenable22_tone_error_db = abs(20*log10(2*sqrt(mean(vk*cos(w_if*tk))^2 + mean(vk*sin(w_if*tk))^2)/a_ref))
let reenable22_cm_error_mv = 1e3*abs(mean(v(if22p)[k0,k1] + v(if22n)[k0,k1])/2 - cm_ref)
let reenable_tone_error_db = max(reenable_tone_error_db, reenable22_tone_error_db)
let reenable_cm_error_mv = max(reenable_cm_error_mv, reenable22_cm_error_mv)
echo "reenable22_tone_error_db = $&reenable22_tone_error_db"
echo "reenable22_cm_error_mv = $&reenable22_cm_error_mv"
let vk = v(if32p)[k0,k1] - v(if32n)[k0,k1]
let reenable32_tone_error_db = abs(20*log10(2*sqrt(mean(vk*cos(w_if*tk))^2 + mean(vk*sin(w_if*tk))^2)/a_ref))
let reenable32_cm_error_mv = 1e3*abs(mean(v(if32p)[k0,k1] + v(if32n)[k0,k1])/2 - cm_ref)
let reenable_tone_error_db = max(reenable_tone_error_db, reenable32_tone_error_db)
let reenable_cm_error_mv = max(reenable_cm_error_mv, reenable32_cm_error_mv)
echo "reenable32_tone_error_db = $&reenable32_tone_error_db"
echo "reenable32_cm_error_mv = $&reenable32_cm_error_mv"
echo "reenable_tone_error_db = $&reenable_tone_error_db"
echo "reenable_cm_error_mv = $&reenable_cm_error_mv"
.endc
.end
