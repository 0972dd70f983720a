injector: the IM2 path of pec-im2-mixer's im2_injector, from the generator's output current to the Mdeg gates
* An AC current into node x (the joined drains of M1a/M2a, where the IM2 current leaves the square-law
* pair) reaches vdeg through Rb1, the C1-R1 high-pass, M3a and the R2 || Rb2, C2 low-pass, all biased by
* bias_gen as in operation (pre = 0: preset released). The path is a band-pass: its upper -3 dB
* frequency, against the peak of |V(vdeg) / I(x)|, is injector_lowpass (lowpass_mhz). Also printed: the
* transimpedance and phase at 10 MHz (the tone spacing) and the lower -3 dB frequency.
* Preset switch (design review R7): with pre = 1, a small DC current forced into y gives the resistance
* from y to vb_3, R1 in parallel with the transmission gate; with pre = 0, R1 alone (plus vb_3's own
* source resistance, common to both). preset_ron_kohm is the gate's on-resistance from the two, and
* r1_over_ron must be at least 10.

.include $ROOT/benches/rf_match.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/im2_core.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 50
vpre pre_s 0 0
rpre pre_s pre 50

* RF ports quiet: the 50 ohm source through the bench's RF match (benches/rf_match.spice), the termination; LO quiet likewise
rrfp rfp_a 0 25
rrfn rfn_a 0 25
xmatch rfp_a rfn_a rfp rfn rf_match
rlop lop_a 0 25
rlon lon_a 0 25
clop lop_a lop 2p
clon lon_a lon 2p
cifp ifp 0 0.5p
cifn ifn 0 0.5p

xdut rfp rfn lop lon ifp ifn en pre bias_ok vdd 0 im2_core
iinj 0 xdut.xinj.x dc 0 ac 1
* DC test current into y for the preset resistance (1 uA, 0 until altered)
iy 0 xdut.xinj.y dc 0

.control
set num_threads=1
ac dec 100 1e5 1e9
let z = abs(v(xdut.vdeg))
let zmax = vecmax(z)
let zn = z / zmax
meas ac f_lo when zn=0.70710678 rise=1
meas ac f_hi when zn=0.70710678 fall=1
meas ac z10 find z at=10e6
meas ac ph10 find vp(xdut.vdeg) at=10e6
let lowpass_mhz = f_hi / 1e6
let highpass_mhz = f_lo / 1e6
let z10_kohm = z10 / 1e3
let ph10_deg = ph10 * 180 / pi
echo "lowpass_mhz = $&lowpass_mhz"
echo "highpass_mhz = $&highpass_mhz"
echo "z10_kohm = $&z10_kohm"
echo "phase10_deg = $&ph10_deg"
* preset resistance: y to vb_3 with the switch off (pre = 0) and on (pre = 1)
op
let v0 = v(xdut.xinj.y) - v(xdut.vb_3)
let vb3 = v(xdut.vb_3)
echo "vb_3_v = $&vb3"
alter iy dc = 1e-6
op
let r_off = (v(xdut.xinj.y) - v(xdut.vb_3) - op1.v0) / 1e-6
alter vpre dc = {vdd}
alter iy dc = 0
op
let v1 = v(xdut.xinj.y) - v(xdut.vb_3)
alter iy dc = 1e-6
op
let r_on_par = (v(xdut.xinj.y) - v(xdut.vb_3) - op3.v1) / 1e-6
let r_on = 1 / (1 / r_on_par - 1 / op2.r_off)
let ron_k = r_on / 1e3
let r1_k = op2.r_off / 1e3
let ratio = op2.r_off / r_on
echo "r1_kohm = $&r1_k"
echo "preset_ron_kohm = $&ron_k"
echo "r1_over_ron = $&ratio"
.endc
.end
