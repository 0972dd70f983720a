ifpole: -3 dB frequency of pec-im2-mixer's IF output, quad held in one switch state
* The LO ports are driven from DC through 50 ohm at vb_lo + 0.45 V and vb_lo - 0.45 V (the LO's
* peak, a side), vb_lo read from an operating point of each corner with those sources opened, so
* M3/M5 are on and M4/M6 off. A small
* differential AC current stands for the gm stage's signal current: it enters the quad's sources
* (dp, dn: the transconductor's drains stay connected and load them as in operation) and reaches
* ifp/ifn through the static quad. The -3 dB point of |V_IF / I| against its value at 2 MHz is the IF
* pole. (Driving the gates instead would mix in Cdeg's zero, near the same frequency.) The RF gates
* see the quiet 50 ohm source through the bench's RF match (benches/rf_match.spice) and the termination. Next stage: 0.5 pF a side.

.include $ROOT/benches/rf_match.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 50
vpre pre_s 0 0
rpre pre_s pre 50

vrfp rfs_p 0 dc 0
vrfn rfs_n 0 dc 0
rrfp rfs_p rfa_p 25
rrfn rfs_n rfa_n 25
xmatch rfa_p rfa_n rfp rfn rf_match

vlop los_p 0 dc 1.7
vlon los_n 0 dc 0.8
rlop los_p lop 50
rlon los_n lon 50

cifp ifp 0 0.5p
cifn ifn 0 0.5p

xdut rfp rfn lop lon ifp ifn en pre bias_ok vdd 0 im2_core
* signal current into the quad's sources, differential
iacp 0 xdut.dp dc 0 ac 0.5
iacn 0 xdut.dn dc 0 ac -0.5

.control
set num_threads=1
* the LO at rest: vb_lo read with the LO sources opened (their 50 ohm made 1 Tohm), as the LO's coupling
* capacitors leave it in operation (design note 17: with the sources attached they pull vb_lo)
alter rlop = 1e12
alter rlon = 1e12
op
let vbl = v(xdut.vb_lo)
alter rlop = 50
alter rlon = 50
let vhi = vbl + 0.45
let vlow = vbl - 0.45
alter vlop dc = $&vhi
alter vlon dc = $&vlow
echo "vb_lo_v = $&vbl"
ac dec 50 1e6 2e9
let h = abs(v(ifp) - v(ifn))
let h0 = h[15]
let hn = h / h0
meas ac pole when hn=0.70710678 fall=1
let pole_mhz = pole / 1e6
let z0 = h0
echo "pole_mhz = $&pole_mhz"
echo "if_transimpedance_ohm = $&z0"
.endc
.end
