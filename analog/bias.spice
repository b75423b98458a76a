* bias lines for the cascodes and the amplifier tails
.subckt bias vdda vss vbn vbp vcn vcp vtn vtp

* Every line is mirrored from vbn, with no amplifier or loop inside, so the
* network comes up by charging alone once IREF flows. The tail lines vtn and
* vtp are separate from the DAC's own vbn and vbp so that the comparator's
* switching tail does not kick the DAC gates.

* tail line vtp, 1 uA
xtp_in vtp vbn vss vss sg13_hv_nmos w=6u l=20u         $ 4 units from vbn
xtp_d vtp vtp vdda vdda sg13_hv_pmos w=12u l=20u       $ 4 pMOS units, diode

* tail line vtn, 1 uA
xtn_in vtn vtp vdda vdda sg13_hv_pmos w=12u l=20u      $ 4 units from vtp
xtn_d vtn vtn vss vss sg13_hv_nmos w=6u l=20u          $ 4 nMOS units, diode

* nMOS cascode gate, unit current into a weak diode
xcn_in vcn vtp vdda vdda sg13_hv_pmos w=3u l=20u       $ unit
xcn_d vcn vcn vss vss sg13_hv_nmos w=0.5u l=30u        $ 1/4.5 unit W/L, leaves about 0.4 V across a unit under a 1.5u/2u cascode

* pMOS cascode gate
xcp_in vcp vtn vss vss sg13_hv_nmos w=1.5u l=20u       $ unit
xcp_d vcp vcp vdda vdda sg13_hv_pmos w=0.5u l=30u      $ 1/9 unit W/L, same margin on the pMOS side

* decoupling
xdec_vbn vbn vss cap_cmim w=36u l=36u                  $ 2 pF, holds the DAC gates through its edges
xdec_vbp vdda vbp cap_cmim w=36u l=36u                 $ 2 pF to vdda, so vbp rides on the supply
xdec_vcn vcn vss cap_cmim w=18u l=18u                  $ 0.5 pF
xdec_vcp vdda vcp cap_cmim w=18u l=18u                 $ 0.5 pF
xdec_vtn vtn vss cap_cmim w=18u l=18u                  $ 0.5 pF
xdec_vtp vdda vtp cap_cmim w=18u l=18u                 $ 0.5 pF
.ends bias
