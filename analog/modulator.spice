* modulator core: integrator, comparator with latch, DAC, bias
.subckt modulator vdda vss sum vref phi1 phi1b phi2 phi2b q qb vbn vbp vcn vcp
xintegrator vdda vss sum vref vint vtn vtp vcn vcp integrator
xcomparator vdda vss vint vref phi1 phi1b phi2 phi2b q qb vtn vtp comparator
xdac vdda vss sum q qb vbn vbp dac
xbias vdda vss vbn vbp vcn vcp vtn vtp bias
.ends modulator
