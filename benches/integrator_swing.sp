integrator summing node at full scale, and the OTA's output current limit
.include benches/reference.inc

vdda vdda 0 {vdd}
vref vref 0 1.2

* The DAC and the input at full scale, as currents into the summing node over
* 1 us clocks. At -1 uA the sum takes +2.25 uA for one clock (DAC in its +
* state) and -0.25 uA for nine; at +1 uA, the mirror image.
xneg vdda 0 sum_neg vref vint_neg vtn vtp vcn vcp integrator
rdc_neg vint_neg sum_neg 1G
xsum_load_neg sum_neg 0 cparasitic c=60f
xcmp_load_neg vint_neg 0 cparasitic c=30f
ifull_neg 0 sum_neg pwl(0 0 1u 0 1.002u 2.25u 2u 2.25u 2.002u -0.25u
+ 11u -0.25u 11.002u 2.25u 12u 2.25u 12.002u -0.25u
+ 21u -0.25u 21.002u 2.25u 22u 2.25u 22.002u -0.25u
+ 31u -0.25u 31.002u 2.25u 32u 2.25u 32.002u -0.25u 41u -0.25u)

xpos vdda 0 sum_pos vref vint_pos vtn vtp vcn vcp integrator
rdc_pos vint_pos sum_pos 1G
xsum_load_pos sum_pos 0 cparasitic c=60f
xcmp_load_pos vint_pos 0 cparasitic c=30f
ifull_pos sum_pos 0 pwl(0 0 1u 0 1.002u 2.25u 2u 2.25u 2.002u -0.25u
+ 11u -0.25u 11.002u 2.25u 12u 2.25u 12.002u -0.25u
+ 21u -0.25u 21.002u 2.25u 22u 2.25u 22.002u -0.25u
+ 31u -0.25u 31.002u 2.25u 32u 2.25u 32.002u -0.25u 41u -0.25u)

* output current limit, the output held and the summing node driven
xlimit vdda_limit 0 sum_limit vref out_limit vtn vtp vcn vcp integrator
vdda_limit vdda_limit 0 {vdd}
vdrive sum_limit 0 1.2
vhold out_limit 0 1.2

.option method=gear reltol=1e-4
.save v(vref) v(sum_neg) v(sum_pos) v(vint_neg) v(vint_pos) i(vhold) i(vdda_limit)

.control
* The OTA must deliver its largest current wherever vint goes at full
* scale, up to 0.5 V either side of VREF, so the limit is read with the
* output held at VREF and 0.6 V either side. The drive goes 0.4 V past VREF
* each way, and the current at the end of the sweep must be flat.
set source_min = 1e3
set sink_min = 1e3
foreach level 0.6 1.2 1.8
  alter vhold dc = $level
  dc vdrive 0.8 1.6 5m
  let out_current = 1e6 * i(vhold)
  let last = length(out_current) - 1
  let source_end = out_current[0]
  let source_near = out_current[20]
  let sink_end = -out_current[last]
  let sink_near = -out_current[last - 20]
  if abs(source_end / source_near - 1) gt 0.02 or abs(sink_end / sink_near - 1) gt 0.02
    echo "integrator_swing error: output current still growing at the end of the sweep (vout $level V)"
    quit 1
  end
  echo "vout $level V: source $&source_end uA, sink $&sink_end uA"
  if source_end lt $source_min
    set source_min = $&source_end
  end
  if sink_end lt $sink_min
    set sink_min = $&sink_end
  end
  if $level eq 1.2
    let balance = floor(length(out_current) / 2)
    let idda_ua = -1e6 * i(vdda_limit)[balance]
    set idda_held = $&idda_ua
  end
end

tran 2n 41u
let rise_neg = v(sum_neg) - v(vref)
let rise_pos = v(sum_pos) - v(vref)
let fall_neg = -rise_neg
let fall_pos = -rise_pos

* The last three periods, each state from its first edge to the next. The
* DAC's + state pushes the summing node up and its - state down, so each
* state is read in its own direction, and the tail of the other state's
* excursion after an edge is not counted again.
let plus = 0
let minus = 0
foreach start 11e-6 21e-6 31e-6
  let end_one = $start + 1e-6
  let end_all = $start + 10e-6
  meas tran peak_plus max rise_neg from = $start to = $&end_one
  meas tran peak_minus max fall_neg from = $&end_one to = $&end_all
  if peak_plus gt plus
    let plus = peak_plus
  end
  if peak_minus gt minus
    let minus = peak_minus
  end
  meas tran peak_minus max fall_pos from = $start to = $&end_one
  meas tran peak_plus max rise_pos from = $&end_one to = $&end_all
  if peak_plus gt plus
    let plus = peak_plus
  end
  if peak_minus gt minus
    let minus = peak_minus
  end
end
meas tran vint_low min v(vint_neg) from = 11e-6 to = 41e-6
meas tran vint_high max v(vint_pos) from = 11e-6 to = 41e-6
let sum_excursion_plus_mv = 1e3 * plus
let sum_excursion_minus_mv = 1e3 * minus
let iout_source_ua = $source_min
let iout_sink_ua = $sink_min
let idda_ua = $idda_held
print sum_excursion_plus_mv sum_excursion_minus_mv iout_sink_ua iout_source_ua idda_ua vint_low vint_high
.endc
.end
