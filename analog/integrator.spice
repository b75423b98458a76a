* continuous-time integrator, folded-cascode OTA with Cint
.subckt integrator vdda vss sum vref vout vbn vbp vcn vcp

* The loop crosses over near 2e7 rad/s, set by the input pair and the load
* capacitor on vout. Fold nodes and the mirror sit above 1e8 rad/s because the
* mirror devices are small and in weak inversion, not long units.

* tail and pMOS input pair, sum is the inverting input
xtail tail vbp vdda vdda sg13_hv_pmos w=48u l=20u          $ 16 units, 4 uA
xin_ref fold_ref vref tail tail sg13_hv_pmos w=20u l=2u     $ weak inversion, gm about 55 uS at 2 uA
xin_sum fold_out sum tail tail sg13_hv_pmos w=20u l=2u      $ matches xin_ref

* folding current sources and cascodes
xsink_ref fold_ref vbn vss vss sg13_hv_nmos w=18u l=20u    $ 12 units, 3 uA, leaves 1 uA for the cascode
xsink_out fold_out vbn vss vss sg13_hv_nmos w=18u l=20u    $ 12 units
xfc_ref mirror vcn fold_ref vss sg13_hv_nmos w=6u l=2u     $ 1.5u/2u a unit at 1 uA
xfc_out vout vcn fold_out vss sg13_hv_nmos w=6u l=2u       $ matches xfc_ref

* top mirror, low-voltage cascode, small so that its pole stays high
xtop_ref top_ref mirror vdda vdda sg13_hv_pmos w=4u l=2u   $ weak inversion at 1 uA, about 40 fF of gate
xtop_out top_out mirror vdda vdda sg13_hv_pmos w=4u l=2u   $ matches xtop_ref
xtc_ref mirror vcp top_ref vdda sg13_hv_pmos w=6u l=1u     $ cascode
xtc_out vout vcp top_out vdda sg13_hv_pmos w=6u l=1u       $ matches xtc_ref

* integrating and load capacitors
xcint vout sum cap_cmim w=57.7u l=57.7u                     $ 5 pF, 0.45 V a clock for 2.25 uA
xcload vout vss cap_cmim w=25.8u l=25.8u                    $ 1 pF, sets the unity-gain frequency
.ends integrator
