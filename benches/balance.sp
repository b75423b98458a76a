whole channel, density from the charge balance over a frame of 256 or more clocks
.include benches/channel_bench.inc

.param iin = 0
.param frame_clocks = 256
.csparam frame = {frame_clocks}
.csparam clocks = {frame_clocks + 27}
.csparam tstop = {(frame_clocks + 28) * 1e-6}
* Tighter than the chain's settings, since the balance is only as good as
* the simulator's own charge conservation. No logic runs in this deck.
.option method=trap reltol=1e-4 klu rshunt=1e12
.control
save v(xchannel.q_analog) v(xchannel.xmodulator.vint) v(xchannel.sum) v(vdda) v(ideal)
tran 20n $&tstop 0 20n

* Every charge into the summing node ends on Cint, so over N clocks
* N T Iin = (2 count - N) Iref T + Cint (dvint - dsum).
* The DAC holds its state from just after a falling CLK edge (integer
* microseconds) to just after the next, and each frame ends in the middle
* of a clock whose state is that of the clock where it starts, so that the
* two half clocks make one whole one. The first start after 12 settling
* clocks with a frame of frame_clocks to frame_clocks + 7 clocks that ends
* in the same state is taken: a zero input may hold a pattern of three or
* more clocks.
let half = v(vdda)[0] / 2
let states = vector(clocks)
let k = 0
while k lt clocks
  let t_mid = (k + 0.5) * 1e-6
  meas tran q_mid find v(xchannel.q_analog) at = $&t_mid
  let states[k] = q_mid gt half
  let k = k + 1
end
let start = 12
let span = frame
while states[start] ne states[start + span]
  let span = span + 1
  if span gt frame + 7
    let span = frame
    let start = start + 1
  end
  if start gt 19
    echo "balance: no frame of frame_clocks to frame_clocks + 7 clocks with equal end states"
    quit 1
  end
end
let count = 0
let k = start
while k lt start + span
  let count = count + states[k]
  let k = k + 1
end
let t_start = (start + 0.5) * 1e-6
let t_end = (start + span + 0.5) * 1e-6
meas tran vint_start find v(xchannel.xmodulator.vint) at = $&t_start
meas tran vint_end find v(xchannel.xmodulator.vint) at = $&t_end
meas tran sum_start find v(xchannel.sum) at = $&t_start
meas tran sum_end find v(xchannel.sum) at = $&t_end
let cint = 5e-12
let iref = 1.25e-6
let correction = cint * ((vint_end - vint_start) - (sum_end - sum_start)) / (2 * span * 1e-6 * iref)
let density_count = count / span
let density_balance = density_count + correction
let density_ideal = v(ideal)[0]
let deviation_lsb = 4096 * (density_balance - density_ideal)

* the ones of the frame that the decimator would count, after 12 settling
* clocks, and the DAC's state at the operating point, where a model run starts
let code = 0
let k = 12
while k lt 12 + frame
  let code = code + states[k]
  let k = k + 1
end
let dac_start = v(xchannel.q_analog)[0] gt half
print start span count density_count density_balance density_ideal deviation_lsb code dac_start
.endc
.end
