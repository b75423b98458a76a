* potentiostat current conveyor, class AB
.subckt conveyor vdda vss we we_sense vref isum vbn vbp vcn vcp

* The amplifier has no Miller capacitor. Its only low pole is the 1 pF on the
* gate node gn, which sets GBW near 3e7 rad/s, so the loop through the
* follower pair and the Randles cell crosses over above the cell's zero.

* The hv model card is valid up to L = 10 um and W = 10 um a finger, so longer
* devices are two series halves (a at the drain), each its own instance for its
* own mismatch draw, and wider ones are fingered with the same total w.

* amplifier tail and input pair, we_sense on the output side
xtaila tail vbn tail_mid vss sg13_hv_nmos w=18u l=10u ng=2    $ 12 units, 3 uA, drain half
xtailb tail_mid vbn vss vss sg13_hv_nmos w=18u l=10u ng=2     $ source half
xin_ref casc_ref vref tail vss sg13_hv_nmos w=20u l=2u ng=2   $ 40 um2 each for 1.1 mV Vt sigma, weak inversion for gm
xin_we casc_we we_sense tail vss sg13_hv_nmos w=20u l=2u ng=2 $ matches xin_ref

* input cascodes, gate one weak diode above the tail
xcasc_ref load_ref vcasc casc_ref vss sg13_hv_nmos w=10u l=1u  $ wide and short, low Vgs
xcasc_we gn vcasc casc_we vss sg13_hv_nmos w=10u l=1u          $ matches xcasc_ref
xcasc_da vcasc vcasc casc_d_mid vss sg13_hv_nmos w=0.5u l=10u  $ narrow diode, leaves about 0.2 V across the input pair
xcasc_db casc_d_mid vcasc tail vss sg13_hv_nmos w=0.5u l=10u   $ source half
xcasc_ia vcasc vbp casc_i_mid vdda sg13_hv_pmos w=2.25u l=7.5u $ unit of the DAC's vbp line, drain half
xcasc_ib casc_i_mid vbp vdda vdda sg13_hv_pmos w=2.25u l=7.5u  $ unit, source half

* load mirror, low-voltage cascode in weak inversion for swing up to vdda - 0.2 V
xload_ref load_mid_ref load_ref vdda vdda sg13_hv_pmos w=40u l=2u ng=4    $ 80 um2, keeps its share of offset under 0.5 mV
xload_we load_mid_we load_ref vdda vdda sg13_hv_pmos w=40u l=2u ng=4      $ matches xload_ref
xlcasc_ref load_ref vcload load_mid_ref vdda sg13_hv_pmos w=20u l=1u ng=2 $ wide and short, low Vsg
xlcasc_we gn vcload load_mid_we vdda sg13_hv_pmos w=20u l=1u ng=2         $ matches xlcasc_ref
xlcasc_d vcload vcload vdda vdda sg13_hv_pmos w=1u l=5u                   $ moderate inversion, 0.17 to 0.22 V across the load over corners
xlcasc_ia vcload vbn lcasc_i_mid vss sg13_hv_nmos w=1.5u l=10u            $ unit, drain half
xlcasc_ib lcasc_i_mid vbn vss vss sg13_hv_nmos w=1.5u l=10u               $ unit, source half

* The resistor across the load mirror's drains cuts the amplifier's DC gain to about
* 1300, so its pole moves up to 2e4 rad/s and a sensor with a few uF and tens of
* Ohm crosses over where the amplifier is flat instead of integrating.
xgain_r load_mid_ref load_mid_we vss rsil w=0.5u l=1425u $ 20 kOhm

* gate node capacitance, sets GBW
xcgate gn vss cap_cmim w=25.8u l=25.8u                  $ 1 pF

* class-AB level shift, a replica of the follower pair at 0.25 uA
xls_srca gn vbp ls_src_mid vdda sg13_hv_pmos w=2.25u l=7.5u   $ unit of the DAC's vbp line, drain half
xls_srcb ls_src_mid vbp vdda vdda sg13_hv_pmos w=2.25u l=7.5u $ unit, source half
xls_n gn gn shift vss sg13_hv_nmos w=12.5u l=1u ng=5          $ 5/4 of the nMOS follower, five of its fingers, body on vss as there, so Iq = 0.2 uA
xls_p gp gp shift shift sg13_hv_pmos w=25u l=1u ng=5          $ 5/4 of the pMOS follower, five of its fingers, well on its source as there
xls_snka gp vbn ls_snk_mid vss sg13_hv_nmos w=1.5u l=10u      $ unit, drain half
xls_snkb ls_snk_mid vbn vss vss sg13_hv_nmos w=1.5u l=10u     $ unit, source half

* follower pair on we
xfb_n neg_in gn we vss sg13_hv_nmos w=10u l=1u ng=4 $ weak inversion at 0.2 uA, gm 5.7 uS, fingers as in xls_n
xfb_p pos_in gp we we sg13_hv_pmos w=20u l=1u ng=4  $ well on we, so only the nMOS sees body effect, fingers as in xls_p

