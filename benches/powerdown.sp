powerdown: supply current of pec-im2-mixer with enable low, the LO off and the RF input quiet, the clock stopped and running
* The IP (im2_mixer: the analog blocks and the sequencer's kit cells at transistor level) from the
* power-down operating point, in two transients: the clock stopped (held low) and the clock running at
* 42 MHz, the top of its window (a duty-cycled radio's reference clock keeps running while the mixer
* sleeps). Each current is the mean over six whole clock periods from 100 ns (kit-notes: a failed
* operating point silently becomes a transient one, so the figure never comes from .op alone);
* idd_ua is the worse of the two.
* Sources as in operation but quiet: RF and LO 50 ohm halves through the bench's RF match (benches/rf_match.spice), the RF
* termination, en held low through 50 ohm, clk through 50 ohm with 1 ns edges (0 V throughout in the
* first run, a 0-to-vdd pulse in the second), 0.5 pF of next stage a side, ready into one kit inverter
* on a supply of its own (the user's logic, not counted).
* Current by block (design review R1): the same blocks again, wired as in im2_core and im2_mixer, each
* block that has a vdd pin on a supply source of its own (the transconductor and the quad draw through
* if_load, so they are in if_load's figure). That copy repeats im2_core's wiring, so by_block_error_pct
* (the sum by block against the IP's figure) is held by a row: a copy that falls behind fails it.

.include $ROOT/benches/rf_match.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice
.include $ROOT/build/spice/wake_seq.spice
.include $ROOT/spice/im2_mixer.spice

vdd vdd 0 {vdd}
ven en_s 0 0
ren en_s en 50
* clk_on: 0 = clock stopped, 1 = running (set by the control section)
.param clk_on=0
.param t_per={1/42e6}
vclk clk_s 0 pulse(0 {clk_on*vdd} 5n 1n 1n {t_per/2-1n} {t_per})
rclk clk_s clk 50

rrfp rfp_a 0 25
rrfn rfn_a 0 25
xmatch rfp_a rfn_a rfp rfn rf_match
rlop lop_a 0 25
rlon lon_a 0 25
clop lop_a lop 2p
clon lon_a lon 2p
cifp ifp 0 0.5p
cifn ifn 0 0.5p

xdut rfp rfn lop lon ifp ifn en clk ready vdd 0 im2_mixer
vdd_user vdd_u 0 {vdd}
xrdy ready 0 0 vdd_u vdd_u ready_b sky130_fd_sc_hd__inv_1

* ---- the same circuit by block, for the current of each ----
vdd_load vdd_l 0 {vdd}
vdd_inj vdd_i 0 {vdd}
vdd_bias vdd_b 0 {vdd}
vdd_logic vdd_d 0 {vdd}
xmatch2 rfp_a rfn_a rfp2 rfn2 rf_match
clop2 lop_a lop2 2p
clon2 lon_a lon2 2p
cifp2 ifp2 0 0.5p
cifn2 ifn2 0 0.5p
xgm2   rfp2 rfn2 dp2 dn2 vdeg2 vb_rf2 0 gm_stage
xinj2  rfp2 rfn2 vdeg2 vb_a2 vb_32 vr22 vr22 pre_i2 pre_b2 vdd_i 0 im2_injector
xquad2 lop2 lon2 dp2 dn2 ifp2 ifn2 vb_lo2 0 quad
xload2 ifp2 ifn2 vdd_l if_load
xbias2 en vb_rf2 vb_lo2 vb_a2 vb_32 vb_deg2 vr22 bias_ok2 vb_deg2 vdd_b 0 bias_gen
xpinv12 pre2 0 0 vdd_d vdd_d pre_b2 sky130_fd_sc_hd__inv_1
xpinv22 pre_b2 0 0 vdd_d vdd_d pre_i2 sky130_fd_sc_hd__inv_1
xwl2   rfp2 rfn2 lop2 lon2 dp2 dn2 ifp2 ifn2 vdeg2 vb_rf2 vb_lo2 vb_a2 vb_32 vb_deg2 vr22 pre_i2 pre_b2 0 wire_loads
xseq2  clk en bias_ok2 pre2 ready2 vdd_d 0 wake_seq
xrdy2  ready2 0 0 vdd_u vdd_u ready_b2 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* run 0: the clock stopped; run 1: running at 42 MHz. Each run's figures are kept in variables (a run's
* vectors stay in its own plot); the window is six whole periods from 100 ns, the period read from vclk.
foreach on 0 1
  alterparam clk_on = $on
  reset
  let t_end = 100e-9 + 6*@vclk[pulse][6]
  let t_stop = t_end + 1e-9
  tran 0.5n $&t_stop
  meas tran i_all avg i(vdd) from=100n to=$&t_end
  meas tran i_load avg i(vdd_load) from=100n to=$&t_end
  meas tran i_inj avg i(vdd_inj) from=100n to=$&t_end
  meas tran i_bias avg i(vdd_bias) from=100n to=$&t_end
  meas tran i_logic avg i(vdd_logic) from=100n to=$&t_end
  meas tran v_pre min v(xdut.pre) from=100n to=$&t_end
  meas tran v_clk pp v(clk) from=100n to=$&t_end
  let idd = -1e6*i_all
  let sum = -1e6*(i_load + i_inj + i_bias + i_logic)
  let err = 100*abs(sum - idd)/idd
  let load = -1e6*i_load
  let inj = -1e6*i_inj
  let bias = -1e6*i_bias
  let logic = -1e6*i_logic
  set idd_$on = "$&idd"
  set sum_$on = "$&sum"
  set err_$on = "$&err"
  set load_$on = "$&load"
  set inj_$on = "$&inj"
  set bias_$on = "$&bias"
  set logic_$on = "$&logic"
  set pre_$on = "$&v_pre"
  set clk_$on = "$&v_clk"
end
let idd_stopped = $idd_0
let idd_running = $idd_1
let idd_ua = idd_stopped
if idd_running > idd_stopped
  let idd_ua = idd_running
end
let err_pct = $err_0
if $err_1 > $err_0
  let err_pct = $err_1
end
let pre_v = $pre_0
if $pre_1 < $pre_0
  let pre_v = $pre_1
end
let v0 = $sum_0
let v1 = $sum_1
let l0 = $logic_0
let l1 = $logic_1
let clk0 = $clk_0
let clk1 = $clk_1
echo "idd_ua = $&idd_ua"
echo "idd_clk_stopped_ua = $&idd_stopped"
echo "idd_clk_running_ua = $&idd_running"
echo "by_block_sum_clk_stopped_ua = $&v0"
echo "by_block_sum_clk_running_ua = $&v1"
echo "by_block_error_pct = $&err_pct"
echo "load_quad_gm_ua = $load_1"
echo "injector_ua = $inj_1"
echo "bias_gen_ua = $bias_1"
echo "logic_clk_stopped_ua = $&l0"
echo "logic_clk_running_ua = $&l1"
echo "pre_v = $&pre_v"
echo "clk_stopped_swing_v = $&clk0"
echo "clk_running_swing_v = $&clk1"
.endc
.end
