* feedback DAC, +-1.25 uA switched at the sources
.subckt dac vdda vss sum q qb vbn vbp

* The unit is 0.25 uA, nMOS 1.5u/20u and pMOS 2.25u/15u, both about 0.3 V over
* threshold. Long units keep each 5:4 ratio near 0.5 % sigma. The model card
* stops at 10 um of length, so every unit is a stack of two halves of its
* width (1.5u/10u, 2.25u/7.5u), a on the drain side and b on the source side.
* Every half is its own instance so that mismatch draws per half.

* Each source has its own source node, pulled to its rail by a strong switch
* while it is on and to an off level 0.9 to 1 V away by a weaker one while it
* is off. Both switches of a node are driven from qb and q, and the node of
* the other polarity is nearly the mirror image, so the + and - pulses lose
* about the same time at their edges and a pulse pair leaves under 0.3 fC in
* the summing node (dac_pulse at tt, ss_cold and ff_hot). An off node is never
* left floating, so its charge does not depend on how long the source was off.
* The units drive the summing node directly. A cascode would put a node
* between unit and summing node that floats up while the source is off and is
* paid back from the summing node on the next pulse.
* The inner node of a stack floats while its source is off. The upper half
* shares the gate of the lower one, so the node creeps by only a few tenths
* of a volt, but with xns_off at 2u it still moved the -Iref pulse by +0.6 fC
* and raised the spread over runs of 1 to 16 clocks from 0.04 to 0.16 nA
* (dac_pulse and dac_runs, worst of tt, ss_cold and ff_hot). A switch holding
* the node cut the turn-off tail of every pulse and moved each polarity by 24
* to 40 fC (dac_pulse, tt). The node is left alone, and a weaker xns_off
* lengthens the -Iref tail instead.
* A dummy set in antiphase dumps its current to the rails. At every edge one
* set of units loses its channel while the other gains one, so the gate charge
* drawn from vbn and vbp cancels instead of bending the DAC pulses.

* nMOS off level, two unit diodes and a follower
xoffn_ia offn_g vbp offn_i_mid vdda sg13_hv_pmos w=2.25u l=7.5u $ unit, 0.25 uA into the diodes
xoffn_ib offn_i_mid vbp vdda vdda sg13_hv_pmos w=2.25u l=7.5u  $ unit
xoffn_d1a offn_g offn_g offn_d1_mid vss sg13_hv_nmos w=1.5u l=10u $ unit diode
xoffn_d1b offn_d1_mid offn_g offn_m vss sg13_hv_nmos w=1.5u l=10u $ unit diode
xoffn_d2a offn_m offn_m offn_d2_mid vss sg13_hv_nmos w=1.5u l=10u $ unit diode
xoffn_d2b offn_d2_mid offn_m vss vss sg13_hv_nmos w=1.5u l=10u $ unit diode
xoffn_f vdda offn_g voffn vss sg13_hv_nmos w=4u l=1u           $ follower, sources the charge that the off switches draw
xoffn_ba voffn vbn offn_b_mid vss sg13_hv_nmos w=1.5u l=10u    $ unit, keeps the follower on
xoffn_bb offn_b_mid vbn vss vss sg13_hv_nmos w=1.5u l=10u      $ unit
xoffn_c voffn vss cap_cmim w=18u l=18u                         $ 0.5 pF, holds voffn through the crowbar of a q edge

* pMOS off level, the same upside down
xoffp_ia offp_g vbn offp_i_mid vss sg13_hv_nmos w=1.5u l=10u   $ unit
xoffp_ib offp_i_mid vbn vss vss sg13_hv_nmos w=1.5u l=10u      $ unit
xoffp_d1a offp_g offp_g offp_d1_mid vdda sg13_hv_pmos w=2.25u l=7.5u $ unit diode
xoffp_d1b offp_d1_mid offp_g offp_m vdda sg13_hv_pmos w=2.25u l=7.5u $ unit diode
xoffp_d2a offp_m offp_m offp_d2_mid vdda sg13_hv_pmos w=2.25u l=7.5u $ unit diode
xoffp_d2b offp_d2_mid offp_m vdda vdda sg13_hv_pmos w=2.25u l=7.5u $ unit diode
xoffp_f vss offp_g voffp vdda sg13_hv_pmos w=8u l=1u           $ follower, twice the nMOS width for the same drive
xoffp_ba voffp vbp offp_b_mid vdda sg13_hv_pmos w=2.25u l=7.5u $ unit, keeps the follower on
xoffp_bb offp_b_mid vbp vdda vdda sg13_hv_pmos w=2.25u l=7.5u  $ unit
xoffp_c vdda voffp cap_cmim w=18u l=18u                        $ 0.5 pF

