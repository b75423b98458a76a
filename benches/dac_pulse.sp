DAC net charge per pulse into a held summing node
* Run by dac_pulse.tcl, which fills in the unit lists between braces from the
* DAC's netlist, schematic or extracted.
.include benches/dac_held.inc

.option method=gear reltol=1e-4
.control
* Each polarity is read from the channel currents of its own five units, in
* the halves of their stacks that end on the summing node, the only path from
* that source into it. Their charge currents cancel over whole periods.
save i(vsum) v(vdda) v(charge) {saved}

* 1010, eight whole periods after settling. The steps are 1 ns because the
* inner nodes of the stacked units give the channel currents sharp edges,
* and at 10 ns charge_p came out 0.3 fC high (tt).
tran 1n 24u
let supply = v(vdda)[0]
set held_supply = $&supply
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
alter @vq[pulse] = [ 0 $held_supply 1u 2n 2n 1.998u 4u ]
alter @vqb[pulse] = [ $held_supply 0 1u 2n 2n 1.998u 4u ]
tran 10n 26u
meas tran charge_start find v(charge) at = 9u
meas tran charge_end find v(charge) at = 25u
let q_1100 = 1e-12 * (charge_end - charge_start)
set held_q_1100 = $&q_1100

* nine ones then a zero, settled +Iref from inside the ones
alter @vq[pulse] = [ 0 $held_supply 1u 2n 2n 8.998u 10u ]
alter @vqb[pulse] = [ $held_supply 0 1u 2n 2n 8.998u 10u ]
tran 10n 30u
meas tran i_plus avg i(vsum) from = 25u to = 29u
set held_i_plus = $&i_plus

* one then nine zeros, settled -Iref
alter @vq[pulse] = [ 0 $held_supply 1u 2n 2n 0.998u 10u ]
alter @vqb[pulse] = [ $held_supply 0 1u 2n 2n 0.998u 10u ]
tran 10n 30u
meas tran i_minus avg i(vsum) from = 25u to = 29u

* charge of one pulse beyond Iref times its nominal 1 us, into sum
let t_pulse = 1e-6
let i_plus = $held_i_plus
let i_minus = -i_minus
let charge_p_fc = 1e15 * ($held_q_p / 8 - i_plus * t_pulse)
let charge_n_fc = 1e15 * (i_minus * t_pulse - $held_q_n / 8)

* From the summing node alone: a period of 1010 holds T(I+ - I-) plus one
* pair, a period of 1100 twice that plus one pair.
let charge_pair_fc = 1e15 * (2 * $held_q_1010 / 8 - $held_q_1100 / 4)
let i_plus_ua = 1e6 * i_plus
let i_minus_ua = 1e6 * i_minus
print charge_p_fc charge_n_fc charge_pair_fc i_plus_ua i_minus_ua
.endc
.end
