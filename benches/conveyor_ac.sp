conveyor loop gain by double injection, Randles cell and open pin
.include benches/reference.inc

vdda vdda 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 100

.include benches/randles.inc

* loop broken between we and the amplifier input
vinj sense we dc 0 ac 1
iinj 0 sense dc 0 ac 0
xdut vdda 0 we sense vref isum vbn vbp vcn vcp conveyor
vhold isum 0 1.2

* same conveyor with nothing on the pin
cpin_open we_open 0 2p
vinj_open sense_open we_open dc 0 ac 1
iinj_open 0 sense_open dc 0 ac 0
xopen vdda 0 we_open sense_open vref isum_open vbn vbp vcn vcp conveyor
vhold_open isum_open 0 1.2

* The operating point of the class-AB loop is found only from near its solution;
* without these hints ngspice falls back to a transient start at ss_cold.
.nodeset v(xdut.gn)=2.1 v(xdut.gp)=0.5 v(xdut.shift)=1.25
.nodeset v(xopen.gn)=2.1 v(xopen.gp)=0.5 v(xopen.shift)=1.25

* Sparse slowed down threefold on the stacked conveyor. At ss_cold this bench took
* 40 s of CPU with Sparse and 12.5 s with KLU, for the same figures.
.option klu

.param iin = 0
.control
* a failed operating point turns silently into a transient start; refuse it
op
let we_error = abs(v(we) - v(vref))
if we_error > 0.02
  echo "conveyor_ac: WE is not held at VREF at the operating point"
  quit 1
end

save v(we) v(sense) i(vinj) v(we_open) v(sense_open) i(vinj_open) v(xdut.gn) v(vref)
ac dec 40 0.01 1g
alter vinj ac = 0
alter iinj ac = 1
alter vinj_open ac = 0
alter iinj_open ac = 1
ac dec 40 0.01 1g

* Middlebrook's combination of the voltage and current return ratios
let tv = -ac1.v(we) / ac1.v(sense)
let ti = ac2.i(vinj) / (1 - ac2.i(vinj))
let loop = (tv * ti - 1) / (2 + tv + ti)
let loop_mag = abs(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_mag = 1 fall = 1
meas ac phase_at_crossover find loop_phase when loop_mag = 1 fall = 1
* At 0.01 Hz the loop is flat, so its phase there is a whole number of turns,
* which cph may add; only those turns are taken off.
let turns = floor(loop_phase[0] / 360 + 0.5)
let pm_deg = 180 + phase_at_crossover - 360 * turns
let crossover_rad_s = 2 * pi * crossover

let tv_open = -ac1.v(we_open) / ac1.v(sense_open)
let ti_open = ac2.i(vinj_open) / (1 - ac2.i(vinj_open))
let loop_open = (tv_open * ti_open - 1) / (2 + tv_open + ti_open)
let open_mag = abs(loop_open)
let open_phase = 180 / pi * cph(loop_open)
meas ac crossover_open when open_mag = 1 fall = 1
meas ac phase_open find open_phase when open_mag = 1 fall = 1
let open_turns = floor(open_phase[0] / 360 + 0.5)
let open_pm_deg = 180 + phase_open - 360 * open_turns

* amplifier GBW from its gain to the gate node at 100 kHz
let amp_gain = abs(ac1.v(xdut.gn) / ac1.v(sense))
meas ac amp_at_100k find amp_gain at = 1e5
let gbw_rad_s = amp_at_100k * 2 * pi * 1e5
print pm_deg crossover_rad_s open_pm_deg gbw_rad_s
.endc
.end
