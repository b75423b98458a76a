* clkgen: core clock to non-overlapping phases at vdda
.subckt clkgen vdda vddd vss clk phi1 phi1b phi2 phi2b vbn vbp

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

* local bias lines for the ramps, so that the phase edges do not reach vbn and vbp
* The ramp sources copy them at 11:1, 5.5 uA a ramp. A ramp source's drain swings 3 V at
* each edge; its gate sits on a local line with its own capacitor, not on vbn or vbp,
* which carry the DAC's units.
xloc_pua nloc vbp loc_pu_mid vdda sg13_hv_pmos w=6u l=10u $ two bias units, 0.5 uA into the local nMOS line, drain half
xloc_pub loc_pu_mid vbp vdda vdda sg13_hv_pmos w=6u l=10u $ source half
xloc_nd nloc nloc vss vss sg13_hv_nmos w=1u l=2u $ local nMOS diode, as long as its ramp sources so that the 11:1 copy holds
xloc_nc nloc vss cap_cmim w=12u l=12u $ 225 fF holds nloc through the ramps
xloc_nua ploc vbn loc_nu_mid vss sg13_hv_nmos w=3u l=10u $ two bias units, 0.5 uA into the local pMOS line, drain half
xloc_nub loc_nu_mid vbn vss vss sg13_hv_nmos w=3u l=10u $ source half
xloc_pd ploc ploc vdda vdda sg13_hv_pmos w=2u l=2u $ local pMOS diode, as long as its ramp sources
xloc_pc ploc vdda cap_cmim w=12u l=12u $ 225 fF holds ploc through the ramps

* phase drivers
* Each phase leaves its active level hard and returns from a 5.5 uA ramp source into
* its own capacitor, so the time to a switch threshold is C Vt / I, which follows the
* threshold (higher when cold) and not the supply or the mobility. A first cut with
* plain slow devices instead of the ramp sources gave 7.9 ns at ff, -40 C and 3.6 V and
* 33 ns at ss, 85 C and 2.7 V. Measured at the switch thresholds the gap is now 11.8 ns
* (ff_hot) to 22.9 ns (ss_cold) over the corners and their crossings (clkgen bench,
* schematic).
xphi1_n phi1 clk_fast vss vss sg13_hv_nmos w=2u l=0.45u $ fast fall
xphi1_p phi1 clk_fast phi1_s vdda sg13_hv_pmos w=2u l=0.45u $ switch of the ramp source, wide so that it drops little at 5.5 uA
xphi1_s phi1_s ploc vdda vdda sg13_hv_pmos w=22u l=2u ng=11 $ ramp source, 11 fingers the size of its diode: 5.5 uA
xphi1_c phi1 vss cap_cmim w=9u l=9u $ 130 fF, outweighs the routing and the comparator gates
xphi1b_n phi1b clk_h phi1b_s vss sg13_hv_nmos w=1u l=0.45u $ switch of the ramp source, half the pMOS width for the same drop
xphi1b_s phi1b_s nloc vss vss sg13_hv_nmos w=11u l=2u ng=11 $ ramp source, 11 fingers the size of its diode: 5.5 uA
xphi1b_p phi1b clk_h vdda vdda sg13_hv_pmos w=4u l=0.45u $ fast rise
xphi1b_c phi1b vss cap_cmim w=9u l=9u $ 130 fF, as phi1, since its ramp source gives the same current
xphi2_n phi2 clkb_fast vss vss sg13_hv_nmos w=2u l=0.45u $ fast fall
xphi2_p phi2 clkb_fast phi2_s vdda sg13_hv_pmos w=2u l=0.45u $ as xphi1_p
xphi2_s phi2_s ploc vdda vdda sg13_hv_pmos w=22u l=2u ng=11 $ as xphi1_s
xphi2_c phi2 vss cap_cmim w=9u l=9u $ 130 fF, as phi1
xphi2b_n phi2b clk_hb phi2b_s vss sg13_hv_nmos w=1u l=0.45u $ as xphi1b_n
xphi2b_s phi2b_s nloc vss vss sg13_hv_nmos w=11u l=2u ng=11 $ as xphi1b_s
xphi2b_p phi2b clk_hb vdda vdda sg13_hv_pmos w=4u l=0.45u $ fast rise
xphi2b_c phi2b vss cap_cmim w=9u l=9u $ 130 fF, as phi1b

* routing to the comparator
xwire_phi1 phi1 vss cparasitic c=20f
xwire_phi1b phi1b vss cparasitic c=20f
xwire_phi2 phi2 vss cparasitic c=20f
xwire_phi2b phi2b vss cparasitic c=20f
xwire_clk_h clk_h vss cparasitic c=5f
xwire_clk_hb clk_hb vss cparasitic c=5f
.ends clkgen
