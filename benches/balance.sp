whole channel, density from the charge balance over a 256-clock frame
.include benches/iref.inc
.include analog/modulator.spice
.include analog/channel.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vref_src 0 1.2
rref vref_src vref 100

.include benches/randles.inc

.include benches/clock.inc

xchannel vdda vddd 0 we vref vbn clk q channel
xwire_q q 0 cparasitic c=20f

.ic v(xchannel.xmodulator.vint)=1.2 v(xchannel.sum)=1.2
.nodeset v(xchannel.xconveyor.gn)=2.1 v(xchannel.xconveyor.gp)=0.5 v(xchannel.xconveyor.shift)=1.25

.param iin = 0
bideal ideal 0 v = 0.5 * (1 + {iin} / 1.25e-6)
* Tighter than the chain's settings, since the balance is only as good as
* the simulator's own charge conservation. No logic runs in this deck.
.option method=trap reltol=1e-4 klu rshunt=1e12
.control
save v(xchannel.q_analog) v(xchannel.xmodulator.vint) v(xchannel.sum) v(vdda) v(ideal)
tran 20n 284u 0 20n

* Every charge into the summing node ends on Cint, so over N clocks
* N T Iin = (2 count - N) Iref T + Cint (dvint - dsum).
* The DAC holds its state from just after a falling CLK edge (integer
* microseconds) to just after the next, and each frame ends in the middle
* of a clock whose state is that of the clock where it starts, so that the
* two half clocks make one whole one. The first start after 12 settling
* clocks with a frame of 256 to 263 clocks that ends in the same state is
* taken: a zero input may hold a pattern of three or more clocks.
let half = v(vdda)[0] / 2
let states = vector(283)
let k = 0
while k lt 283
  let t_mid = (k + 0.5) * 1e-6
  meas tran q_mid find v(xchannel.q_analog) at = $&t_mid
  let states[k] = q_mid gt half
  let k = k + 1
end
let start = 12
let frame = 256
while states[start] ne states[start + frame]
  let frame = frame + 1
  if frame gt 263
    let frame = 256
    let start = start + 1
  end
  if start gt 19
    echo "balance: no frame of 256 to 263 clocks with equal end states"
    quit 1
  end
end
let count = 0
let k = start
while k lt start + frame
  let count = count + states[k]
  let k = k + 1
end
let t_start = (start + 0.5) * 1e-6
let t_end = (start + frame + 0.5) * 1e-6
meas tran vint_start find v(xchannel.xmodulator.vint) at = $&t_start
meas tran vint_end find v(xchannel.xmodulator.vint) at = $&t_end
meas tran sum_start find v(xchannel.sum) at = $&t_start
meas tran sum_end find v(xchannel.sum) at = $&t_end
let cint = 5e-12
let iref = 1.25e-6
let correction = cint * ((vint_end - vint_start) - (sum_end - sum_start)) / (2 * frame * 1e-6 * iref)
let density_count = count / frame
let density_balance = density_count + correction
let density_ideal = v(ideal)[0]
let deviation_lsb = 4096 * (density_balance - density_ideal)
print start frame count density_count density_balance density_ideal deviation_lsb
.endc
.end
