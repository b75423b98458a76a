DAC output conductance in each state for the channel model
.include benches/dac_held.inc

.control
* Q low, the minus units on
dc vsum 1.19 1.21 0.02
let into_sum = i(vsum)
let dac_conductance_minus = -(into_sum[1] - into_sum[0]) / 0.02
print dac_conductance_minus
let supply = v(vdda)[0]
set held_supply = $&supply

* Q high, the plus units on
alter @vq[pulse] = [ $held_supply $held_supply 1u 2n 2n 998n 2u ]
alter @vqb[pulse] = [ 0 0 1u 2n 2n 998n 2u ]
dc vsum 1.19 1.21 0.02
let into_sum = i(vsum)
let dac_conductance_plus = -(into_sum[1] - into_sum[0]) / 0.02
print dac_conductance_plus
.endc
.end
