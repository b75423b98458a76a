conveyor loop gain by double injection, Randles cell of any Rs and Cdl
.include benches/reference.inc

vdda vdda 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 100

* Randles cell with the sensor source, on node we
rs vref_src interface {rs}
cdl interface we {cdl}
rct interface we 10Meg
iin interface we dc {iin}
rsensor interface we 100Meg
cpin we 0 2p

* loop broken between we and the amplifier input
vinj sense we dc 0 ac 1
iinj 0 sense dc 0 ac 0
xdut vdda 0 we sense vref isum vbn vbp vcn vcp conveyor
vhold isum 0 1.2

* The operating point of the class-AB loop is found only from near its solution;
* without these hints ngspice falls back to a transient start at ss_cold.
.nodeset v(xdut.gn)=2.1 v(xdut.gp)=0.5 v(xdut.shift)=1.25

.option klu

.param iin = 0
.param rs = 1k
.param cdl = 10n
.control
* a failed operating point turns silently into a transient start; refuse it
op
let we_error = abs(v(we) - v(vref))
if we_error > 0.02
  echo "sensor_map: WE is not held at VREF at the operating point"
  quit 1
end

* A millifarad double layer with 10 MOhm across it has its pole near 2e-5 Hz,
* so the sweep starts at 1 uHz, where the loop is flat again.
save v(we) v(sense) i(vinj)
ac dec 40 1e-6 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1e-6 1g

* Middlebrook's combination of the voltage and current return ratios
let tv = -ac1.v(we) / ac1.v(sense)
let ti = ac2.i(vinj) / (1 - ac2.i(vinj))
let loop = (tv * ti - 1) / (2 + tv + ti)
let loop_mag = abs(loop)
let loop_phase = 180 / pi * cph(loop)
let omega = 2 * pi * real(ac1.frequency)
let points = length(loop_mag)

* The loop is flat at the low end, so its phase there is a whole number of
* turns, which cph may add. Only those turns are taken off, and a start that
* is not flat means that the sweep starts too high.
let turns = floor(loop_phase[0] / 360 + 0.5)
let start_phase = loop_phase[0] - 360 * turns
if abs(start_phase) > 20
  echo "sensor_map: loop phase at the low end is $&start_phase deg, not flat; start the sweep lower"
  quit 1
end
if loop_mag[0] le 1
  echo "sensor_map: loop gain at the low end is under 1, no crossover"
  quit 1
end
if loop_mag[points - 1] ge 1
  echo "sensor_map: loop gain at the high end is over 1, crossover above the sweep"
  quit 1
end

* every unity crossing, either way; the lowest margin among them is printed
let crossings = 0
let pm_deg = 1000
let crossover_rad_s = 0
let index = 1
while index < points
  let below_before = loop_mag[index - 1] lt 1
  let below_after = loop_mag[index] lt 1
  if below_before ne below_after
    let crossings = crossings + 1
    let fraction = -ln(loop_mag[index - 1]) / (ln(loop_mag[index]) - ln(loop_mag[index - 1]))
    let phase = loop_phase[index - 1] + fraction * (loop_phase[index] - loop_phase[index - 1])
    let margin = 180 + phase - 360 * turns
    if margin lt pm_deg
      let pm_deg = margin
      let crossover_rad_s = exp(ln(omega[index - 1]) + fraction * (ln(omega[index]) - ln(omega[index - 1])))
    end
  end
  let index = index + 1
end
if crossings gt 1
  echo "sensor_map: $&crossings unity crossings, the lowest margin is printed"
end

* cell as simulated, so a reader can match every run to its grid point
let rs_ohm = @rs[resistance]
let cdl_f = @cdl[capacitance]
print pm_deg crossover_rad_s crossings rs_ohm cdl_f
.endc
.end