* IREF diode, 4 units, on the IREF pin itself
xref1a vbn vbn ref1_mid vss sg13_hv_nmos w=1.5u l=10u          $ unit
xref1b ref1_mid vbn ref_src vss sg13_hv_nmos w=1.5u l=10u      $ unit
xref2a vbn vbn ref2_mid vss sg13_hv_nmos w=1.5u l=10u          $ unit
xref2b ref2_mid vbn ref_src vss sg13_hv_nmos w=1.5u l=10u      $ unit
xref3a vbn vbn ref3_mid vss sg13_hv_nmos w=1.5u l=10u          $ unit
xref3b ref3_mid vbn ref_src vss sg13_hv_nmos w=1.5u l=10u      $ unit
xref4a vbn vbn ref4_mid vss sg13_hv_nmos w=1.5u l=10u          $ unit
xref4b ref4_mid vbn ref_src vss sg13_hv_nmos w=1.5u l=10u      $ unit
xrefs ref_src vdda vss vss sg13_hv_nmos w=6.4u l=1u            $ always-on replica of xns_on, 4/5 of it

* nMOS copy of IREF, 4 units, feeds the pMOS diode
xcpy1a vbp vbn cpy1_mid vss sg13_hv_nmos w=1.5u l=10u          $ unit
xcpy1b cpy1_mid vbn cpy_src vss sg13_hv_nmos w=1.5u l=10u      $ unit
xcpy2a vbp vbn cpy2_mid vss sg13_hv_nmos w=1.5u l=10u          $ unit
xcpy2b cpy2_mid vbn cpy_src vss sg13_hv_nmos w=1.5u l=10u      $ unit
xcpy3a vbp vbn cpy3_mid vss sg13_hv_nmos w=1.5u l=10u          $ unit
xcpy3b cpy3_mid vbn cpy_src vss sg13_hv_nmos w=1.5u l=10u      $ unit
xcpy4a vbp vbn cpy4_mid vss sg13_hv_nmos w=1.5u l=10u          $ unit
xcpy4b cpy4_mid vbn cpy_src vss sg13_hv_nmos w=1.5u l=10u      $ unit
xcpys cpy_src vdda vss vss sg13_hv_nmos w=6.4u l=1u            $ replica of xns_on, 4/5 of it

* pMOS diode, 4 units
xpdi1a vbp vbp pdi1_mid vdda sg13_hv_pmos w=2.25u l=7.5u       $ unit
xpdi1b pdi1_mid vbp pd_src vdda sg13_hv_pmos w=2.25u l=7.5u    $ unit
xpdi2a vbp vbp pdi2_mid vdda sg13_hv_pmos w=2.25u l=7.5u       $ unit
xpdi2b pdi2_mid vbp pd_src vdda sg13_hv_pmos w=2.25u l=7.5u    $ unit
xpdi3a vbp vbp pdi3_mid vdda sg13_hv_pmos w=2.25u l=7.5u       $ unit
xpdi3b pdi3_mid vbp pd_src vdda sg13_hv_pmos w=2.25u l=7.5u    $ unit
xpdi4a vbp vbp pdi4_mid vdda sg13_hv_pmos w=2.25u l=7.5u       $ unit
xpdi4b pdi4_mid vbp pd_src vdda sg13_hv_pmos w=2.25u l=7.5u    $ unit
xpdis pd_src vss vdda vdda sg13_hv_pmos w=12.8u l=1u ng=2      $ replica of xps_on, 4/5 of it

* nMOS source, 5 units, -Iref out of sum while Q is 0
xns_on ns qb vss vss sg13_hv_nmos w=8u l=1u                    $ strong, the pulse starts when ns has settled to vss
xns_off ns q voffn vss sg13_hv_nmos w=1u l=1u                  $ weak, its slower lift makes up for the later turn-on of the stacks
xns1a sum vbn ns1_mid vss sg13_hv_nmos w=1.5u l=10u            $ unit
xns1b ns1_mid vbn ns vss sg13_hv_nmos w=1.5u l=10u             $ unit
xns2a sum vbn ns2_mid vss sg13_hv_nmos w=1.5u l=10u            $ unit
xns2b ns2_mid vbn ns vss sg13_hv_nmos w=1.5u l=10u             $ unit
xns3a sum vbn ns3_mid vss sg13_hv_nmos w=1.5u l=10u            $ unit
xns3b ns3_mid vbn ns vss sg13_hv_nmos w=1.5u l=10u             $ unit
xns4a sum vbn ns4_mid vss sg13_hv_nmos w=1.5u l=10u            $ unit
xns4b ns4_mid vbn ns vss sg13_hv_nmos w=1.5u l=10u             $ unit
xns5a sum vbn ns5_mid vss sg13_hv_nmos w=1.5u l=10u            $ unit
xns5b ns5_mid vbn ns vss sg13_hv_nmos w=1.5u l=10u             $ unit

