* feedback DAC, +-1.25 uA switched at the sources
.subckt dac vdda vss sum q qb vbn vbp

* The unit is 0.25 uA, nMOS 1.5u/20u and pMOS 2.25u/15u, both about 0.3 V over
* threshold. Long units keep each 5:4 ratio near 0.5 % sigma. Every unit is its
* own instance so that mismatch draws per unit.

* Each source has its own source node, pulled to its rail by a strong switch
* while it is on and to an off level 0.9 to 1 V away by a weaker one while it
* is off. Both switches of a node are driven from qb and q, and the node of
* the other polarity is the mirror image, so the + and - pulses lose the same
* time at their edges and a pulse pair leaves under 0.4 fC in the summing
* node. An off node is never left floating, so its charge does not depend on
* how long the source was off.
* The units drive the summing node directly. A cascode would put a node
* between unit and summing node that floats up while the source is off and is
* paid back from the summing node on the next pulse.
* A dummy set in antiphase dumps its current to the rails. At every edge one
* set of units loses its channel while the other gains one, so the gate charge
* drawn from vbn and vbp cancels instead of bending the DAC pulses.

* nMOS off level, two unit diodes and a follower
xoffn_i offn_g vbp vdda vdda sg13_hv_pmos w=2.25u l=15u        $ unit, 0.25 uA into the diodes
xoffn_d1 offn_g offn_g offn_m vss sg13_hv_nmos w=1.5u l=20u    $ unit diode
xoffn_d2 offn_m offn_m vss vss sg13_hv_nmos w=1.5u l=20u       $ unit diode
xoffn_f vdda offn_g voffn vss sg13_hv_nmos w=4u l=1u           $ follower, sources the charge that the off switches draw
xoffn_b voffn vbn vss vss sg13_hv_nmos w=1.5u l=20u            $ unit, keeps the follower on
xoffn_c voffn vss cap_cmim w=18u l=18u                         $ 0.5 pF, holds voffn through the crowbar of a q edge

* pMOS off level, the same upside down
xoffp_i offp_g vbn vss vss sg13_hv_nmos w=1.5u l=20u           $ unit
xoffp_d1 offp_g offp_g offp_m vdda sg13_hv_pmos w=2.25u l=15u  $ unit diode
xoffp_d2 offp_m offp_m vdda vdda sg13_hv_pmos w=2.25u l=15u    $ unit diode
xoffp_f vss offp_g voffp vdda sg13_hv_pmos w=8u l=1u           $ follower, twice the nMOS width for the same drive
xoffp_b voffp vbp vdda vdda sg13_hv_pmos w=2.25u l=15u         $ unit, keeps the follower on
xoffp_c vdda voffp cap_cmim w=18u l=18u                        $ 0.5 pF

* IREF diode, 4 units, on the IREF pin itself
xref1 vbn vbn ref_src vss sg13_hv_nmos w=1.5u l=20u            $ unit
xref2 vbn vbn ref_src vss sg13_hv_nmos w=1.5u l=20u            $ unit
xref3 vbn vbn ref_src vss sg13_hv_nmos w=1.5u l=20u            $ unit
xref4 vbn vbn ref_src vss sg13_hv_nmos w=1.5u l=20u            $ unit
xrefs ref_src vdda vss vss sg13_hv_nmos w=6.4u l=1u            $ always-on replica of xns_on, 4/5 of it

* nMOS copy of IREF, 4 units, feeds the pMOS diode
xcpy1 vbp vbn cpy_src vss sg13_hv_nmos w=1.5u l=20u            $ unit
xcpy2 vbp vbn cpy_src vss sg13_hv_nmos w=1.5u l=20u            $ unit
xcpy3 vbp vbn cpy_src vss sg13_hv_nmos w=1.5u l=20u            $ unit
xcpy4 vbp vbn cpy_src vss sg13_hv_nmos w=1.5u l=20u            $ unit
xcpys cpy_src vdda vss vss sg13_hv_nmos w=6.4u l=1u            $ replica of xns_on, 4/5 of it

