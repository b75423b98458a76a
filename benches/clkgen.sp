clkgen phase gap and supply current

* supplies
vdda_clk vdda_clk 0 {vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias lines from unit diodes, each unit two series halves
ibn vdda vbn 1u
xbn1a vbn vbn bn1_mid 0 sg13_hv_nmos w=1.5u l=10u
xbn1b bn1_mid vbn 0 0 sg13_hv_nmos w=1.5u l=10u
xbn2a vbn vbn bn2_mid 0 sg13_hv_nmos w=1.5u l=10u
xbn2b bn2_mid vbn 0 0 sg13_hv_nmos w=1.5u l=10u
xbn3a vbn vbn bn3_mid 0 sg13_hv_nmos w=1.5u l=10u
xbn3b bn3_mid vbn 0 0 sg13_hv_nmos w=1.5u l=10u
xbn4a vbn vbn bn4_mid 0 sg13_hv_nmos w=1.5u l=10u
xbn4b bn4_mid vbn 0 0 sg13_hv_nmos w=1.5u l=10u
ibp vbp 0 1u
xbp1a vbp vbp bp1_mid vdda sg13_hv_pmos w=3u l=10u
xbp1b bp1_mid vbp vdda vdda sg13_hv_pmos w=3u l=10u
xbp2a vbp vbp bp2_mid vdda sg13_hv_pmos w=3u l=10u
xbp2b bp2_mid vbp vdda vdda sg13_hv_pmos w=3u l=10u
xbp3a vbp vbp bp3_mid vdda sg13_hv_pmos w=3u l=10u
xbp3b bp3_mid vbp vdda vdda sg13_hv_pmos w=3u l=10u
xbp4a vbp vbp bp4_mid vdda sg13_hv_pmos w=3u l=10u
xbp4b bp4_mid vbp vdda vdda sg13_hv_pmos w=3u l=10u

* core clock
vclk clk_source 0 pulse(0 {vddd} 1u 2n 2n 498n 1u)
rclk clk_source clk 50

xdut vdda_clk vddd 0 clk phi1 phi1b phi2 phi2b vbn vbp clkgen

* routing in the channel
xroute_phi1 phi1 0 cparasitic c=20f
xroute_phi1b phi1b 0 cparasitic c=20f
xroute_phi2 phi2 0 cparasitic c=20f
xroute_phi2b phi2b 0 cparasitic c=20f

* next stage
vinn inn 0 1.2
vinp inp 0 1.205
xcomparator vdda 0 inp inn phi1 phi1b phi2 phi2b q qb vbn vbp comparator
xload_q q 0 cparasitic c=40f
xload_qb qb 0 cparasitic c=40f

* switch thresholds at 100 nA for W/L of 1, as the comparator's minimum switches see them
ithn vdda vtn_probe 100n
xthn vtn_probe vtn_probe 0 0 sg13_hv_nmos w=0.45u l=0.45u
ithp vtp_probe 0 100n
xthp vtp_probe vtp_probe vdda vdda sg13_hv_pmos w=0.45u l=0.45u

.option method=gear reltol=1e-3 klu rshunt=1e12
.save v(vdda) v(phi1) v(phi1b) v(phi2) v(phi2b) v(vtn_probe) v(vtp_probe) i(vdda_clk)

.control
tran 25n 8u
let vtn = v(vtn_probe)[0]
let vtp = v(vtp_probe)[0]

* A switch pair is open while its nMOS gate is below vtn and its pMOS gate
* above vtp. Each gap runs from one pair opening to the other closing, for
* the nMOS switches and the pMOS switches apart, at both CLK edges of
* cycles 5 to 7.
let gaps = 0 * vector(12)
let k = 0
let cycle = 5
while cycle < 8
  let start = cycle * 1e-6 - 100e-9
  let mid = start + 500e-9
  * a failed meas keeps the old value, so each starts from a time that no gap survives
  let phi2_off = -1
  let phi1_on = -1
  let phi2b_off = -1
  let phi1b_on = -1
  let phi1_off = -1
  let phi2_on = -1
  let phi1b_off = -1
  let phi2b_on = -1
  meas tran phi2_off when v(phi2)=$&vtn fall=1 td=$&start
  meas tran phi1_on when v(phi1)=$&vtn rise=1 td=$&start
  meas tran phi2b_off when v(phi2b)=$&vtp rise=1 td=$&start
  meas tran phi1b_on when v(phi1b)=$&vtp fall=1 td=$&start
  meas tran phi1_off when v(phi1)=$&vtn fall=1 td=$&mid
  meas tran phi2_on when v(phi2)=$&vtn rise=1 td=$&mid
  meas tran phi1b_off when v(phi1b)=$&vtp rise=1 td=$&mid
  meas tran phi2b_on when v(phi2b)=$&vtp fall=1 td=$&mid
  let gaps[k] = (phi1_on - phi2_off) * 1e9
  let gaps[k+1] = (phi1b_on - phi2b_off) * 1e9
  let gaps[k+2] = (phi2_on - phi1_off) * 1e9
  let gaps[k+3] = (phi2b_on - phi1b_off) * 1e9
  let k = k + 4
  let cycle = cycle + 1
end
let gap_ns = vecmin(gaps)
let gap_max_ns = vecmax(gaps)
meas tran idda_avg avg i(vdda_clk) from=4u to=8u
let idda_ua = -idda_avg * 1e6
echo "vtn = $&vtn"
echo "vtp = $&vtp"
echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "idda_ua = $&idda_ua"
.endc
.end