* pMOS source, 5 units, +Iref into sum while Q is 1
xps_on ps qb vdda vdda sg13_hv_pmos w=16u l=1u ng=2            $ twice the nMOS switch, for the same settling
xps_off ps q voffp vdda sg13_hv_pmos w=4u l=1u                 $ only has to pull ps 0.1 V off vdda to stop the units
xps1a sum vbp ps1_mid vdda sg13_hv_pmos w=2.25u l=7.5u         $ unit
xps1b ps1_mid vbp ps vdda sg13_hv_pmos w=2.25u l=7.5u          $ unit
xps2a sum vbp ps2_mid vdda sg13_hv_pmos w=2.25u l=7.5u         $ unit
xps2b ps2_mid vbp ps vdda sg13_hv_pmos w=2.25u l=7.5u          $ unit
xps3a sum vbp ps3_mid vdda sg13_hv_pmos w=2.25u l=7.5u         $ unit
xps3b ps3_mid vbp ps vdda sg13_hv_pmos w=2.25u l=7.5u          $ unit
xps4a sum vbp ps4_mid vdda sg13_hv_pmos w=2.25u l=7.5u         $ unit
xps4b ps4_mid vbp ps vdda sg13_hv_pmos w=2.25u l=7.5u          $ unit
xps5a sum vbp ps5_mid vdda sg13_hv_pmos w=2.25u l=7.5u         $ unit
xps5b ps5_mid vbp ps vdda sg13_hv_pmos w=2.25u l=7.5u          $ unit

* antiphase dummies, drains on the rails
xnd_on nd q vss vss sg13_hv_nmos w=8u l=1u                     $ matches xns_on
xnd_off nd qb voffn vss sg13_hv_nmos w=1u l=1u                 $ matches xns_off
xnd1a vdda vbn nd1_mid vss sg13_hv_nmos w=1.5u l=10u           $ matches xns
xnd1b nd1_mid vbn nd vss sg13_hv_nmos w=1.5u l=10u             $ matches xns
xnd2a vdda vbn nd2_mid vss sg13_hv_nmos w=1.5u l=10u           $ matches xns
xnd2b nd2_mid vbn nd vss sg13_hv_nmos w=1.5u l=10u             $ matches xns
xnd3a vdda vbn nd3_mid vss sg13_hv_nmos w=1.5u l=10u           $ matches xns
xnd3b nd3_mid vbn nd vss sg13_hv_nmos w=1.5u l=10u             $ matches xns
xnd4a vdda vbn nd4_mid vss sg13_hv_nmos w=1.5u l=10u           $ matches xns
xnd4b nd4_mid vbn nd vss sg13_hv_nmos w=1.5u l=10u             $ matches xns
xnd5a vdda vbn nd5_mid vss sg13_hv_nmos w=1.5u l=10u           $ matches xns
xnd5b nd5_mid vbn nd vss sg13_hv_nmos w=1.5u l=10u             $ matches xns
xpd_on pd q vdda vdda sg13_hv_pmos w=16u l=1u ng=2             $ matches xps_on
xpd_off pd qb voffp vdda sg13_hv_pmos w=4u l=1u                $ matches xps_off
xpd1a vss vbp pd1_mid vdda sg13_hv_pmos w=2.25u l=7.5u         $ matches xps
xpd1b pd1_mid vbp pd vdda sg13_hv_pmos w=2.25u l=7.5u          $ matches xps
xpd2a vss vbp pd2_mid vdda sg13_hv_pmos w=2.25u l=7.5u         $ matches xps
xpd2b pd2_mid vbp pd vdda sg13_hv_pmos w=2.25u l=7.5u          $ matches xps
xpd3a vss vbp pd3_mid vdda sg13_hv_pmos w=2.25u l=7.5u         $ matches xps
xpd3b pd3_mid vbp pd vdda sg13_hv_pmos w=2.25u l=7.5u          $ matches xps
xpd4a vss vbp pd4_mid vdda sg13_hv_pmos w=2.25u l=7.5u         $ matches xps
xpd4b pd4_mid vbp pd vdda sg13_hv_pmos w=2.25u l=7.5u          $ matches xps
xpd5a vss vbp pd5_mid vdda sg13_hv_pmos w=2.25u l=7.5u         $ matches xps
xpd5b pd5_mid vbp pd vdda sg13_hv_pmos w=2.25u l=7.5u          $ matches xps
.ends dac
