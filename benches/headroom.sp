headroom: V_DS - V_DSAT of M1/M2 and the quad, and Mdeg's triode margin, in pec-im2-mixer
* Design review R2, D3 and E3: the stack (RL drop, quad, M1, Mdeg) must leave at least 50 mV of
* V_DS - V_DSAT to M1 and to the quad at every corner. V_DS comes from labelled nets only (ifp, ifn,
* dp, dn, vdeg at im2_core's level; s1, s2 labelled inside gm_stage), so the bench reads the same way
* when the blocks are extracted (device probes are renumbered there). V_DSAT comes from bare kit
* devices of the same size placed in this bench with the probed terminal voltages, so they carry the
* same current; the bench prints how far the bare M1's current is from the current that the load
* resistors carry (m1_current_error_pct), which checks that the copy stands for the real device.
* Two frozen LO states, each a DC operating point (the LO through its own 25 ohm from DC sources):
*   peak:  lop = vb_lo + 0.447 V, lon = vb_lo - 0.447 V (the 3 dBm LO's peak, a side): one switch of
*          each pair carries all of M1's current and the common source dp rides highest, the quad's
*          worst case;
*   cross: lop = lon = vb_lo (the LO's zero crossing): each switch carries half, dp is lowest, M1's
*          worst case.
* Prints (volts): m1_margin_v (the smaller of M1 and M2, state cross), quad_margin_v (the conducting
* switches M3 and M5, state peak), mdeg_margin_v (V_DSAT - V_DS of Mdeg, state cross: > 0 in triode),
* the node voltages behind them (M1's gate vg_m1_v too: the Volterra model takes its operating point
* from this bench), and i_m1_ma (from the load: (vdd - V_ifp) / RL at the peak).

.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice
.include $ROOT/benches/rf_match.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 50
vpre pre_s 0 0
rpre pre_s pre 50

* RF quiet: 25 ohm halves through the bench's match
vrfp rfs_p 0 dc 0
vrfn rfs_n 0 dc 0
rrfp rfs_p rfa_p 25
rrfn rfs_n rfa_n 25
xmatch rfa_p rfa_n rfp rfn rf_match

* LO frozen: DC sources through the LO's 25 ohm (set from vb_lo in the control block)
vlop los_p 0 dc 1.4
vlon los_n 0 dc 1.4
rlop los_p lop 25
rlon los_n lon 25

cifp ifp 0 0.5p
cifn ifn 0 0.5p

xdut rfp rfn lop lon ifp ifn en pre bias_ok vdd 0 im2_core

* ---- bare copies at the probed terminal voltages (bench sources follow the nets) ----
* M1: gate, drain, source from rfp, dp, s1; the quad switch M3: gate lop, drain ifp, source dp;
* Mdeg: gate vdeg, drain s1, source 0. Sizes as the leaf cells (xschem/gm_stage.sch, quad.sch), each
* written as the layout extracts it: separate fingers (m = fingers), since the kit scales the corner shift
* of V_t by the instance's width, so one nf=40 device does not carry what 40 drawn fingers carry at ss/ff.
.param w_m1=200 nf_m1=40 w_q=84 nf_q=16 w_deg=96 nf_deg=24
eg1 g1 0 rfp 0 1
ed1 d1 0 xdut.dp 0 1
es1 s1b 0 xdut.xgm.s1 0 1
xm1b d1 g1 s1b 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w_m1/nf_m1} nf=1
+ ad='w_m1/nf_m1 * 0.29' as='w_m1/nf_m1 * 0.29'
+ pd='2 * (w_m1/nf_m1 + 0.29)' ps='2 * (w_m1/nf_m1 + 0.29)'
+ nrd='0.29 * nf_m1 / w_m1' nrs='0.29 * nf_m1 / w_m1' sa=0 sb=0 sd=0 mult={nf_m1} m={nf_m1}
egq gq 0 lop 0 1
edq dq 0 ifp 0 1
esq sq 0 xdut.dp 0 1
xmqb dq gq sq 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w_q/nf_q} nf=1
+ ad='w_q/nf_q * 0.29' as='w_q/nf_q * 0.29'
+ pd='2 * (w_q/nf_q + 0.29)' ps='2 * (w_q/nf_q + 0.29)'
+ nrd='0.29 * nf_q / w_q' nrs='0.29 * nf_q / w_q' sa=0 sb=0 sd=0 mult={nf_q} m={nf_q}
egd gd 0 xdut.vdeg 0 1
xmdb s1b gd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w_deg/nf_deg} nf=1
+ ad='w_deg/nf_deg * 0.29' as='w_deg/nf_deg * 0.29'
+ pd='2 * (w_deg/nf_deg + 0.29)' ps='2 * (w_deg/nf_deg + 0.29)'
+ nrd='0.29 * nf_deg / w_deg' nrs='0.29 * nf_deg / w_deg' sa=0 sb=0 sd=0 mult={nf_deg} m={nf_deg}
* RL as a bare kit resistor of if_load's size, 1 V across it: its value at this corner
vrl rl1 0 1
xrlb rl1 0 0 sky130_fd_pr__res_high_po W=2.85 L=0.87 mult=1 m=1