* negative branch, pMOS low-voltage cascode mirror 1:1
xpm_in1a pm_mid_in neg_in pm_in1_mid vdda sg13_hv_pmos w=3u l=10u    $ unit, drain half
xpm_in1b pm_in1_mid neg_in vdda vdda sg13_hv_pmos w=3u l=10u         $ unit, source half
xpm_in2a pm_mid_in neg_in pm_in2_mid vdda sg13_hv_pmos w=3u l=10u    $ unit, drain half
xpm_in2b pm_in2_mid neg_in vdda vdda sg13_hv_pmos w=3u l=10u         $ unit, source half
xpm_in3a pm_mid_in neg_in pm_in3_mid vdda sg13_hv_pmos w=3u l=10u    $ unit, drain half
xpm_in3b pm_in3_mid neg_in vdda vdda sg13_hv_pmos w=3u l=10u         $ unit, source half
xpm_in4a pm_mid_in neg_in pm_in4_mid vdda sg13_hv_pmos w=3u l=10u    $ unit, drain half
xpm_in4b pm_in4_mid neg_in vdda vdda sg13_hv_pmos w=3u l=10u         $ unit, source half
xpm_inc neg_in vcp pm_mid_in vdda sg13_hv_pmos w=12u l=2u ng=4       $ cascode, 3u/2u a unit and a finger
xpm_out1a pm_mid_out neg_in pm_out1_mid vdda sg13_hv_pmos w=3u l=10u $ unit, drain half
xpm_out1b pm_out1_mid neg_in vdda vdda sg13_hv_pmos w=3u l=10u       $ unit, source half
xpm_out2a pm_mid_out neg_in pm_out2_mid vdda sg13_hv_pmos w=3u l=10u $ unit, drain half
xpm_out2b pm_out2_mid neg_in vdda vdda sg13_hv_pmos w=3u l=10u       $ unit, source half
xpm_out3a pm_mid_out neg_in pm_out3_mid vdda sg13_hv_pmos w=3u l=10u $ unit, drain half
xpm_out3b pm_out3_mid neg_in vdda vdda sg13_hv_pmos w=3u l=10u       $ unit, source half
xpm_out4a pm_mid_out neg_in pm_out4_mid vdda sg13_hv_pmos w=3u l=10u $ unit, drain half
xpm_out4b pm_out4_mid neg_in vdda vdda sg13_hv_pmos w=3u l=10u       $ unit, source half
xpm_outc isum vcp pm_mid_out vdda sg13_hv_pmos w=12u l=2u ng=4       $ cascode, 3u/2u a unit and a finger

* positive branch, nMOS low-voltage cascode mirror 1:1
xnm_in1a nm_mid_in pos_in nm_in1_mid vss sg13_hv_nmos w=1.5u l=10u    $ unit, drain half
xnm_in1b nm_in1_mid pos_in vss vss sg13_hv_nmos w=1.5u l=10u          $ unit, source half
xnm_in2a nm_mid_in pos_in nm_in2_mid vss sg13_hv_nmos w=1.5u l=10u    $ unit, drain half
xnm_in2b nm_in2_mid pos_in vss vss sg13_hv_nmos w=1.5u l=10u          $ unit, source half
xnm_in3a nm_mid_in pos_in nm_in3_mid vss sg13_hv_nmos w=1.5u l=10u    $ unit, drain half
xnm_in3b nm_in3_mid pos_in vss vss sg13_hv_nmos w=1.5u l=10u          $ unit, source half
xnm_in4a nm_mid_in pos_in nm_in4_mid vss sg13_hv_nmos w=1.5u l=10u    $ unit, drain half
xnm_in4b nm_in4_mid pos_in vss vss sg13_hv_nmos w=1.5u l=10u          $ unit, source half
xnm_inc pos_in vcn nm_mid_in vss sg13_hv_nmos w=6u l=2u ng=4          $ cascode, 1.5u/2u a unit and a finger
xnm_out1a nm_mid_out pos_in nm_out1_mid vss sg13_hv_nmos w=1.5u l=10u $ unit, drain half
xnm_out1b nm_out1_mid pos_in vss vss sg13_hv_nmos w=1.5u l=10u        $ unit, source half
xnm_out2a nm_mid_out pos_in nm_out2_mid vss sg13_hv_nmos w=1.5u l=10u $ unit, drain half
xnm_out2b nm_out2_mid pos_in vss vss sg13_hv_nmos w=1.5u l=10u        $ unit, source half
xnm_out3a nm_mid_out pos_in nm_out3_mid vss sg13_hv_nmos w=1.5u l=10u $ unit, drain half
xnm_out3b nm_out3_mid pos_in vss vss sg13_hv_nmos w=1.5u l=10u        $ unit, source half
xnm_out4a nm_mid_out pos_in nm_out4_mid vss sg13_hv_nmos w=1.5u l=10u $ unit, drain half
xnm_out4b nm_out4_mid pos_in vss vss sg13_hv_nmos w=1.5u l=10u        $ unit, source half
xnm_outc isum vcn nm_mid_out vss sg13_hv_nmos w=6u l=2u ng=4          $ cascode, 1.5u/2u a unit and a finger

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
