conveyor DC sweep of the sensor current
.include benches/reference.inc

vdda vdda 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 100

.include benches/randles.inc

xdut vdda 0 we we vref isum vbn vbp vcn vcp conveyor

* summing node held at 1.2 V by its own source, standing for the integrator's virtual ground
* (the current must not return through the VREF pin)
vhold isum 0 1.2

* The operating point of the class-AB loop is found only from near its solution;
* without these hints ngspice falls back to a transient start at ss_cold.
.nodeset v(xdut.gn)=2.1 v(xdut.gp)=0.5 v(xdut.shift)=1.25

.param iin = 0
.control
op
let idda_op = -1e6 * i(vdda)
set idda_held = $&idda_op
dc iin -1u 1u 50n
let idda_ua = $idda_held
let isum = i(vhold)
let iin_swept = -1e-6 + 50e-9 * vector(41)
let we_mv = 1000 * (v(we) - v(vref))
let we_shift_mv = vecmax(we_mv) - vecmin(we_mv)
let we_offset_mv = we_mv[20]

* load cascode headroom at -1 uA, where the gate node is highest
let lcasc_vsd = v(xdut.load_mid_we) - v(xdut.gn)
let load_vsd = v(vdda) - v(xdut.load_mid_we)
let lcasc_vsd_mv = 1000 * lcasc_vsd[0]
let load_vsd_mv = 1000 * load_vsd[0]

* branch gains and copy linearity, summing node receives -Iin
let copy = -isum
let gain_p = (copy[40] - copy[20]) / 1e-6
let gain_n = (copy[20] - copy[0]) / 1e-6
let gain_error_pct = 100 * abs(gain_p - 1)
if abs(gain_n - 1) > abs(gain_p - 1)
  let gain_error_pct = 100 * abs(gain_n - 1)
end
let gain_difference_pct = 100 * abs(gain_p - gain_n)
let offset_na = 1e9 * abs(copy[20])
let endpoint = copy[0] + (copy[40] - copy[0]) * vector(41) / 40
let lsb = 2.5e-6 / 4096
let copy_inl_lsb = vecmax(abs(copy - endpoint)) / lsb
print lcasc_vsd_mv load_vsd_mv we_offset_mv we_shift_mv gain_p gain_n gain_error_pct gain_difference_pct offset_na copy_inl_lsb idda_ua
.endc
.end
