integrator loop gain with the comparator as load
.include benches/reference.inc

vdda vdda 0 {vdd}
vref_src vref_src 0 dc 1.2 ac 1
rref vref_src vref 100

xdut vdda 0 sum vref vint vtn vtp vcn vcp integrator

* DC path only, far below the crossover
rdc vint sum 1G
* output capacitance of the conveyor and DAC cascodes on sum
xsum_load sum 0 cparasitic c=60f
* comparator input
xcmp_load vint 0 cparasitic c=30f

.control
op
let idda_ua = -1e6 * i(vdda)
set idda_held = $&idda_ua
save v(sum) v(vref)
ac dec 20 1m 10g
let idda_ua = $idda_held

* The loop cannot be cut outside the block, so we drive VREF and read the
* error: the return ratio is v(sum) / (v(vref) - v(sum)).
let loop = v(sum) / (v(vref) - v(sum))
let loop_mag = abs(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_mag = 1 fall = 1
meas ac phase_at_crossover find loop_phase when loop_mag = 1 fall = 1
* The loop is flat at 1 mHz, so its phase there is a whole number of turns,
* which cph may add; only those turns are taken off.
let turns = floor(loop_phase[0] / 360 + 0.5)
let pm_deg = 180 + phase_at_crossover - 360 * turns
let crossover_rad_s = 2 * pi * crossover
print pm_deg crossover_rad_s idda_ua
.endc
.end
