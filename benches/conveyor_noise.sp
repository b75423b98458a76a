conveyor input-referred current noise, Randles cell at zero input
.include benches/reference.inc

vdda vdda 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 100

.include benches/randles.inc

xdut vdda 0 we we vref isum vbn vbp vcn vcp conveyor

* Summing node held at 1.2 V as in conveyor_dc. The CCVS reads the current
* into it as a voltage (1 V/A) for .noise, without loading the node.
vhold isum 0 1.2
hsum isum_out 0 vhold 1

* lone rsil of the open-sensor load, to check that its model makes thermal noise
ircheck 0 rcheck dc 0
xrcheck rcheck 0 0 rsil w=0.5u l=1140u
btemp temperature_k 0 v = temper + 273.15

* The operating point of the class-AB loop is found only from near its solution;
* without these hints ngspice falls back to a transient start at ss_cold.
.nodeset v(xdut.gn)=2.1 v(xdut.gp)=0.5 v(xdut.shift)=1.25

.param iin = 0
.control
* a failed operating point turns silently into a transient start; refuse it
op
let we_error = abs(v(we) - v(vref))
if we_error > 0.02
  echo "conveyor_noise: WE is not held at VREF at the operating point"
  quit 1
end
let temperature_op = v(temperature_k)
set temperature_k = $&temperature_op

* ngspice's .noise is a small-signal estimate. The 4096-clock count is a sinc
* with a noise bandwidth of 122 Hz, taken here as a brick wall. The 1/f part is
* cut three decades lower, at 0.122 Hz (a conversion repeated for about 8 s),
* so the log grid ends on 122 Hz exactly.
alter iin ac = 1
noise v(isum_out) iin dec 20 0.1220703125 122.0703125 1

* Integrated input-referred contributions, summed in power. The sensor's share
* is the Randles cell's resistors with the bench's VREF and IREF sources.
let total_sq = inoise_total^2
let sensor_sq = inoise_total_rs^2 + inoise_total_rct^2 + inoise_total_rsensor^2 + inoise_total_rref^2 + inoise_total_riref^2

let pair_sq = 0
foreach device xin_ref.nsg13_hv_nmos xin_we.nsg13_hv_nmos
  let part = "inoise_total_n.xdut.$device "
  let pair_sq = pair_sq + part^2
end

let amplifier_sq = inoise_total_r.xdut.xcgate.r1^2
foreach device xtaila.nsg13_hv_nmos xtailb.nsg13_hv_nmos xcasc_ref.nsg13_hv_nmos xcasc_we.nsg13_hv_nmos xcasc_da.nsg13_hv_nmos xcasc_db.nsg13_hv_nmos xcasc_ia.nsg13_hv_pmos xcasc_ib.nsg13_hv_pmos
  let part = "inoise_total_n.xdut.$device "
  let amplifier_sq = amplifier_sq + part^2
end
foreach device xload_ref.nsg13_hv_pmos xload_we.nsg13_hv_pmos xlcasc_ref.nsg13_hv_pmos xlcasc_we.nsg13_hv_pmos xlcasc_d.nsg13_hv_pmos xlcasc_ia.nsg13_hv_nmos xlcasc_ib.nsg13_hv_nmos
  let part = "inoise_total_n.xdut.$device "
  let amplifier_sq = amplifier_sq + part^2
end

let follower_sq = 0
foreach device xls_srca.nsg13_hv_pmos xls_srcb.nsg13_hv_pmos xls_n.nsg13_hv_nmos xls_p.nsg13_hv_pmos xls_snka.nsg13_hv_nmos xls_snkb.nsg13_hv_nmos xfb_n.nsg13_hv_nmos xfb_p.nsg13_hv_pmos
  let part = "inoise_total_n.xdut.$device "
  let follower_sq = follower_sq + part^2
end

let mirror_sq = 0
foreach device xpm_in1a.nsg13_hv_pmos xpm_in1b.nsg13_hv_pmos xpm_in2a.nsg13_hv_pmos xpm_in2b.nsg13_hv_pmos xpm_in3a.nsg13_hv_pmos xpm_in3b.nsg13_hv_pmos xpm_in4a.nsg13_hv_pmos xpm_in4b.nsg13_hv_pmos xpm_inc.nsg13_hv_pmos
  let part = "inoise_total_n.xdut.$device "
  let mirror_sq = mirror_sq + part^2
end
foreach device xpm_out1a.nsg13_hv_pmos xpm_out1b.nsg13_hv_pmos xpm_out2a.nsg13_hv_pmos xpm_out2b.nsg13_hv_pmos xpm_out3a.nsg13_hv_pmos xpm_out3b.nsg13_hv_pmos xpm_out4a.nsg13_hv_pmos xpm_out4b.nsg13_hv_pmos xpm_outc.nsg13_hv_pmos
  let part = "inoise_total_n.xdut.$device "
  let mirror_sq = mirror_sq + part^2
end
foreach device xnm_in1a.nsg13_hv_nmos xnm_in1b.nsg13_hv_nmos xnm_in2a.nsg13_hv_nmos xnm_in2b.nsg13_hv_nmos xnm_in3a.nsg13_hv_nmos xnm_in3b.nsg13_hv_nmos xnm_in4a.nsg13_hv_nmos xnm_in4b.nsg13_hv_nmos xnm_inc.nsg13_hv_nmos
  let part = "inoise_total_n.xdut.$device "
  let mirror_sq = mirror_sq + part^2
