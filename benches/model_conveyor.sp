conveyor copy curve and output conductance for the channel model
.include benches/reference.inc

vdda vdda 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 100

.include benches/randles.inc

xdut vdda 0 we we vref isum vbn vbp vcn vcp conveyor
vhold isum 0 1.2

* The operating point of the class-AB loop is found only from near its solution;
* without these hints ngspice falls back to a transient start at ss_cold.
.nodeset v(xdut.gn)=2.1 v(xdut.gp)=0.5 v(xdut.shift)=1.25

.param iin = 0
.control
* current taken from the summing node at each step, to a file for the model
dc iin -1u 1u 50n
let copy = -i(vhold)
wrdata model_conveyor.txt copy

* output conductance at zero input, 10 mV either side of the hold voltage
dc vhold 1.19 1.21 0.02
let into_sum = i(vhold)
let conveyor_conductance = -(into_sum[1] - into_sum[0]) / 0.02
print conveyor_conductance
.endc
.end
