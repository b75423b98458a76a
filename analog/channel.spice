* whole analog channel
.subckt channel vdda vddd vss we vref iref clk q
* The IREF pin is the DAC's diode, so it is also the nMOS gate line vbn.
xconveyor vdda vss we we vref sum iref vbp vcn vcp conveyor
xmodulator vdda vss sum vref phi1 phi1b phi2 phi2b q_analog qb_analog iref vbp vcn vcp modulator
xclkgen vdda vddd vss clk phi1 phi1b phi2 phi2b iref vbp clkgen
xlevel_down vddd vss qb_analog q level_down

* routing between the blocks
xwire_sum sum vss cparasitic c=30f
xwire_phi1 phi1 vss cparasitic c=20f
xwire_phi1b phi1b vss cparasitic c=20f
xwire_phi2 phi2 vss cparasitic c=20f
xwire_phi2b phi2b vss cparasitic c=20f
xwire_q q vss cparasitic c=20f
.ends channel
