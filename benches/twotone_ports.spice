* twotone_ports: the two-tone benches' stimulus and loads (twotone, slope), one copy.
* Bench conventions (architecture): supply and en from the bench; RF tones 2.420 and 2.430 GHz, each
* antiphase 25 ohm half carrying both in series, through the bench's RF match (benches/rf_match.spice), with the 50 ohm termination
* across the gates; rfsign = -1 inverts the RF drive (design review R3); the LO at 3 dBm available,
* unterminated, through 2 pF; 0.5 pF of next stage a side. The deck sets pav_dbm and rfsign with
* alterparam and instantiates the mixer on rfp rfn lop lon ifp ifn en.
.include $ROOT/benches/rf_match.spice
.param pav_dbm=-15 rfsign=1
* open-circuit differential amplitude per tone for pav_dbm available from 50 ohm
.param vrf={rfsign*2*sqrt(2*50*1e-3*pow(10,pav_dbm/10))}
.param vlo=0.894

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 50

* RF: each antiphase 25 ohm half carries both tones in series
vrf1p rf1_p 0 dc 0 sin(0 {vrf/2} 2.42e9)
vrf2p rfs_p rf1_p dc 0 sin(0 {vrf/2} 2.43e9)
vrf1n rf1_n 0 dc 0 sin(0 {-vrf/2} 2.42e9)
vrf2n rfs_n rf1_n dc 0 sin(0 {-vrf/2} 2.43e9)
rrfp rfs_p rfa_p 25
rrfn rfs_n rfa_n 25
xmatch rfa_p rfa_n rfp rfn rf_match

vlop los_p 0 dc 0 sin(0 {vlo/2} 2.4e9)
vlon los_n 0 dc 0 sin(0 {-vlo/2} 2.4e9)
rlop los_p loa_p 25
rlon los_n loa_n 25
clop loa_p lop 2p
clon loa_n lon 2p

cifp ifp 0 0.5p
cifn ifn 0 0.5p

