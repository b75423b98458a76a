whole channel converting a DC sensor current
.include benches/iref.inc
.include analog/modulator.spice
.include analog/channel.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vref_src 0 1.2
rref vref_src vref 100

.include benches/randles.inc

.include benches/clock.inc

xchannel vdda vddd 0 we vref vbn clk q channel
xwire_q q 0 cparasitic c=20f

.include benches/decimator_frame.inc
bideal ideal 0 v = 0.5 * (1 + {iin} / 1.25e-6)
.ic v(xchannel.xmodulator.vint)=1.2 v(xchannel.sum)=1.2
* The operating point of the class-AB loop is found only from near its solution;
* without these hints ngspice falls back to a transient start at ss_cold.
.nodeset v(xchannel.xconveyor.gn)=2.1 v(xchannel.xconveyor.gp)=0.5 v(xchannel.xconveyor.shift)=1.25

.param iin = 0
* The trapezoidal method carries the slave latch's flip, 11 to 25 ns after
* a CLK edge, more often than gear. The decimator's bridges cut trtol to 1,
* and runs with 2 or 3 stopped more often. run_deck.tcl runs a stopped deck
* again with other maximum steps.
.option method=trap reltol=1e-3 klu rshunt=1e12
.control
save v(dec_code) v(ideal) v(xchannel.xmodulator.vint) v(xchannel.q_analog) v(vdda)
tran 25n 267.9u
let code = v(dec_code)[length(v(dec_code)) - 1]
if code < 0
  echo "chain: no frame was stored"
  quit 1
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