* pMOS diode, 4 units
xpdi1 vbp vbp pd_src vdda sg13_hv_pmos w=2.25u l=15u           $ unit
xpdi2 vbp vbp pd_src vdda sg13_hv_pmos w=2.25u l=15u           $ unit
xpdi3 vbp vbp pd_src vdda sg13_hv_pmos w=2.25u l=15u           $ unit
xpdi4 vbp vbp pd_src vdda sg13_hv_pmos w=2.25u l=15u           $ unit
xpdis pd_src vss vdda vdda sg13_hv_pmos w=12.8u l=1u           $ replica of xps_on, 4/5 of it

* nMOS source, 5 units, -Iref out of sum while Q is 0
xns_on ns qb vss vss sg13_hv_nmos w=8u l=1u                    $ strong, the pulse starts when ns has settled to vss
xns_off ns q voffn vss sg13_hv_nmos w=2u l=1u                  $ only has to lift ns by 0.1 V to stop the units
xns1 sum vbn ns vss sg13_hv_nmos w=1.5u l=20u                  $ unit
xns2 sum vbn ns vss sg13_hv_nmos w=1.5u l=20u                  $ unit
xns3 sum vbn ns vss sg13_hv_nmos w=1.5u l=20u                  $ unit
xns4 sum vbn ns vss sg13_hv_nmos w=1.5u l=20u                  $ unit
xns5 sum vbn ns vss sg13_hv_nmos w=1.5u l=20u                  $ unit

* pMOS source, 5 units, +Iref into sum while Q is 1
xps_on ps qb vdda vdda sg13_hv_pmos w=16u l=1u                 $ twice the nMOS switch, for the same settling
xps_off ps q voffp vdda sg13_hv_pmos w=4u l=1u                 $ as xns_off
xps1 sum vbp ps vdda sg13_hv_pmos w=2.25u l=15u                $ unit
xps2 sum vbp ps vdda sg13_hv_pmos w=2.25u l=15u                $ unit
xps3 sum vbp ps vdda sg13_hv_pmos w=2.25u l=15u                $ unit
xps4 sum vbp ps vdda sg13_hv_pmos w=2.25u l=15u                $ unit
xps5 sum vbp ps vdda sg13_hv_pmos w=2.25u l=15u                $ unit

* antiphase dummies, drains on the rails
xnd_on nd q vss vss sg13_hv_nmos w=8u l=1u                     $ matches xns_on
xnd_off nd qb voffn vss sg13_hv_nmos w=2u l=1u                 $ matches xns_off
xnd1 vdda vbn nd vss sg13_hv_nmos w=1.5u l=20u                 $ matches xns
xnd2 vdda vbn nd vss sg13_hv_nmos w=1.5u l=20u                 $ matches xns
xnd3 vdda vbn nd vss sg13_hv_nmos w=1.5u l=20u                 $ matches xns
xnd4 vdda vbn nd vss sg13_hv_nmos w=1.5u l=20u                 $ matches xns
xnd5 vdda vbn nd vss sg13_hv_nmos w=1.5u l=20u                 $ matches xns
xpd_on pd q vdda vdda sg13_hv_pmos w=16u l=1u                  $ matches xps_on
xpd_off pd qb voffp vdda sg13_hv_pmos w=4u l=1u                $ matches xps_off
xpd1 vss vbp pd vdda sg13_hv_pmos w=2.25u l=15u                $ matches xps
xpd2 vss vbp pd vdda sg13_hv_pmos w=2.25u l=15u                $ matches xps
xpd3 vss vbp pd vdda sg13_hv_pmos w=2.25u l=15u                $ matches xps
xpd4 vss vbp pd vdda sg13_hv_pmos w=2.25u l=15u                $ matches xps
xpd5 vss vbp pd vdda sg13_hv_pmos w=2.25u l=15u                $ matches xps
.ends dac
