bias_dc: bias_gen outputs, supply current on and in power-down, loaded like the core
* Its loads are copies of the other blocks written into this deck (a design aid, not a sign-off bench):
* they can fall behind the leaf cells; startup, the locked start-up bench, runs the IP itself instead.
* Part sizes of the loads are those of the block plan (the core's schematics of the same date).
* bias_gen is fed from its own supply source (vddb) so that its current is read alone; the loads
* (the core's devices as in the block plan: M1, Mdeg, quad, RL, M1a, M2a, Rb1, M3a, R2, Rb2) are fed
* from vddl. vr2 is an output of bias_gen that supplies R2 and M3a: its current is read by vamr2 and
* taken off bias_gen's figure. The blocks' resistors and capacitors are the kit's devices at the
* blocks' sizes; only the bench's own parts (25 ohm halves of the 50 ohm sources, the 2 pF couplings,
* 0.5 pF of next stage on the IF) are ideal: they stand for the outside world.
* Prints each output's voltage with en high (mean over 2.0-2.9 us), bias_gen's current (ibias_ua) and
* the whole supply current (idd_on_ua), the power-down current from 1.5 us after en falls (idd_off_na,
* and the loads' own idd_off_load_na), the time constants of the outputs at the core's devices
* (tau_*_ns, from small-signal runs), and what the loads then do (M1 current, V_DS of M1 and the quad,
* the DC across Rb2, which the vb_deg replica should make zero).

vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* en through 50 ohm with 200 ps edges: high from the start, low from 3 us
ven en_src 0 pwl(0 {vdd} 3u {vdd} 3.0002u 0)
ren en_src en 50

xdut en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok vb_deg vddb 0 bias_gen
cok bias_ok 0 5f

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
xrl1 ifp vddl vddl sky130_fd_pr__res_high_po W=2.85 L=2.7 mult=1 m=1
xrl2 ifn vddl vddl sky130_fd_pr__res_high_po W=2.85 L=2.7 mult=1 m=1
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
vamx vddl xtop 0
xrb1 x xtop 0 sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
* vb_3 through R1 to y, the M3a gate; C1 from x to y
xc1 y x sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
xr1 vb_3 y 0 sky130_fd_pr__res_high_po W=0.69 L=41.5 mult=1 m=1
* (the preset across R1 is open here: it carries no DC)
* M3a as four 1 um fingers, the finger width of bias_gen's 1:4 replica (with one 4 um finger the
* replica is 30% off and Rb2 carries DC: 94 mV across it at tt)
xm3a vdeg y 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
* vr2 into R2 to vdeg (vamr2 reads its current); Rb2 from vb_deg; C2
vamr2 vr2 r2top 0
xr2 vdeg r2top 0 sky130_fd_pr__res_high_po W=1.41 L=20 mult=1 m=1
xrb2 vb_deg vdeg 0 sky130_fd_pr__res_high_po W=0.69 L=40 mult=1 m=1
xc2 vdeg 0 sky130_fd_pr__cap_mim_m3_1 W=34 L=34 MF=1 m=1

* small-signal test currents into each output, for the time constants (AC only)
iacrf 0 vb_rf dc 0 ac 0
iaclo 0 vb_lo dc 0 ac 0
iaca 0 vb_a dc 0 ac 0
iac3 0 vb_3 dc 0 ac 0
iacdeg 0 vb_deg dc 0 ac 0

.control
set num_threads=1
save v(vb_rf) v(vb_lo) v(vb_a) v(vb_3) v(vb_deg) v(vr2) v(bias_ok) v(vdeg) v(dp) v(sp) v(ifp) v(gp) v(lop) v(gap) i(vddb) i(vddl) i(vamr2) i(vamx)
* ---- time constants: a small current into each output in turn; the -3 dB frequency of the node
* that the core's device sees (M1 gate gp, quad gate lop, M1a gate gap, vb_3 itself (y is preset),
* vdeg through Rb2); tau = 1 / (2 pi f3db). en is high at t = 0, so the operating point is on.
alter @iacrf[acmag] = 1
ac dec 40 10k 10G
meas ac z0 find vdb(gp) at=10k
let thr = z0 - 3
meas ac f3 when vdb(gp)=thr fall=1
let tau_rf_ns = 1e9 / (2 * 3.14159265 * f3)
echo "tau_rf_ns = $&tau_rf_ns"
alter @iacrf[acmag] = 0
alter @iaclo[acmag] = 1
ac dec 40 10k 10G
meas ac z0 find vdb(lop) at=10k
let thr = z0 - 3
meas ac f3 when vdb(lop)=thr fall=1
let tau_lo_ns = 1e9 / (2 * 3.14159265 * f3)
echo "tau_lo_ns = $&tau_lo_ns"
alter @iaclo[acmag] = 0
alter @iaca[acmag] = 1
ac dec 40 10k 10G
meas ac z0 find vdb(gap) at=10k
let thr = z0 - 3
meas ac f3 when vdb(gap)=thr fall=1
let tau_a_ns = 1e9 / (2 * 3.14159265 * f3)
echo "tau_a_ns = $&tau_a_ns"
alter @iaca[acmag] = 0
alter @iac3[acmag] = 1
ac dec 40 10k 10G
meas ac z0 find vdb(vb_3) at=10k
let thr = z0 - 3
meas ac f3 when vdb(vb_3)=thr fall=1
let tau_3_ns = 1e9 / (2 * 3.14159265 * f3)
echo "tau_3_ns = $&tau_3_ns"
alter @iac3[acmag] = 0
alter @iacdeg[acmag] = 1
ac dec 40 10k 10G
meas ac z0 find vdb(vdeg) at=10k
let thr = z0 - 3
meas ac f3 when vdb(vdeg)=thr fall=1
let tau_deg_ns = 1e9 / (2 * 3.14159265 * f3)
echo "tau_deg_ns = $&tau_deg_ns"
alter @iacdeg[acmag] = 0
* ---- on, then power-down, from one transient ----
tran 5n 5u
* enabled: averages over 2.0-2.9 us; power-down: 4.5-5.0 us (en falls at 3 us)
meas tran m_rf avg v(vb_rf) from=2u to=2.9u
meas tran m_lo avg v(vb_lo) from=2u to=2.9u
meas tran m_a avg v(vb_a) from=2u to=2.9u
meas tran m_3 avg v(vb_3) from=2u to=2.9u
meas tran m_deg avg v(vb_deg) from=2u to=2.9u
meas tran m_vr2 avg v(vr2) from=2u to=2.9u
meas tran m_ok avg v(bias_ok) from=2u to=2.9u
meas tran m_vdeg avg v(vdeg) from=2u to=2.9u
meas tran m_dp avg v(dp) from=2u to=2.9u
meas tran m_sp avg v(sp) from=2u to=2.9u
meas tran m_ifp avg v(ifp) from=2u to=2.9u
meas tran m_iddb avg i(vddb) from=2u to=2.9u
meas tran m_ir2 avg i(vamr2) from=2u to=2.9u
meas tran m_iddl avg i(vddl) from=2u to=2.9u
meas tran m_ix avg i(vamx) from=2u to=2.9u
meas tran m_iddb_off avg i(vddb) from=4.5u to=5u
meas tran m_iddl_off avg i(vddl) from=4.5u to=5u
meas tran m_ok_off max v(bias_ok) from=4.5u to=5u
let vout = v(vb_rf)
let vout = vout + (v(vb_lo) - vout) * (v(vb_lo) gt vout)
let vout = vout + (v(vb_a) - vout) * (v(vb_a) gt vout)
let vout = vout + (v(vb_3) - vout) * (v(vb_3) gt vout)
let vout = vout + (v(vb_deg) - vout) * (v(vb_deg) gt vout)
let vout = vout + (v(vr2) - vout) * (v(vr2) gt vout)
meas tran m_vmax_off max vout from=4.5u to=5u
let idd_on_ua = -m_iddb * 1e6
let i3a_ua = m_ir2 * 1e6
let ibias_ua = idd_on_ua - i3a_ua
let i1_ma = (-m_iddl - m_ix) * 0.5e3
let i1a_ua = m_ix * 0.5e6
let idd_off_na = -m_iddb_off * 1e9
let idd_off_load_na = -m_iddl_off * 1e9
let rb2_dc_mv = (m_deg - m_vdeg) * 1e3
let vds_m1 = m_dp - m_sp
let vds_quad = m_ifp - m_dp
echo "vb_rf = $&m_rf"
echo "vb_lo = $&m_lo"
echo "vb_a = $&m_a"
echo "vb_3 = $&m_3"
echo "vb_deg = $&m_deg"
echo "vr2 = $&m_vr2"
echo "bias_ok_on = $&m_ok"
echo "idd_on_ua = $&idd_on_ua"
echo "i3a_ua = $&i3a_ua"
echo "ibias_ua = $&ibias_ua"
echo "idd_off_na = $&idd_off_na"
echo "idd_off_load_na = $&idd_off_load_na"
echo "vmax_off = $&m_vmax_off"
echo "bias_ok_off = $&m_ok_off"
echo "i1_ma = $&i1_ma"
echo "i1a_ua = $&i1a_ua"
echo "rb2_dc_mv = $&rb2_dc_mv"
echo "vs_m1 = $&m_sp"
echo "vds_m1 = $&vds_m1"
echo "vds_quad = $&vds_quad"
.endc
.end
