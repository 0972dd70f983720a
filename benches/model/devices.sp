model_devices: M1 and Mdeg alone, and one Cdeg plate, for the Volterra model of pec-im2-mixer
* Design review R4: a DC sweep of gm_stage would include Mdeg (Cdeg is open at DC) and read gm1 2x low
* and g'm1 about 9x low, so M1 is swept alone: a bare kit device of M1's size (the extracted fingers:
* n_m1 separate devices of w_m1, as the layout extracts them; the kit scales the corner shift of V_t by
* the instance's width) with its drain held at the operating voltage and its gate and source swept
* around theirs, V_G x V_S, so that the body term is in. Mdeg alone, likewise, at its operating V_DS and
* gate voltage. One MIM plate of Cdeg's size at 2.4 GHz gives its capacitance at this corner.
* Parameters (NAME_params.spice, written by the model from the headroom bench's operating point and the netlist): vg0 vs0 vd0 vdeg0,
* w_m1 l_m1 n_m1, w_deg l_deg n_deg, w_cdeg l_cdeg.
* Writes m1.txt (dvg dvs id), deg.txt (dvd dvg id), cmim.txt (frequency, real and imaginary current
* of a 1 V AC source across one plate).

vgm g gx {vg0}
vdvg gx 0 0
vsm s sx {vs0}
vdvs sx 0 0
vdm d 0 {vd0}
xm1 d g s 0 sky130_fd_pr__nfet_01v8 L={l_m1} W={w_m1} nf=1
+ ad='w_m1 * 0.29' as='w_m1 * 0.29' pd='2 * (w_m1 + 0.29)' ps='2 * (w_m1 + 0.29)'
+ nrd='0.29 / w_m1' nrs='0.29 / w_m1' sa=0 sb=0 sd=0 mult={n_m1} m={n_m1}

vgd gd gdx {vdeg0}
vdgd gdx 0 0
vdd_deg dd ddx {vs0}
vddd ddx 0 0
xmdeg dd gd 0 0 sky130_fd_pr__nfet_01v8 L={l_deg} W={w_deg} nf=1
+ ad='w_deg * 0.29' as='w_deg * 0.29' pd='2 * (w_deg + 0.29)' ps='2 * (w_deg + 0.29)'
+ nrd='0.29 / w_deg' nrs='0.29 / w_deg' sa=0 sb=0 sd=0 mult={n_deg} m={n_deg}

vcm c 0 dc 0 ac 1
xcm c 0 sky130_fd_pr__cap_mim_m3_1 W={w_cdeg} L={l_cdeg} MF=1 m=1

.options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* M1: +-60 mV in 10 mV steps on gate and source (13 x 13 points)
dc vdvg -0.06 0.06 0.01 vdvs -0.06 0.06 0.01
let dvg = v(gx)
let dvs = v(sx)
let id = -i(vdm)
wrdata m1.txt dvg dvs id
* Mdeg: +-20 mV in 5 mV steps on drain and gate (9 x 9 points)
dc vddd -0.02 0.02 0.005 vdgd -0.02 0.02 0.005
let dvd = v(ddx)
let dvg = v(gdx)
let id = -i(vdd_deg)
wrdata deg.txt dvd dvg id
ac lin 1 2.4e9 2.4e9
let ir = real(i(vcm))
let ii = imag(i(vcm))
wrdata cmim.txt ir ii
.endc
.end
