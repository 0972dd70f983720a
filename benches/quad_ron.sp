quad_ron: on-resistance of one conducting switch of the Gilbert quad at the LO's peak
* The block alone (quad), with the IP's own bias: bias_gen's schematic netlist (built by `make
* netlists`) makes vb_lo at each corner, enabled through 50 ohm, and feeds the quad's vb_lo pin.
* The LO ports are driven from DC through 50 ohm: lop at the LO's peak, vb_lo + 0.447 V (3 dBm
* available from 50 ohm, 0.447 V peak a side), lon at its trough, vb_lo - 0.447 V; so M3 and M5 are
* on and M4 and M6 off, and the two RLO currents cancel at vb_lo. The source values are corrected once
* for the drop that RLO's current makes across the 50 ohm, so that the gate pin sits at vb_lo + 0.447 V.
* Fixture (an ohmmeter, standing for the gm stage's drains and the IF load): dp, dn and ifn are held by
* bench sources at the quad's common-source level, which is bias_gen's replica of it (node cs_lo: a
* quad-like device over a replica of the quad's common source, at the LO-off current density); ifp is
* stepped by +-5 mV about that level, and M3's drain-source current is read at dp (M4's V_DS stays zero;
* M6, off, conducts from ifp to dn, which the dp reading leaves out).
* Prints: ron_ohm = 10 mV / (change of M3's current), with the levels it was taken at: vb_lo_v, the
* gate's overdrive above vb_lo (lo_peak_v, 0.447 by construction) and the source level (vcs_v).

.include $ROOT/build/xschem/bias_gen.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 50
xbias en vb_rf vb_lo vb_a vb_3 vb_deg vr2 bias_ok vb_deg vdd 0 bias_gen
* bias_gen's wire loads as spice/wire_loads.spice estimates them
cwrf vb_rf 0 20f
cwlo vb_lo 0 20f
cwa vb_a 0 20f
cw3 vb_3 0 20f
cwdeg vb_deg 0 20f
cwvr2 vr2 0 20f
cok bias_ok 0 5f

* LO: DC through 50 ohm (set from the operating point below)
vlop los_p 0 dc 1.8
vlon los_n 0 dc 1.0
rlop los_p lop 50
rlon los_n lon 50

* fixture: the common-source level, and the stepped drain of M3 (ifp)
vcs cs 0 dc 0.5
vadp cs dp dc 0
vadn cs dn dc 0
vifn cs ifn dc 0
vifp ifp 0 dc 0.5

xdut lop lon dp dn ifp ifn vb_lo 0 quad

.control
set num_threads=1
* each op makes a new plot: values kept from one to the next are shell variables (set)
* 1: bias alone: the LO sources opened (their 50 ohm made 1 Tohm), read vb_lo and the replica common source
alter rlop = 1e12
alter rlon = 1e12
op
let vhi = v(vb_lo) + 0.447
let vlow = v(vb_lo) - 0.447
let vbl0 = v(vb_lo)
let vcsl = v(xbias.cs_lo)
set vhi = $&vhi
set vlow = $&vlow
set vbl0 = $&vbl0
set vcs = $&vcsl
alter rlop = 50
alter rlon = 50
alter vlop dc = $vhi
alter vlon dc = $vlow
alter vcs dc = $vcs
alter vifp dc = $vcs
* 2: correct the LO sources for the drop across their 50 ohm (twice)
op
let vhi = $vhi + (v(vb_lo) + 0.447 - v(lop))
let vlow = $vlow + (v(vb_lo) - 0.447 - v(lon))
set vhi = $&vhi
set vlow = $&vlow
alter vlop dc = $vhi
alter vlon dc = $vlow
op
let vhi = $vhi + (v(vb_lo) + 0.447 - v(lop))
let vlow = $vlow + (v(vb_lo) - 0.447 - v(lon))
set vhi = $&vhi
set vlow = $&vlow
alter vlop dc = $vhi
alter vlon dc = $vlow
* 3: M3's drain stepped by -5 mV and +5 mV about the source level
let vd = $vcs - 0.005
set vd = $&vd
alter vifp dc = $vd
op
let ia = vadp#branch
let pk = v(lop) - v(vb_lo)
let vbl = v(vb_lo)
set ia = $&ia
set pka = $&pk
set vbl = $&vbl
let vd = $vcs + 0.005
set vd = $&vd
alter vifp dc = $vd
op
let ib = vadp#branch
let ron_ohm = 0.01 / abs(ib - $ia)
let lo_peak_v = (v(lop) - v(vb_lo) + $pka) / 2
let vb_lo_shift_mv = ($vbl - $vbl0) * 1000
echo "ron_ohm = $&ron_ohm"
echo "vb_lo_v = $vbl0"
echo "vb_lo_shift_mv = $&vb_lo_shift_mv"
echo "lo_peak_v = $&lo_peak_v"
echo "vcs_v = $vcs"
.endc
.end
