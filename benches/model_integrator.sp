integrator gain, offset and Cint for the channel model
.include benches/reference.inc

vdda vdda 0 {vdd}
vref vref 0 1.2

xdut vdda 0 sum vref vint vtn vtp vcn vcp integrator

* DC path, and a test current into the summing node
rdc vint sum 1G
itest 0 sum dc 0 ac 1
xsum_load sum 0 cparasitic c=60f
xcmp_load vint 0 cparasitic c=30f

* The extracted integrator's operating point at ss_cold does not converge
* from zero; the loop holds both nodes near VREF.
.nodeset v(vint)=1.2 v(sum)=1.2

.control
* vint swung 0.4 V either way through the 1 GOhm
dc itest -0.4n 0.4n 0.4n
let error = v(sum) - v(vref)
let integrator_offset = error[1]
let integrator_gain = -(v(vint)[2] - v(vint)[0]) / (error[2] - error[0])
print integrator_offset integrator_gain

* Cint from the imaginary part of the admittance between sum and vint
ac lin 1 10k 10k
let admittance = 1 / v(vint)
let integrator_cint = -imag(admittance) / (2 * pi * 10e3)
print integrator_cint
.endc
.end
