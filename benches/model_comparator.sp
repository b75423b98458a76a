comparator offset and delay for the channel model

* supplies
vdda_cmp vdda_cmp 0 {vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias lines from unit diodes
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

* clock and phases, with the channel's routing on each phase
vclk clk_source 0 pulse(0 {vddd} 1u 2n 2n 498n 1u)
rclk clk_source clk 50
xclkgen vdda vddd 0 clk phi1 phi1b phi2 phi2b vbn vbp clkgen
xroute_phi1 phi1 0 cparasitic c=20f
xroute_phi1b phi1b 0 cparasitic c=20f
xroute_phi2 phi2 0 cparasitic c=20f
xroute_phi2b phi2b 0 cparasitic c=20f

* input steps
* Cycle k (clk rising at k us) decides at k+0.5 us on the value set at k-0.25 us.
* After two cycles at a large negative input, +-20 mV set the delay, and then
* the input climbs from -2 mV by 0.25 mV a cycle until q turns high.
vinp inp_source 0 pwl(
+ 0 0.75
+ 2.75u 0.75   2.76u 1.22
+ 3.75u 1.22   3.76u 1.18
+ 4.75u 1.18   4.76u 1.198
+ 5.75u 1.198   5.76u 1.19825
+ 6.75u 1.19825   6.76u 1.1985
+ 7.75u 1.1985   7.76u 1.19875
+ 8.75u 1.19875   8.76u 1.199
+ 9.75u 1.199   9.76u 1.19925
+ 10.75u 1.19925   10.76u 1.1995
+ 11.75u 1.1995   11.76u 1.19975
+ 12.75u 1.19975   12.76u 1.2
+ 13.75u 1.2   13.76u 1.20025
+ 14.75u 1.20025   14.76u 1.2005
+ 15.75u 1.2005   15.76u 1.20075
+ 16.75u 1.20075   16.76u 1.201
+ 17.75u 1.201   17.76u 1.20125
+ 18.75u 1.20125   18.76u 1.2015
+ 19.75u 1.2015   19.76u 1.20175
+ 20.75u 1.20175   20.76u 1.202 )
rinp inp_source inp 10k
vinn inn 0 1.2

xdut vdda_cmp 0 inp inn phi1 phi1b phi2 phi2b q qb vbn vbp comparator
xload_q q 0 cparasitic c=40f
xload_qb qb 0 cparasitic c=40f
xlevel vddd 0 qb out level_down

.option method=gear reltol=1e-3 klu rshunt=1e12
.save v(vdda) v(vddd) v(clk) v(q) v(qb)

.control
tran 25n 22.2u
let half = 0.5 * mean(v(vdda))
let core_half = 0.5 * mean(v(vddd))

* delay from the falling CLK edge to q and qb at half supply, both directions
let delays = 0
foreach start 3.2e-6 4.2e-6
  meas tran t_clk when v(clk)=$&core_half fall=1 td=$start
  meas tran t_q when v(q)=$&half cross=1 td=$&t_clk
  meas tran t_qb when v(qb)=$&half cross=1 td=$&t_clk
  let delays = delays + t_q + t_qb - 2 * t_clk
end
let comparator_delay = delays / 4

* the first cycle of the climb that decides high, and none low after it
let first = 0
let wrong = 0
let cycle = 4
while cycle <= 21
  let after = (cycle + 1) * 1e-6
  meas tran q_after find v(q) at=$&after
  let bit = q_after gt half
  if cycle = 4
    let wrong = wrong + bit
  else
    if bit and first = 0
      let first = cycle
    end
    if first > 0 and not bit
      let wrong = wrong + 1
    end
  end
  let cycle = cycle + 1
end
if first > 5 and wrong = 0
  let comparator_offset = 1.198 + (first - 5.5) * 0.25e-3 - 1.2
  print comparator_offset
else
  echo "comparator error: no single threshold in the climb (first $&first, wrong $&wrong)"
end
print comparator_delay
.endc
.end
