bias_dc: bias_gen outputs, supply current on and in power-down, loaded like the core
* bias_gen is fed from its own supply source (vddb) so that its current is read alone; the loads
* (the core's devices as in the block plan: M1, Mdeg, quad, RL, M1a, M2a, Rb1, M3a, R2, Rb2) are fed
* from vddl. vr2 is an output of bias_gen that supplies R2 and M3a: its current is read by vamr2 and
* taken off bias_gen's figure. The bench's own parts (50 ohm sources, 2 pF couplings, ideal caps for
* C1, C2, Cc, Cdeg) stand for the outside world and for the other blocks' capacitors.

vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* en through 50 ohm with 200 ps edges: high from the start, low from 3 us
ven en_src 0 pwl(0 {vdd} 3u {vdd} 3.0002u 0)
ren en_src en 50

xdut en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok vddb 0 bias_gen
cok bias_ok 0 5f

* ---- gm_stage load: RG into each M1 gate, the bench's 2 pF to the 50 ohm source ----
xrgp vb_rf gp 0 sky130_fd_pr__res_high_po W=1.41 L=22 mult=1 m=1
xrgn vb_rf gn 0 sky130_fd_pr__res_high_po W=1.41 L=22 mult=1 m=1
cgp gp rfsp 2p
cgn gn rfsn 2p
rsp rfsp 0 25
rsn rfsn 0 25
xm1 dp gp sp 0 sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm2 dn gn sn 0 sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xmdeg1 sp vdeg 0 0 sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xmdeg2 sn vdeg 0 0 sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
cdeg1 sp 0 9p
cdeg2 sn 0 9p

* ---- quad load: RLO into each LO side, the bench's 2 pF; LO off ----
xrlop vb_lo lop 0 sky130_fd_pr__res_high_po W=1.41 L=22 mult=1 m=1
xrlon vb_lo lon 0 sky130_fd_pr__res_high_po W=1.41 L=22 mult=1 m=1
clop lop losp 2p
clon lon losn 2p
rlop losp 0 25
rlon losn 0 25
xm3 ifp lop dp 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm4 ifn lon dp 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm5 ifp lon dn 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm6 ifn lop dn 0 sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
* RL about 450 ohm each (res_high_po 5.73 um wide)
xrlp vddl ifp 0 sky130_fd_pr__res_high_po W=5.73 L=7 mult=1 m=1
xrln vddl ifn 0 sky130_fd_pr__res_high_po W=5.73 L=7 mult=1 m=1

* ---- im2_injector loads ----
* vb_a through Ra (about 10 k) into the M1a and M2a gates; Cc 0.5 pF to the quiet RF side
xrap vb_a gap 0 sky130_fd_pr__res_high_po W=0.69 L=21 mult=1 m=1
xran vb_a gan 0 sky130_fd_pr__res_high_po W=0.69 L=21 mult=1 m=1
ccp gap rfsp 0.5p
ccn gan rfsn 0.5p
xm1a x gap 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xm2a x gan 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
* Rb1 about 5 k from vdd to x (two 10 k in parallel would also do: one device here)
vamx vddl xtop 0
xrb1 xtop x 0 sky130_fd_pr__res_high_po W=0.69 L=10 mult=1 m=1
* vb_3 through R1 (about 20 k) to y, the M3a gate; C1 2 pF from x to y
xr1 vb_3 y 0 sky130_fd_pr__res_high_po W=0.69 L=42 mult=1 m=1
c1 x y 2p
xm3a vdeg y 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
* vr2 into R2 (about 5 k) to vdeg; Rb2 (about 20 k) from vb_deg; C2 1.3 pF
vamr2 vr2 r2top 0
xr2 r2top vdeg 0 sky130_fd_pr__res_high_po W=0.69 L=10 mult=1 m=1
xrb2 vb_deg vdeg 0 sky130_fd_pr__res_high_po W=0.69 L=42 mult=1 m=1
c2 vdeg 0 1.3p

.tran 5n 5u

.control
set num_threads=1
save v(vb_rf) v(vb_lo) v(vb_a) v(vb_3) v(vb_deg) v(vr2) v(bias_ok) v(vdeg) v(dp) v(sp) v(ifp) i(vddb) i(vddl) i(vamr2) i(vamx)
run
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
