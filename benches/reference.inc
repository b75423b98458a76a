* IREF, DAC diodes and bias lines for the block testbenches
.include benches/iref.inc

* DAC parked with Q low, its output on a held node
vq_park q_park 0 0
vqb_park qb_park 0 {vdd}
vdacsum dacsum 0 1.2
xdac_ref vdda 0 dacsum q_park qb_park vbn vbp dac
xbias_ref vdda 0 vbn vbp vcn vcp vtn vtp bias
