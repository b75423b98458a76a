* continuous-time integrator, folded-cascode OTA with Cint
.subckt integrator vdda vss sum vref vout vbn vbp vcn vcp

* The loop crosses over at 4e7 to 5e7 rad/s (integrator_ac, every corner), set
* by the input pair and the load capacitor on vout. Fold nodes and the mirror
* sit above 1e8 rad/s because the mirror devices are small and in weak
* inversion, not long units.

* Each sink carries exactly the tail current, so the OTA can sink or source
* the whole tail. A smaller sink would cut that to twice the sink less the
* tail. Full scale needs 2.7 uA (2.25 uA through Cint and the ramp of Cload),
* and integrator_swing reads 4.93 to 5.00 uA over the corners.

* tail and pMOS input pair, sum is the inverting input
xtaila tail vbp tail_mid vdda sg13_hv_pmos w=54u l=10u ng=6        $ 18 units, 4.5 uA
xtailb tail_mid vbp vdda vdda sg13_hv_pmos w=54u l=10u ng=6
xin_ref fold_ref vref tail tail sg13_hv_pmos w=80u l=1u ng=8         $ wide and short for gm, 68 mV on sum at full scale (integrator_swing, ff_hot)
xin_sum fold_out sum tail tail sg13_hv_pmos w=80u l=1u ng=8         $ matches xin_ref

* folding current sources and cascodes
xsink_refa fold_ref vbn sink_ref_mid vss sg13_hv_nmos w=27u l=10u ng=3    $ 18 units, 4.5 uA, as the tail
xsink_refb sink_ref_mid vbn vss vss sg13_hv_nmos w=27u l=10u ng=3
xsink_outa fold_out vbn sink_out_mid vss sg13_hv_nmos w=27u l=10u ng=3    $ matches xsink_ref
xsink_outb sink_out_mid vbn vss vss sg13_hv_nmos w=27u l=10u ng=3
xfc_ref mirror vcn fold_ref vss sg13_hv_nmos w=13.5u l=2u ng=2    $ 1.5u/2u a unit at 2.25 uA
xfc_out vout vcn fold_out vss sg13_hv_nmos w=13.5u l=2u ng=2      $ matches xfc_ref

* top mirror, low-voltage cascode, small so that its pole stays high
xtop_ref top_ref mirror vdda vdda sg13_hv_pmos w=9u l=2u          $ weak inversion at 2.25 uA, about 90 fF of gate
xtop_out top_out mirror vdda vdda sg13_hv_pmos w=9u l=2u          $ matches xtop_ref
xtc_ref mirror vcp top_ref vdda sg13_hv_pmos w=13.5u l=1u ng=2    $ cascode
xtc_out vout vcp top_out vdda sg13_hv_pmos w=13.5u l=1u ng=2      $ matches xtc_ref

* integrating and load capacitors
xcint vout sum cap_cmim w=57.7u l=57.7u                     $ 5 pF, 0.45 V a clock for 2.25 uA
xcload vout vss cap_cmim w=25.8u l=25.8u                    $ 1 pF, sets the unity-gain frequency
.ends integrator