end
foreach device xnm_out1a.nsg13_hv_nmos xnm_out1b.nsg13_hv_nmos xnm_out2a.nsg13_hv_nmos xnm_out2b.nsg13_hv_nmos xnm_out3a.nsg13_hv_nmos xnm_out3b.nsg13_hv_nmos xnm_out4a.nsg13_hv_nmos xnm_out4b.nsg13_hv_nmos xnm_outc.nsg13_hv_nmos
  let part = "inoise_total_n.xdut.$device "
  let mirror_sq = mirror_sq + part^2
end

let rsil_rms = "inoise_total_n.xdut.xopen_r.nr1 "
let open_load_sq = rsil_rms^2 + inoise_total_r.xdut.xopen_c.r1^2

* The bias block and the DAC's IREF diode are extracted and renumbered, so
* their share is what is left of the on-chip noise after the conveyor's own.
let chip_sq = total_sq - sensor_sq
let conveyor_sq = pair_sq + amplifier_sq + follower_sq + mirror_sq + open_load_sq
let noise_rms_pa = 1e12 * sqrt(chip_sq)
let noise_total_rms_pa = 1e12 * sqrt(total_sq)
let sensor_rms_pa = 1e12 * sqrt(sensor_sq)
let conveyor_rms_pa = 1e12 * sqrt(conveyor_sq)
let bias_rms_pa = 1e12 * sqrt(chip_sq - conveyor_sq)
let pair_rms_pa = 1e12 * sqrt(pair_sq)
let amplifier_rms_pa = 1e12 * sqrt(amplifier_sq)
let follower_rms_pa = 1e12 * sqrt(follower_sq)
let mirror_rms_pa = 1e12 * sqrt(mirror_sq)
let rsil_rms_fa = 1e15 * rsil_rms
print noise_rms_pa noise_total_rms_pa sensor_rms_pa conveyor_rms_pa bias_rms_pa pair_rms_pa amplifier_rms_pa follower_rms_pa mirror_rms_pa rsil_rms_fa

* density at 100 Hz, without the Randles cell's and bench's resistors
noise v(isum_out) iin lin 1 100 100 1
let copy_gain = onoise_spectrum / inoise_spectrum
let sensor_density_sq = (onoise_rs^2 + onoise_rct^2 + onoise_rsensor^2 + onoise_rref^2 + onoise_riref^2) / copy_gain^2
let noise_density_fa = 1e15 * sqrt(inoise_spectrum^2 - sensor_density_sq)
let noise_total_density_fa = 1e15 * inoise_spectrum
let pair_flicker_fa = 1e15 * onoise_n.xdut.xin_we.nsg13_hv_nmos_flicker / copy_gain
let pair_thermal_fa = 1e15 * onoise_n.xdut.xin_we.nsg13_hv_nmos_idid / copy_gain
let rsil_density = "onoise_n.xdut.xopen_r.nr1"
let rsil_density_fa = 1e15 * rsil_density / copy_gain
print noise_density_fa noise_total_density_fa copy_gain pair_flicker_fa pair_thermal_fa rsil_density_fa

* a device model that makes no noise would pass for a quiet design
if pair_flicker_fa > 0 and pair_thermal_fa > 0 and rsil_density_fa > 0
  echo "conveyor_noise: MOS and rsil contributions present"
else
  echo "conveyor_noise: a MOS or rsil contribution is missing"
  quit 1
end

* The count integrates the summing-node current over 4.096 ms, so the true
* weight is sinc^2. Above 20 Hz the spectrum rises (the input pair's noise
* drives the 10 nF double layer), and the brick wall misses the sidelobes.
* They are taken at their mean, 1/(2x^2). The output current is used because
* the cell shunts the source above 16 kHz.
set copy_gain = $&copy_gain
noise v(isum_out) iin dec 40 0.1220703125 1.220703125e6 1
setplot previous
let points = length(frequency)
let chip_psd = onoise_spectrum^2 - (onoise_rs^2 + onoise_rct^2 + onoise_rsensor^2 + onoise_rref^2 + onoise_riref^2)
let x = pi * frequency * 4.096e-3
let main_lobe = x lt pi
let weight = main_lobe * (sin(x) / x)^2 + (1 - main_lobe) / (2 * x^2)
let sinc_power = integ(chip_psd * weight)
let noise_sinc_rms_pa = 1e12 * sqrt(sinc_power[points - 1]) / $copy_gain
let noise_sinc_lsb = noise_sinc_rms_pa / 610.3515625
let peak_density_fa = 1e15 * sqrt(vecmax(chip_psd))
print noise_sinc_rms_pa noise_sinc_lsb peak_density_fa

* Lone rsil at 10 kHz, above its 1/f noise. For a resistor the output density
* times the input-referred one is 4kT, whatever its value.
alter iin ac = 0
alter ircheck ac = 1
noise v(rcheck) ircheck lin 1 10k 10k
let rsil_noise_ratio = onoise_spectrum * inoise_spectrum / (4 * boltz * $temperature_k)
print rsil_noise_ratio
if rsil_noise_ratio < 0.9 or rsil_noise_ratio > 1.1
  echo "conveyor_noise: the rsil model does not make its thermal noise"
  quit 1
end
.endc
.end
