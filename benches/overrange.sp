whole channel coming back from an over-range input
.include benches/iref.inc
.include analog/modulator.spice
.include analog/channel.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vref_src 0 1.2
rref vref_src vref 100

* The cell's own source stays at zero; a second source in parallel carries
* sign x 1.5 uA until the step and sign x 0.5 uA after it.
.param iin = 0
.param sign = 1
.param step_time = 40.5u
.include benches/randles.inc
vsign sign_probe 0 {sign}
istep interface we pwl(0 {1.5u * sign} {step_time} {1.5u * sign} {step_time + 10n} {0.5u * sign})

.include benches/clock.inc

xchannel vdda vddd 0 we vref vbn clk q channel
xwire_q q 0 cparasitic c=20f

.ic v(xchannel.xmodulator.vint)=1.2 v(xchannel.sum)=1.2
* The operating point of the class-AB loop is found only from near its solution;
* without these hints ngspice falls back to a transient start at ss_cold.
.nodeset v(xchannel.xconveyor.gn)=2.1 v(xchannel.xconveyor.gp)=0.5 v(xchannel.xconveyor.shift)=1.25

.option method=trap reltol=1e-3 klu rshunt=1e12
.control
save v(q) v(xchannel.xmodulator.vint) v(vddd) v(sign_probe)
tran 25n 140.5u
let core = v(vddd)[0]
let sign = v(sign_probe)[0]
meas tran vint_at_step find v(xchannel.xmodulator.vint) at = 40.4u

* bits as the decimator takes them, just before each rising CLK edge from the
* step on, clock k sampled at 40.5 + k us
let clocks = 100
let bits = vector(clocks)
let k = 0
while k < clocks
  let t_bit = 40.5e-6 + k * 1e-6 - 10e-9
  meas tran q_level find v(q) at = $&t_bit
  let bits[k] = q_level gt (core / 2)
  let k = k + 1
end

* recovered from the first clock after which every 16-clock window lies within
* one count of 16 and 0.02 of the ideal density
let ideal = 0.5 * (1 + 0.4 * sign)
let recovery_clocks = -1
let k = clocks - 16
while k >= 0
  let window = mean(bits[k, k + 15])
  if abs(window - ideal) > 1 / 16 + 0.02
    break
  end
  let recovery_clocks = k
  let k = k - 1
end

* clocks until the integrator is back inside VREF +- 0.6 V
let deviation = abs(v(xchannel.xmodulator.vint) - 1.2)
meas tran vint_back when deviation = 0.6 fall = last
let rail_clocks = (vint_back - 40.5e-6) / 1e-6
print vint_at_step recovery_clocks rail_clocks
.endc
.end
