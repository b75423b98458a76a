drawn modulator core converting a bench current
.include benches/iref.inc
.include analog/clkgen.spice
.include analog/level_down.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vref_src 0 1.2
rref vref_src vref 100

* 0.5 uA out of the summing node, as the conveyor gives it for +0.5 uA into
* WE, from a source with 100 MOhm and 2 pF across it
isensor sum 0 0.5u
rsensor sum 0 100Meg
csensor sum 0 2p

.include benches/clock.inc

xclkgen vdda vddd 0 clk phi1 phi1b phi2 phi2b vbn vbp clkgen
xcore vdda 0 sum vref phi1 phi1b phi2 phi2b q qb vbn vbp vcn vcp modulator
xlevel_down vddd 0 qb out level_down

.ic v(xcore.vint)=1.2 v(sum)=1.2
.option method=trap reltol=1e-3 klu rshunt=1e12
.control
save v(out) v(vddd)
tran 25n 76.5u

* ones over the 64 clocks from 12.5 us, just before each rising CLK edge
let core = v(vddd)[0]
let ones = 0
let k = 0
while k < 64
  let t_bit = 12.5e-6 + k * 1e-6 - 10e-9
  meas tran out_level find v(out) at = $&t_bit
  let ones = ones + (out_level gt (core / 2))
  let k = k + 1
end
let density = ones / 64
let density_error = abs(density - 0.5 * (1 + 0.5 / 1.25))
print ones density density_error
.endc
.end
