powerdown: supply current of pec-im2-mixer with enable low, the LO off, the RF input quiet and the clock stopped
* The IP (im2_mixer: the analog blocks and the sequencer's kit cells at transistor level) from the
* power-down operating point; the current is the mean over 100-200 ns of a transient (kit-notes: a
* failed operating point silently becomes a transient one, so the figure never comes from .op alone).
* Sources as in operation but quiet: RF and LO 50 ohm halves through the bench's RF match (benches/rf_match.spice), the RF
* termination, clk and en held low through 50 ohm, 0.5 pF of next stage a side.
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
vclk clk_s 0 0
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

.control
set num_threads=1
tran 0.5n 200n
meas tran i_all avg i(vdd) from=100n to=200n
meas tran i_load avg i(vdd_load) from=100n to=200n
meas tran i_inj avg i(vdd_inj) from=100n to=200n
meas tran i_bias avg i(vdd_bias) from=100n to=200n
meas tran i_logic avg i(vdd_logic) from=100n to=200n
meas tran v_pre max v(xdut.pre) from=100n to=200n
let idd_ua = -1e6*i_all
let load_ua = -1e6*i_load
let inj_ua = -1e6*i_inj
let bias_ua = -1e6*i_bias
let logic_ua = -1e6*i_logic
let sum_ua = load_ua + inj_ua + bias_ua + logic_ua
echo "idd_ua = $&idd_ua"
echo "by_block_sum_ua = $&sum_ua"
let err_pct = 100*abs(sum_ua - idd_ua)/idd_ua
echo "by_block_error_pct = $&err_pct"
echo "load_quad_gm_ua = $&load_ua"
echo "injector_ua = $&inj_ua"
echo "bias_gen_ua = $&bias_ua"
echo "logic_ua = $&logic_ua"
echo "pre_v = $&v_pre"
.endc
.end
