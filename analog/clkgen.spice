* clkgen: core clock to non-overlapping phases at vdda
.subckt clkgen vdda vddd vss clk phi1 phi1b phi2 phi2b

* level-up
* At ss_cold (vddd 1.08 V) a pull-down gives 113 uA against 15 uA from its pMOS at half
* supply, and still 4:1 with vdda raised to 3.6 V.
xup_na clk_hb clk vss vss sg13_hv_nmos w=4u l=0.45u $ beats xup_pa 7.5:1 at ss_cold
xup_nb clk_h vddd clk vss sg13_hv_nmos w=4u l=0.45u $ source-driven from clk, so no core inverter is needed
xup_pa clk_hb clk_h vdda vdda sg13_hv_pmos w=0.45u l=2u $ long to lose the fight
xup_pb clk_h clk_hb vdda vdda sg13_hv_pmos w=0.45u l=2u $ long to lose the fight

* fast copies of the falling level-up edges
* clk_h falls fast at the falling CLK edge and clk_hb at the rising one, while
* their rises wait for the weak cross pair. Each phase is pulled down from the
* inverted fast edge, so the active phase leaves at once, and the next phase
* starts its ramp only when the other level-up output has risen most of the
* way. The inverters' high threshold gives that delay, so the ramps need not
* be slow.
xfast_clk_n clk_fast clk_h vss vss sg13_hv_nmos w=0.45u l=2u $ weak, so clk_fast falls late in the slow rise of clk_h
xfast_clk_p clk_fast clk_h vdda vdda sg13_hv_pmos w=4u l=0.45u $ strong, so clk_fast rises at once when clk_h falls
xfast_clkb_n clkb_fast clk_hb vss vss sg13_hv_nmos w=0.45u l=2u $ as xfast_clk_n
xfast_clkb_p clkb_fast clk_hb vdda vdda sg13_hv_pmos w=4u l=0.45u $ as xfast_clk_p

* phase drivers
* Each phase leaves its active level hard and returns through a long device into its own
* capacitor, so the non-overlap gap is a ramp that starts near a CLK edge. That keeps
* the late edges out of ngspice's large time steps. Measured at the switch thresholds
* the gap is 11 to 25 ns over the corners.
xphi1_n phi1 clk_fast vss vss sg13_hv_nmos w=2u l=0.45u $ fast fall
xphi1_p phi1 clk_fast vdda vdda sg13_hv_pmos w=0.45u l=4u $ slow rise, sets the gap
xphi1_c phi1 vss cap_cmim w=9u l=9u $ 130 fF, outweighs the routing and the comparator gates
xphi1b_n phi1b clk_h vss vss sg13_hv_nmos w=0.45u l=8u $ slow fall, matched to the rise of phi1
xphi1b_p phi1b clk_h vdda vdda sg13_hv_pmos w=4u l=0.45u $ fast rise
xphi1b_c phi1b vss cap_cmim w=12u l=12u $ 225 fF, against the faster fall of its nMOS
xphi2_n phi2 clkb_fast vss vss sg13_hv_nmos w=2u l=0.45u $ fast fall
xphi2_p phi2 clkb_fast vdda vdda sg13_hv_pmos w=0.45u l=4u $ slow rise, sets the gap
xphi2_c phi2 vss cap_cmim w=9u l=9u $ 130 fF
xphi2b_n phi2b clk_hb vss vss sg13_hv_nmos w=0.45u l=8u $ slow fall, matched to the rise of phi2
xphi2b_p phi2b clk_hb vdda vdda sg13_hv_pmos w=4u l=0.45u $ fast rise
xphi2b_c phi2b vss cap_cmim w=12u l=12u $ 225 fF

* routing to the comparator
xwire_phi1 phi1 vss cparasitic c=20f
xwire_phi1b phi1b vss cparasitic c=20f
xwire_phi2 phi2 vss cparasitic c=20f
xwire_phi2b phi2b vss cparasitic c=20f
xwire_clk_h clk_h vss cparasitic c=5f
xwire_clk_hb clk_hb vss cparasitic c=5f
.ends clkgen
