* The DAC with its bias into a summing node held at VREF, driven by Q and Qb,
* for the pulse-charge benches (dac_pulse, dac_runs).
.include benches/iref.inc

vdda vdda 0 {vdd}
xbias vdda 0 vbn vbp vcn vcp vtn vtp bias
xdac vdda 0 sum q qb vbn vbp dac
vsum sum 0 1.2

* Charge into the held node, integrated by the simulator itself. The edge
* spikes of tens of uA then cancel exactly, where the trapezoid rule of meas
* leaves up to 0.4 fC a period.
fcharge 0 charge vsum 1
ccharge charge 0 1p
rcharge charge 0 1e15
.ic v(charge)=0

* Q and Qb with matched 2 ns edges through the comparator's output impedance,
* a period of 2 us to start with; the benches alter the pulses
vq qsrc 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
vqb qbsrc 0 pulse({vdd} 0 1u 2n 2n 998n 2u)
rq qsrc q 2k
rqb qbsrc qb 2k
xwire_q q 0 cparasitic c=40f
xwire_qb qb 0 cparasitic c=40f
