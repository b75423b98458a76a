DAC currents in both held states
.include benches/iref.inc

vdda vdda 0 {vdd}
* Q held through the comparator's output impedance
vq qsrc 0 {vdd}
vqb qbsrc 0 0
rq qsrc q 2k
rqb qbsrc qb 2k

xbias vdda 0 vbn vbp vcn vcp vtn vtp bias
xdac vdda 0 sum q qb vbn vbp dac

* summing node held at 1.2 V, standing for the integrator's virtual ground
vsum sum 0 1.2

.control
op
let iplus = i(vsum)
let idda_q1 = -i(vdda)
let supply = v(vdda)
set held_iplus = $&iplus
set held_idda = $&idda_q1
alter vq dc=0
alter vqb dc=$&supply
op
let iplus = $held_iplus
let idda_q1 = $held_idda
let iminus = -i(vsum)
let idda_q0 = -i(vdda)
let iref_dac = 1.25e-6
let imbalance_signed_pct = 100 * (iplus - iminus) / iref_dac
let imbalance_pct = abs(imbalance_signed_pct)
let iref_error_pct = 100 * abs((iplus + iminus) / 2 - iref_dac) / iref_dac
let iplus_ua = iplus * 1e6
let iminus_ua = iminus * 1e6
let idda_ua = 1e6 * (idda_q1 + idda_q0) / 2
print iplus_ua iminus_ua imbalance_pct imbalance_signed_pct iref_error_pct idda_ua
.endc
.end
