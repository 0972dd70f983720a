model_devices: M1 and Mdeg alone, and one Cdeg plate, for the Volterra model of pec-im2-mixer
* Design review R4: a DC sweep of gm_stage would include Mdeg (Cdeg is open at DC) and read gm1 2x low
* and g'm1 about 9x low, so M1 is swept alone: a bare kit device of M1's size (the extracted fingers:
* n_m1 separate devices of w_m1, as the layout extracts them; the kit scales the corner shift of V_t by
* the instance's width) with its gate, source and drain swept around their operating voltages,
* V_G x V_S x V_D, so that the body term and the drain's terms are in (design review H1: the drain dp
* swings with the LO at 2 f_LO between its values at the LO's crossing and peak, vd0 -+ dvd_half, and
* carries RF through the quad's input admittance). Mdeg alone, likewise, at its operating V_DS and gate
* voltage. One MIM plate of Cdeg's size at 2.4 GHz gives its capacitance at this corner, and the bare
* M1's drain its admittance at 2.4 GHz (its junction and overlap capacitance, gate and source held).
* Parameters (NAME_params.spice, written by the model from the headroom bench's operating point and the netlist): vg0 vs0 vd0 vdeg0,
* dvd_half, w_m1 l_m1 n_m1, w_deg l_deg n_deg, w_cdeg l_cdeg.
* Writes m1_0.txt .. m1_8.txt (dvg dvs dvd id, one file a drain step of dvd_half / 4), deg.txt (dvd dvg
* id), cmim.txt (frequency, real and imaginary current of a 1 V AC source across one plate and of the
* same source on M1's drain).

vgm g gx {vg0}
vdvg gx 0 0
vsm s sx {vs0}
vdvs sx 0 0
vdm d dx dc {vd0} ac 0
* the drain's step: dvd_half / 4 times the integer k of vk (stepped by the control block)
vk k 0 0
edvd dx 0 k 0 {dvd_half / 4}
rk k 0 1meg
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
* M1: +-60 mV in 15 mV steps on gate and source (9 x 9 points) at 9 drain steps over -+dvd_half
let n = 0
foreach kd -4 -3 -2 -1 0 1 2 3 4
  alter vk dc = $kd
  dc vdvg -0.06 0.06 0.015 vdvs -0.06 0.06 0.015
  let dvg = v(gx)
  let dvs = v(sx)
  let dvd = v(dx)
  let id = -i(vdm)
  wrdata m1_{$&n}.txt dvg dvs dvd id
  let n = n + 1
end
* Mdeg: +-20 mV in 5 mV steps on drain and gate (9 x 9 points)
dc vddd -0.02 0.02 0.005 vdgd -0.02 0.02 0.005
let dvd = v(ddx)
let dvg = v(gdx)
let id = -i(vdd_deg)
wrdata deg.txt dvd dvg id
alter vk dc = 0
alter vdm ac = 1
ac lin 1 2.4e9 2.4e9
let ir = real(i(vcm))
let ii = imag(i(vcm))
let idr = real(i(vdm))
let idi = imag(i(vdm))
wrdata cmim.txt ir ii idr idi
.endc
.end
