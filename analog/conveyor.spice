* potentiostat current conveyor, class AB
.subckt conveyor vdda vss we we_sense vref isum vbn vbp vcn vcp

* The amplifier has no Miller capacitor. Its only low pole is the 1 pF on the
* gate node gn, which sets GBW near 3e7 rad/s, so the loop through the
* follower pair and the Randles cell crosses over above the cell's zero.

* amplifier tail and input pair, we_sense on the output side
xtail tail vbn vss vss sg13_hv_nmos w=18u l=20u         $ 12 units, 3 uA
xin_ref casc_ref vref tail vss sg13_hv_nmos w=20u l=2u  $ 40 um2 each for 1.1 mV Vt sigma, weak inversion for gm
xin_we casc_we we_sense tail vss sg13_hv_nmos w=20u l=2u $ matches xin_ref

* input cascodes, gate one weak diode above the tail
xcasc_ref load_ref vcasc casc_ref vss sg13_hv_nmos w=10u l=1u  $ wide and short, low Vgs
xcasc_we gn vcasc casc_we vss sg13_hv_nmos w=10u l=1u          $ matches xcasc_ref
xcasc_d vcasc vcasc tail vss sg13_hv_nmos w=0.5u l=20u         $ narrow diode, leaves about 0.2 V across the input pair
xcasc_i vcasc vbp vdda vdda sg13_hv_pmos w=2.25u l=15u         $ unit of the DAC's vbp line

* load mirror, low-voltage cascode in weak inversion for swing up to vdda - 0.2 V
xload_ref load_mid_ref load_ref vdda vdda sg13_hv_pmos w=40u l=2u  $ 80 um2, keeps its share of offset under 0.5 mV
xload_we load_mid_we load_ref vdda vdda sg13_hv_pmos w=40u l=2u    $ matches xload_ref
xlcasc_ref load_ref vcload load_mid_ref vdda sg13_hv_pmos w=20u l=1u  $ wide and short, low Vsg
xlcasc_we gn vcload load_mid_we vdda sg13_hv_pmos w=20u l=1u          $ matches xlcasc_ref
xlcasc_d vcload vcload vdda vdda sg13_hv_pmos w=1u l=5u              $ moderate inversion, 0.17 to 0.22 V across the load over corners
xlcasc_i vcload vbn vss vss sg13_hv_nmos w=1.5u l=20u                 $ unit

* gate node capacitance, sets GBW
xcgate gn vss cap_cmim w=25.8u l=25.8u                  $ 1 pF

* class-AB level shift, a replica of the follower pair at 0.25 uA
xls_src gn vbp vdda vdda sg13_hv_pmos w=2.25u l=15u     $ unit of the DAC's vbp line
xls_n gn gn shift vss sg13_hv_nmos w=12.5u l=1u         $ 5/4 of the nMOS follower, body on vss as there, so Iq = 0.2 uA
xls_p gp gp shift shift sg13_hv_pmos w=25u l=1u         $ 5/4 of the pMOS follower, well on its source as there
xls_snk gp vbn vss vss sg13_hv_nmos w=1.5u l=20u        $ unit

* follower pair on we
xfb_n neg_in gn we vss sg13_hv_nmos w=10u l=1u          $ weak inversion at 0.2 uA, gm 5.7 uS
xfb_p pos_in gp we we sg13_hv_pmos w=20u l=1u           $ well on we, so only the nMOS sees body effect

* negative branch, pMOS low-voltage cascode mirror 1:1
xpm_in1 pm_mid_in neg_in vdda vdda sg13_hv_pmos w=3u l=20u  $ unit
xpm_in2 pm_mid_in neg_in vdda vdda sg13_hv_pmos w=3u l=20u  $ unit
xpm_in3 pm_mid_in neg_in vdda vdda sg13_hv_pmos w=3u l=20u  $ unit
xpm_in4 pm_mid_in neg_in vdda vdda sg13_hv_pmos w=3u l=20u  $ unit
xpm_inc neg_in vcp pm_mid_in vdda sg13_hv_pmos w=12u l=2u   $ cascode, 3u/2u a unit
xpm_out1 pm_mid_out neg_in vdda vdda sg13_hv_pmos w=3u l=20u $ unit
xpm_out2 pm_mid_out neg_in vdda vdda sg13_hv_pmos w=3u l=20u $ unit
xpm_out3 pm_mid_out neg_in vdda vdda sg13_hv_pmos w=3u l=20u $ unit
xpm_out4 pm_mid_out neg_in vdda vdda sg13_hv_pmos w=3u l=20u $ unit
xpm_outc isum vcp pm_mid_out vdda sg13_hv_pmos w=12u l=2u   $ cascode, 3u/2u a unit

* positive branch, nMOS low-voltage cascode mirror 1:1
xnm_in1 nm_mid_in pos_in vss vss sg13_hv_nmos w=1.5u l=20u  $ unit
xnm_in2 nm_mid_in pos_in vss vss sg13_hv_nmos w=1.5u l=20u  $ unit
xnm_in3 nm_mid_in pos_in vss vss sg13_hv_nmos w=1.5u l=20u  $ unit
xnm_in4 nm_mid_in pos_in vss vss sg13_hv_nmos w=1.5u l=20u  $ unit
xnm_inc pos_in vcn nm_mid_in vss sg13_hv_nmos w=6u l=2u     $ cascode, 1.5u/2u a unit
xnm_out1 nm_mid_out pos_in vss vss sg13_hv_nmos w=1.5u l=20u $ unit
xnm_out2 nm_mid_out pos_in vss vss sg13_hv_nmos w=1.5u l=20u $ unit
xnm_out3 nm_mid_out pos_in vss vss sg13_hv_nmos w=1.5u l=20u $ unit
xnm_out4 nm_mid_out pos_in vss vss sg13_hv_nmos w=1.5u l=20u $ unit
xnm_outc isum vcn nm_mid_out vss sg13_hv_nmos w=6u l=2u     $ cascode, 1.5u/2u a unit

* open-sensor load on we
xopen_r we open_mid vss rsil w=0.5u l=1140u             $ 16 kOhm
xopen_c open_mid vss cap_cmim w=115u l=115u             $ 20 pF, zero near 3e6 rad/s with the resistor

* wire loads
xwire_gn gn vss cparasitic c=20f
xwire_gp gp vss cparasitic c=20f
xwire_we we vss cparasitic c=30f
xwire_neg neg_in vss cparasitic c=20f
xwire_pos pos_in vss cparasitic c=20f
xwire_isum isum vss cparasitic c=30f
.ends conveyor
