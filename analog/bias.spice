* bias lines for the cascodes and the amplifier tails
.subckt bias vdda vss vbn vbp vcn vcp vtn vtp

* Every line is mirrored from vbn, with no amplifier or loop inside, so the
* network comes up by charging alone once IREF flows. The tail lines vtn and
* vtp are separate from the DAC's own vbn and vbp so that the comparator's
* switching tail does not kick the DAC gates.

* tail line vtp, 1 uA
xtp_ina vtp vbn tp_in_mid vss sg13_hv_nmos w=6u l=10u           $ 4 units from vbn
xtp_inb tp_in_mid vbn vss vss sg13_hv_nmos w=6u l=10u
xtp_da vtp vtp tp_d_mid vdda sg13_hv_pmos w=12u l=10u ng=2      $ 4 pMOS units, diode
xtp_db tp_d_mid vtp vdda vdda sg13_hv_pmos w=12u l=10u ng=2

* tail line vtn, 1 uA
xtn_ina vtn vtp tn_in_mid vdda sg13_hv_pmos w=12u l=10u ng=2    $ 4 units from vtp
xtn_inb tn_in_mid vtp vdda vdda sg13_hv_pmos w=12u l=10u ng=2
xtn_da vtn vtn tn_d_mid vss sg13_hv_nmos w=6u l=10u             $ 4 nMOS units, diode
xtn_db tn_d_mid vtn vss vss sg13_hv_nmos w=6u l=10u

* nMOS cascode gate, unit current into a weak diode
xcn_ina vcn vtp cn_in_mid vdda sg13_hv_pmos w=3u l=10u          $ unit
xcn_inb cn_in_mid vtp vdda vdda sg13_hv_pmos w=3u l=10u
xcn_da vcn vcn cn_d_mid1 vss sg13_hv_nmos w=0.5u l=10u          $ 0.5u/30u in three, 1/4.5 unit W/L, leaves about 0.4 V across a unit under a 1.5u/2u cascode
xcn_db cn_d_mid1 vcn cn_d_mid2 vss sg13_hv_nmos w=0.5u l=10u
xcn_dc cn_d_mid2 vcn vss vss sg13_hv_nmos w=0.5u l=10u

* pMOS cascode gate
xcp_ina vcp vtn cp_in_mid vss sg13_hv_nmos w=1.5u l=10u         $ unit
xcp_inb cp_in_mid vtn vss vss sg13_hv_nmos w=1.5u l=10u
xcp_da vcp vcp cp_d_mid1 vdda sg13_hv_pmos w=0.5u l=10u         $ 0.5u/30u in three, 1/9 unit W/L, same margin on the pMOS side
xcp_db cp_d_mid1 vcp cp_d_mid2 vdda sg13_hv_pmos w=0.5u l=10u
xcp_dc cp_d_mid2 vcp vdda vdda sg13_hv_pmos w=0.5u l=10u

* decoupling
xdec_vbn vbn vss cap_cmim w=36u l=36u                           $ 2 pF, holds the DAC gates through its edges
xdec_vbp vdda vbp cap_cmim w=36u l=36u                          $ 2 pF to vdda, so vbp rides on the supply
xdec_vcn vcn vss cap_cmim w=18u l=18u                           $ 0.5 pF
xdec_vcp vdda vcp cap_cmim w=18u l=18u                          $ 0.5 pF
xdec_vtn vtn vss cap_cmim w=18u l=18u                           $ 0.5 pF
xdec_vtp vdda vtp cap_cmim w=18u l=18u                          $ 0.5 pF
.ends bias
