comparator decisions, delay, skew and supply current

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
* Cycle k (clk rising at k us) decides at k+0.5 us on the value set at k-0.25 us, halfway
* through the previous phi2. The signs alternate, so a right answer toggles q every cycle.
* Cycles 1 and 2 settle the bias at a large negative input, and a 2 mV step follows each
* large input late in the sequence to check recovery from a rail.
vinp inp_source 0 pwl(
+ 0 0.75
+ 2.75u 0.75   2.76u 1.205
+ 3.75u 1.205  3.76u 1.195
+ 4.75u 1.195  4.76u 1.202
+ 5.75u 1.202  5.76u 1.198
+ 6.75u 1.198  6.76u 1.65
+ 7.75u 1.65   7.76u 0.75
+ 8.75u 0.75   8.76u 1.202
+ 9.75u 1.202  9.76u 0.75
+ 10.75u 0.75  10.76u 1.65
+ 11.75u 1.65  11.76u 1.198 )
rinp inp_source inp 10k
vinn inn 0 1.2

xdut vdda_cmp 0 inp inn phi1 phi1b phi2 phi2b q qb vbn vbp comparator
xload_q q 0 cparasitic c=40f
xload_qb qb 0 cparasitic c=40f
xlevel vddd 0 qb out level_down

.option method=gear reltol=1e-3 klu rshunt=1e12
.save v(vdda) v(vddd) v(clk) v(phi1) v(phi2) v(q) v(qb) v(out) v(inp) v(inp_source) i(vdda_cmp)

.control
tran 25n 13.2u
let half = 0.5 * mean(v(vdda))
let core_half = 0.5 * mean(v(vddd))
let opening = 0.1 * mean(v(vdda))

let errors = 0
let out_errors = 0
let delays = 0 * vector(13)
let skews = 0 * vector(13)
let out_delays = 0 * vector(13)
let toggled = 0 * vector(13)
let cycle = 1
while cycle <= 12
  let before = cycle * 1e-6 + 400e-9
  let after = (cycle + 1) * 1e-6
  meas tran input find v(inp_source) at=$&before
  let expected = input gt 1.2
  meas tran q_before find v(q) at=$&before
  meas tran q_after find v(q) at=$&after
  meas tran out_after find v(out) at=$&after
  let bit = q_after gt half
  let out_bit = out_after gt core_half
  if abs(bit - expected) gt 0.5
    let errors = errors + 1
  end
  if abs(out_bit - expected) gt 0.5
    let out_errors = out_errors + 1
  end

  * edge timing, only where q toggled
  * The delay counts from the first tenth of phi2, since phi2 rises as a ramp.
  if abs((q_before gt half) - bit) gt 0.5
    meas tran t_phi1 when v(phi1)=$&half fall=1 td=$&before
    meas tran t_phi2 when v(phi2)=$&opening rise=1 td=$&before
    meas tran t_q when v(q)=$&half cross=1 td=$&t_phi1
    meas tran t_qb when v(qb)=$&half cross=1 td=$&t_phi1
    let delays[cycle] = (max(t_q, t_qb) - t_phi2) * 1e9
    let skews[cycle] = abs(t_q - t_qb) * 1e9
    meas tran t_clk when v(clk)=$&core_half fall=1 td=$&before
    meas tran t_out when v(out)=$&core_half cross=1 td=$&t_clk
    let out_delays[cycle] = (t_out - t_clk) * 1e9
    let toggled[cycle] = 1
  end
  let cycle = cycle + 1
end

meas tran idda_avg avg i(vdda_cmp) from=3u to=13u

* kickback through the 10 kOhm source over one steady cycle
let kick = abs(v(inp) - v(inp_source))
meas tran kick_max max kick from=3.8u to=4.74u
let kick_mv = kick_max * 1e3
let delay_ns = vecmax(delays)
let skew_ns = vecmax(skews)

* core-level output after the falling CLK edge, the timing of the
* decimator's bit_in, over the cycles where it toggled
let clk_out_max_ns = vecmax(out_delays)
let clk_out_min_ns = vecmin(out_delays + 1e6 * (1 - toggled))
let idda_ua = -idda_avg * 1e6
echo "errors = $&errors"
echo "out_errors = $&out_errors"
echo "delay_ns = $&delay_ns"
echo "skew_ns = $&skew_ns"
echo "clk_out_min_ns = $&clk_out_min_ns"
echo "clk_out_max_ns = $&clk_out_max_ns"
echo "idda_ua = $&idda_ua"
echo "kick_mv = $&kick_mv"
.endc
.end
