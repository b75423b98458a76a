whole channel converting a DC sensor current
.include benches/channel_bench.inc

.param iin = 0
* The trapezoidal method carries the slave latch's flip, 11 to 25 ns after
* a CLK edge, more often than gear. With the default trtol of 7 most
* attempts stopped at vbn at a DAC edge; at trtol 1, as the decimator's
* bridges set it, far fewer did. run_deck.tcl runs a stopped deck again
* with other maximum steps.
.option method=trap reltol=1e-3 trtol=1 klu rshunt=1e12
.control
save v(ideal) v(xchannel.xmodulator.vint) v(xchannel.q_analog) v(q) v(vdda) v(vddd)
tran 25n 267.9u

* The ones of q at the rising CLK edges (k + 0.5 us) that the decimator
* samples, over the 256 clocks after 12 settling clocks. The decimator
* itself runs in chain_logic.sp.
let threshold = v(vddd)[0] / 2
let code = 0
let k = 12
while k lt 268
  let t_sample = (k + 0.5) * 1e-6
  meas tran q_sample find v(q) at = $&t_sample
  let code = code + (q_sample gt threshold)
  let k = k + 1
end
let density = code / 256
let density_error = abs(density - v(ideal)[0])
let vint_min = vecmin(v(xchannel.xmodulator.vint))
let vint_max = vecmax(v(xchannel.xmodulator.vint))
* the DAC's state at the operating point, where the agreement bench starts the model
let dac_start = v(xchannel.q_analog)[0] gt v(vdda)[0] / 2
print code density density_error vint_min vint_max dac_start
.endc
.end
