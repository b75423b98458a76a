analog supply current of the whole channel at zero input
.include benches/iref.inc
.include analog/modulator.spice

* The channel's top level is repeated here with one vdda source for each
* block, so that the budget can be checked block by block.
vdda vdda 0 {vdd}
vdda_conveyor vdda vdda_conveyor 0
vdda_modulator vdda vdda_modulator 0
vdda_clkgen vdda vdda_clkgen 0
vddd vddd 0 {vddd}
vref_src vref_src 0 1.2
rref vref_src vref 100

.include benches/randles.inc
.param iin = 0

.include benches/clock.inc

xconveyor vdda_conveyor 0 we we vref sum vbn vbp vcn vcp conveyor
xmodulator vdda_modulator 0 sum vref phi1 phi1b phi2 phi2b q_analog qb_analog vbn vbp vcn vcp modulator
xclkgen vdda_clkgen vddd 0 clk phi1 phi1b phi2 phi2b vbn vbp clkgen
xlevel_down vddd 0 qb_analog q level_down
xwire_sum sum 0 cparasitic c=30f
xwire_phi1 phi1 0 cparasitic c=20f
xwire_phi1b phi1b 0 cparasitic c=20f
xwire_phi2 phi2 0 cparasitic c=20f
xwire_phi2b phi2b 0 cparasitic c=20f
xwire_q q 0 cparasitic c=20f
.ic v(xmodulator.vint)=1.2 v(sum)=1.2
* The operating point of the class-AB loop is found only from near its solution;
* without these hints ngspice falls back to a transient start at ss_cold.
.nodeset v(xconveyor.gn)=2.1 v(xconveyor.gp)=0.5 v(xconveyor.shift)=1.25

.option method=trap reltol=1e-3 klu rshunt=1e12
.control
save i(vdda) i(vdda_conveyor) i(vdda_modulator) i(vdda_clkgen)
* The channel starts from its operating point, so 12 clocks settle it.
tran 25n 76.5u
meas tran idda avg i(vdda) from = 12.5u to = 76.5u
meas tran idda_conveyor avg i(vdda_conveyor) from = 12.5u to = 76.5u
meas tran idda_modulator avg i(vdda_modulator) from = 12.5u to = 76.5u
meas tran idda_clkgen avg i(vdda_clkgen) from = 12.5u to = 76.5u
let idda_ua = -1e6 * idda
let idda_conveyor_ua = 1e6 * idda_conveyor
let idda_modulator_ua = 1e6 * idda_modulator
let idda_clkgen_ua = 1e6 * idda_clkgen
print idda_ua idda_conveyor_ua idda_modulator_ua idda_clkgen_ua
.endc
.end
