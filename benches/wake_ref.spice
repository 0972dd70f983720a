* wake_ref: what the system bench's two decks (benches/system.sp, the wake from a settled power-down, and
* benches/reenable.sp, the re-enable after a short power-down) share: the RF tone and the LO, and the
* settled reference they are judged against.
* RF: one tone at 2.420 GHz, -30 dBm available; LO: 2.400 GHz, 3 dBm available (0.894 V peak-to-peak
* differential open-circuit); both from t = 0, each copy through its own 25 ohm a side (50 ohm sources).
* Settled reference (xref, a copy of im2_core): enabled and with pre low from its operating point, with
* the same LO and RF through its own fixture (the bench's RF match, 2 pF LO coupling, 0.5 pF IF loads);
* it gives the final IF common mode and the settled 20 MHz amplitude.
* ip_fixture: one copy of the IP (im2_mixer, as xdut) in the same fixture as the reference, with en and clk
* through 50 ohm from their sources; the ready pin's load is the deck's own.
.param pin_dbm=-30
.param vrf={2*sqrt(2*50*1e-3*pow(10,pin_dbm/10))}
.param vlo=0.894

.subckt ip_fixture en_s clk_s rfs_p rfs_n los_p los_n ifp ifn rfp rfn clk ready vdd
ren en_s en 50
rclk clk_s clk 50
rrfp rfs_p rfa_p 25
rrfn rfs_n rfa_n 25
xmatch rfa_p rfa_n rfp rfn rf_match
rlop los_p loa_p 25
rlon los_n loa_n 25
clop loa_p lop 2p
clon loa_n lon 2p
cifp ifp 0 0.5p
cifn ifn 0 0.5p
xdut rfp rfn lop lon ifp ifn en clk ready vdd 0 im2_mixer
.ends ip_fixture

vrfp rfs_p 0 dc 0 sin(0 {vrf/2} 2.42e9)
vrfn rfs_n 0 dc 0 sin(0 {-vrf/2} 2.42e9)
vlop los_p 0 dc 0 sin(0 {vlo/2} 2.4e9)
vlon los_n 0 dc 0 sin(0 {-vlo/2} 2.4e9)

vddr vddr 0 {vdd}
venr enr_s 0 {vdd}
renr enr_s enr 50
* pre held low straight from its source: through 50 ohm into the kit inverter's few fF the node is stiff,
* and trapezoidal integration stopped on it ("timestep too small") in the re-enable deck
vprer prer 0 0
rrfpr rfs_p rfa_pr 25
rrfnr rfs_n rfa_nr 25
xmatchr rfa_pr rfa_nr rfpr rfnr rf_match
rlopr los_p loa_pr 25
rlonr los_n loa_nr 25
clopr loa_pr lopr 2p
clonr loa_nr lonr 2p
cifpr ifpr 0 0.5p
cifnr ifnr 0 0.5p
xref rfpr rfnr lopr lonr ifpr ifnr enr prer bias_okr vddr 0 im2_core
