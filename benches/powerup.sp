whole channel converting after its power-up
.include analog/modulator.spice
.include analog/channel.spice

* power-up order
* 0: both supplies ramp over 10 us from 0, IREF comes 50 us after them
* 1: vdda first, vddd 20 us later, IREF with vdda
* 2: vddd first, vdda 20 us later, IREF with vdda
.param order = 0
.param vdda_start = {order == 2 ? 20u : 0}
.param vddd_start = {order == 1 ? 20u : 0}
.param iref_start = {order == 0 ? 60u : vdda_start}
vdda vdda 0 pwl(0 0 {vdda_start} 0 {vdda_start + 10u} {vdd})
vddd vddd 0 pwl(0 0 {vddd_start} 0 {vddd_start + 10u} {vddd})

* IREF as in iref.inc, switched on in 1 us
vsupref supref 0 3.3
iiref supref vbn pwl(0 0 {iref_start} 0 {iref_start + 1u} 1u)
riref supref vbn 1G
ciref supref vbn 1p

* The reference, and with it the cell's electrolyte, comes up with vdda as
* the reference that feeds them would, so the double layer is not charged
* through the conveyor by a step of 1.2 V.
vref_src vref_src 0 pwl(0 0 {vdda_start} 0 {vdda_start + 10u} 1.2)
rref vref_src vref 100
.param iin = 0.5u
.include benches/randles.inc

.include benches/clock.inc

xchannel vdda vddd 0 we vref vbn clk q channel
xwire_q q 0 cparasitic c=20f

.option method=trap reltol=1e-3 klu rshunt=1e12
.control
save v(q) v(vddd) v(xchannel.xmodulator.vint)
tran 25n 164.5u 0 25n uic

* ones over the 64 clocks from 100.5 us, just before each rising CLK edge
let core = v(vddd)[length(v(vddd)) - 1]
let ones = 0
let k = 0
while k < 64
  let t_bit = 100.5e-6 + k * 1e-6 - 10e-9
  meas tran q_level find v(q) at = $&t_bit
  let ones = ones + (q_level gt (core / 2))
  let k = k + 1
end
let density = ones / 64
let density_error = abs(density - 0.5 * (1 + 0.5 / 1.25))
print ones density density_error
.endc
.end
