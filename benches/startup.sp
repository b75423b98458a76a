bias and DAC starting from the power-up ramp
.include benches/iref.inc

* supplies ramp from 0 in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})

xbias vdda 0 vbn vbp vcn vcp vtn vtp bias
xdac vdda 0 sum q qb vbn vbp dac
* summing node follows the supply up to VREF, as the integrator holds it
vsum sum 0 pwl(0 0 10u 1.2)

* Q toggles every microsecond at the supply's level, so both sources are
* sampled once every 2 us
vphase phase 0 pulse(0 1 1u 2n 2n 998n 2u)
bq qsrc 0 v = v(vdda) * v(phase)
bqb qbsrc 0 v = v(vdda) * (1 - v(phase))
rq qsrc q 2k
rqb qbsrc qb 2k
xwire_q q 0 cparasitic c=40f
xwire_qb qb 0 cparasitic c=40f

.option method=gear reltol=1e-3
.control
save i(vsum)
tran 10n 200u

* one sample near the end of every half period: +Iref at 1.9, 3.9 ... us,
* -Iref at 2.9, 4.9 ... us
linearize i(vsum)
let samples = 99
let plus = vector(samples)
let minus = vector(samples)
let time_plus = vector(samples)
let k = 0
while k < samples
  let t_p = 1.9e-6 + 2e-6 * k
  let t_m = 2.9e-6 + 2e-6 * k
  let index_p = floor(t_p / 10e-9 + 0.5)
  let index_m = floor(t_m / 10e-9 + 0.5)
  let plus[k] = i(vsum)[index_p]
  let minus[k] = -i(vsum)[index_m]
  let time_plus[k] = t_p
  let k = k + 1
end

* final means over the last 10 us
let mean_plus = mean(plus[94,98])
let mean_minus = mean(minus[94,98])
let bad = 0
if abs(mean_plus / 1.25e-6 - 1) > 0.1
  let bad = 1
end
if abs(mean_minus / 1.25e-6 - 1) > 0.1
  let bad = 1
end
if bad > 0
  echo "startup: a DAC current ended more than 10 % from 1.25 uA"
  print mean_plus mean_minus
  quit 1
end

* last sample outside 1 % of its own final mean
let settle_us = 0
let k = 0
while k < samples
  if abs(plus[k] / mean_plus - 1) > 0.01
    let settle_us = 1e6 * time_plus[k] + 1
  end
  if abs(minus[k] / mean_minus - 1) > 0.01
    let settle_us = 1e6 * time_plus[k] + 1
  end
  let k = k + 1
end
let plus_ua = 1e6 * mean_plus
let minus_ua = 1e6 * mean_minus
print settle_us plus_ua minus_ua
.endc
.end
