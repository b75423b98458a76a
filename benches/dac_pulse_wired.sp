DAC net charge per pulse with the modulator's wiring
* Run by dac_pulse.tcl wired, which fills in the unit lists between braces
* from the modulator's netlist, schematic or extracted. The DAC runs inside
* the modulator, so its gates, bias lines and Q edges see the modulator's
* own wiring and neighbours. The comparator makes Q from VREF: vint is held
* at 1.2 V and VREF steps 10 mV either side of it, so that neither plate of
* Cint moves and the summing node can be held.
.include benches/iref.inc
.include analog/modulator.spice
.include analog/clkgen.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

.include benches/clock.inc

xclkgen vdda vddd 0 clk phi1 phi1b phi2 phi2b vbn vbp clkgen
xmodulator vdda 0 sum vref phi1 phi1b phi2 phi2b q qb vbn vbp vcn vcp modulator
vsum sum 0 1.2
vint xmodulator.vint 0 1.2

* Charge into the held node, integrated by the simulator itself, as in
* dac_held.inc
fcharge 0 charge vsum 1
ccharge charge 0 1p
rcharge charge 0 1e15
.ic v(charge)=0

* VREF below vint makes a one. It steps a quarter clock before the rising
* CLK edge, so Q follows half a clock later, just after the falling edge.
* The patterns start as those of dac_pulse.sp: 1010 first.
vref_src vref_src 0 pulse(1.21 1.19 0.25u 20n 20n 0.98u 2u)
rref vref_src vref 100

.option method=gear reltol=1e-4
.control
save i(vsum) v(vdda) v(charge) v(q) {saved}

* 1010, eight whole periods after settling, in 1 ns steps as in dac_pulse.sp.
* The comparator's Q may stay high longer or shorter than a clock; that
* stretch moves charge from one polarity to the other at every pair.
tran 1n 24u
let half = v(vdda)[0] / 2
meas tran q_rise when v(q) = half rise = 1 td = 6.5u
meas tran q_fall when v(q) = half fall = 1 td = 6.5u
let q_stretch_ns = 1e9 * (q_fall - q_rise - 1e-6)
set held_stretch = $&q_stretch_ns
let into_sum_p = {plus}
let from_sum_n = {minus}
meas tran q_p_1010 integ into_sum_p from = 6u to = 22u
meas tran q_n_1010 integ from_sum_n from = 6u to = 22u
meas tran charge_start find v(charge) at = 6u
meas tran charge_end find v(charge) at = 22u
let q_1010 = 1e-12 * (charge_end - charge_start)
set held_q_p = $&q_p_1010
set held_q_n = $&q_n_1010
set held_q_1010 = $&q_1010

* 1100, four whole periods
alter @vref_src[pulse] = [ 1.21 1.19 0.25u 20n 20n 1.98u 4u ]
tran 10n 26u
meas tran charge_start find v(charge) at = 9u
meas tran charge_end find v(charge) at = 25u
let q_1100 = 1e-12 * (charge_end - charge_start)
set held_q_1100 = $&q_1100

* nine ones then a zero, settled +Iref from inside the ones
alter @vref_src[pulse] = [ 1.21 1.19 0.25u 20n 20n 8.98u 10u ]
tran 10n 30u
meas tran i_plus avg i(vsum) from = 25u to = 29u
set held_i_plus = $&i_plus

* one then nine zeros, settled -Iref
alter @vref_src[pulse] = [ 1.21 1.19 0.25u 20n 20n 0.98u 10u ]
tran 10n 30u
meas tran i_minus avg i(vsum) from = 25u to = 29u

* charge of one pulse beyond Iref times its nominal 1 us, into sum
let t_pulse = 1e-6
let i_plus = $held_i_plus
let i_minus = -i_minus
let charge_p_fc = 1e15 * ($held_q_p / 8 - i_plus * t_pulse)
let charge_n_fc = 1e15 * (i_minus * t_pulse - $held_q_n / 8)
let charge_pair_fc = 1e15 * (2 * $held_q_1010 / 8 - $held_q_1100 / 4)
let i_plus_ua = 1e6 * i_plus
let i_minus_ua = 1e6 * i_minus
let q_stretch_ns = $held_stretch
print q_stretch_ns charge_p_fc charge_n_fc charge_pair_fc i_plus_ua i_minus_ua
.endc
.end