.control
set num_threads=1
* the LO at rest: vb_lo, read with the LO sources opened (their 25 ohm made 1 Tohm), as the coupling
* capacitors of operation leave it
alter rlop = 1e12
alter rlon = 1e12
op
let vbl = v(xdut.vb_lo)
set vbls = "$&vbl"
echo "vb_lo_v = $&vbl"
* state cross: both LO sides at vb_lo
alter rlop = 25
alter rlon = 25
alter vlop dc = $vbls
alter vlon dc = $vbls
op
let m1a = v(xdut.dp) - v(xdut.xgm.s1) - @m.xm1b.msky130_fd_pr__nfet_01v8[vdsat]
let m1n_vds = v(xdut.dn) - v(xdut.xgm.s2)
let degm = @m.xmdb.msky130_fd_pr__nfet_01v8[vdsat] - v(xdut.xgm.s1)
let dpx = v(xdut.dp)
let vgx = v(rfp)
let s1x = v(xdut.xgm.s1)
let vdx = v(xdut.vdeg)
set m1as = "$&m1a"
set m1nv = "$&m1n_vds"
set degms = "$&degm"
set vdsat1 = "$&@m.xm1b.msky130_fd_pr__nfet_01v8[vdsat]"
echo "dp_cross_v = $&dpx"
echo "vg_m1_v = $&vgx"
echo "s1_v = $&s1x"
echo "vdeg_v = $&vdx"
* state peak: lop high, lon low
let vhi = $vbls + 0.447
let vlw = $vbls - 0.447
alter vlop dc = $&vhi
alter vlon dc = $&vlw
op
let qm = v(ifp) - v(xdut.dp) - @m.xmqb.msky130_fd_pr__nfet_01v8[vdsat]
let qn_vds = v(ifn) - v(xdut.dn)
let irl = @vrl[i]
let rl = -1/irl
let i1 = (v(vdd) - v(ifp))/rl
let i1b = @m.xm1b.msky130_fd_pr__nfet_01v8[id]
let ierr = 100*(i1b/i1 - 1)
let im = 1e3*i1
let dpp = v(xdut.dp)
let ifpp = v(ifp)
* M2 and M5 stand at the same margins by symmetry; their V_DS are printed beside
let m1_margin = $m1as
let m1n_margin = $m1nv - $vdsat1
echo "m1_margin_v = $&m1_margin"
echo "m2_margin_v = $&m1n_margin"
echo "quad_margin_v = $&qm"
echo "m5_vds_v = $&qn_vds"
echo "mdeg_margin_v = $degms"
echo "dp_peak_v = $&dpp"
echo "ifp_peak_v = $&ifpp"
echo "i_m1_ma = $&im"
echo "m1_current_error_pct = $&ierr"
.endc
.end
