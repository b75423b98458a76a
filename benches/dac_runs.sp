DAC runs of 1, 2, 4 and 16 clocks at a density of exactly one half
.include benches/dac_held.inc

.option method=gear reltol=1e-4
.control
save v(vdda) v(charge)

* Every run length is averaged over 16 us of whole periods (32 us for runs
* of 16), after at least 4 us of settling.
tran 10n 21u
let supply = v(vdda)[0]
set held_supply = $&supply
meas tran charge_start find v(charge) at = 5u
meas tran charge_end find v(charge) at = 21u
let i_run = 1e-12 * (charge_end - charge_start) / 16e-6
set held_run1 = $&i_run

alter @vq[pulse] = [ 0 $held_supply 1u 2n 2n 1.998u 4u ]
alter @vqb[pulse] = [ $held_supply 0 1u 2n 2n 1.998u 4u ]
tran 10n 21u
meas tran charge_start find v(charge) at = 5u
meas tran charge_end find v(charge) at = 21u
let i_run = 1e-12 * (charge_end - charge_start) / 16e-6
set held_run2 = $&i_run

alter @vq[pulse] = [ 0 $held_supply 1u 2n 2n 3.998u 8u ]
alter @vqb[pulse] = [ $held_supply 0 1u 2n 2n 3.998u 8u ]
tran 10n 25u
meas tran charge_start find v(charge) at = 9u
meas tran charge_end find v(charge) at = 25u
let i_run = 1e-12 * (charge_end - charge_start) / 16e-6
set held_run4 = $&i_run

alter @vq[pulse] = [ 0 $held_supply 1u 2n 2n 15.998u 32u ]
alter @vqb[pulse] = [ $held_supply 0 1u 2n 2n 15.998u 32u ]
tran 10n 65u
meas tran charge_start find v(charge) at = 33u
meas tran charge_end find v(charge) at = 65u
let i_run16 = 1e-12 * (charge_end - charge_start) / 32e-6

* Mean current into the DAC for each run length. With the same density the
* means differ only by the charge of a pulse pair times the pair rate (0.5 MHz
* for runs of one clock, 31 kHz for runs of 16), or by a charge that depends on
* how long a source was off.
let run1_na = -1e9 * $held_run1
let run2_na = -1e9 * $held_run2
let run4_na = -1e9 * $held_run4
let run16_na = -1e9 * i_run16
let means = vector(4)
let means[0] = run1_na
let means[1] = run2_na
let means[2] = run4_na
let means[3] = run16_na
let spread_na = vecmax(means) - vecmin(means)
print run1_na run2_na run4_na run16_na spread_na
.endc
.end
