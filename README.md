# mahcurrentadc

mahcurrentadc is the electrochemical gas-sensor channel of a safety-monitor chip
in IHP SG13G2. A class-AB potentiostat current conveyor holds the sensor's
working electrode (WE) at VREF and hands the sensor current to a first-order
continuous-time current-input delta-sigma modulator. A counting decimator turns
4096 bits into a 12-bit code for sensor currents of +-1 uA at a 1 MHz clock.
The analog blocks run from 2.7 to 3.6 V (vdda), the logic from 1.08 to 1.32 V
(vddd), over -40 to 85 C.

```
            vdda (2.7 to 3.6 V)                                                 vddd (1.08 to 1.32 V)

 Randles  we  +-----------+ sum   +------------+ vint +------------+ q, qb  +------------+ q  +-----------+
 cell ------->| conveyor  |------>| integrator |----->| comparator |---+--->| level_down |--->| decimator |--> code[11:0]
              | class AB  |   +-->| OTA, Cint  |      | and latch  |   |    +------------+    +-----------+
 vref 1.2 V ->|           |   |   +------------+      +------------+   |
              +-----------+   |                             ^ phi1,2   |
                              |   +------------+            |          |
 iref 1 uA ---------------------->|    dac     |<-----------+----------+
                              +---| +-1.25 uA  |            |
                                  +------------+      +------------+
                                     vbn, vbp  ------>|    bias    |--> cascode and tail lines
                                                      +------------+
 clk 1 MHz (vddd) ------------------------------> clkgen (level-up, non-overlap) --> phi1, phi2
```

The ones density is D = (1 + Iin/Iref)/2 with Iref = 1.25 uA, so +-1 uA spans
codes 410 to 3686.

## Results

Each figure is tagged with the netlist it comes from. "Extracted" means that
the drawn modulator core (integrator, comparator, DAC and bias, with their
wiring) ran as its capacitance-only extraction; the conveyor, the clock
generator, the level-down and the channel's own wiring stay schematics with
estimated wire loads. "Model" figures come from the real-number model, whose
parameters the model bench takes from block runs at the same corner on the
extracted blocks. Corners are tt, ss_cold (ss, -40 C, 2.7 V, 1.08 V core) and
ff_hot (ff, 85 C, 3.6 V, 1.32 V core).

| row | limit | figure (worst over corners) | where | source |
|---|---|---|---|---|
| conveyor input offset, sigma of 30 samples | at most 3 mV | 2.14 mV | tt | schematic |
| WE shift over -1 to +1 uA | at most 2 mV | 0.142 mV | ss_cold | schematic |
| conveyor phase margin, Randles cell, +-10 nA and +-1 uA | at least 50 deg | 73.2 deg | ff_hot, +10 nA | schematic |
| conveyor phase margin, WE pin open (own row) | at least 30 deg | 46.4 deg | ff_hot | schematic |
| conveyor amplifier GBW (own row) | 2e7 to 5e7 rad/s | 2.71e7 to 2.88e7 rad/s | all corners | schematic |
| conveyor zero-input offset current (own row) | at most 0.2 nA | 0.145 nA | ff_hot | schematic |
| conveyor copy INL, 41 steps, endpoint fit (own row) | at most 1 LSB | 0.10 LSB | ff_hot | schematic |
| conveyor load cascode Vsd at -1 uA (own row) | at least 150 mV | 351 mV | ss_cold | schematic |
| ones density error at +-0.5 uA, 256 clocks | at most 0.02 | 0.0047 | tt, +0.5 uA | extracted core |
| ones density error at 0 and +-1 uA, typical | at most 0.02 | 0.0055 | tt, +1 uA | extracted core |
| ones density error at +-1 uA, every corner | at most 0.02 | 0.0055 | tt, +1 uA | extracted core |
| decimator code against the counted ones, whole channel (own row) | 0 | 0 | tt, +0.5 uA | extracted core and RTL |
| ones density error after power-up, IREF 50 us late, 64 clocks (own row) | at most 0.035 | 0.0125 | tt | extracted core |
| DAC imbalance | at most 2 % | 0.81 % | ff_hot | extracted DAC |
| DAC imbalance, sigma of 30 samples | at most 1 % | 0.92 % | tt | extracted DAC |
| DAC current against 1.25 uA (own row) | at most 1 % | 0.93 % | ff_hot | extracted DAC |
| DAC net charge of a +Iref pulse (own row) | +-0.9 fC | -0.49 fC | tt | extracted DAC |
| DAC net charge of a -Iref pulse (own row) | +-0.9 fC | 0.35 fC | ss_cold | extracted DAC |
| DAC pulse pair charge (own row) | +-0.9 fC | 0.112 fC | ss_cold | extracted DAC |
| DAC current spread over runs of 1 to 16 clocks (own row) | at most 0.42 nA | 0.137 nA | tt | extracted DAC |
| DAC pulse pair charge inside the modulator (own row) | +-0.9 fC | 15.9 fC, missed | tt | extracted core |
| Q held beyond a clock by the comparator (own row) | +-0.36 ns | 6.14 ns, missed | tt | extracted core |
| integrator phase margin with the comparator load | at least 60 deg | 79.2 deg | ff_hot | extracted |
| summing-node excursion at +-1 uA, each DAC state (own rows) | at most 80 mV | 76.4 mV | ff_hot | extracted integrator |
| integrator output current, sink and source (own rows) | at least 4.05 uA | 4.43 uA | ss_cold | extracted integrator |
| bias start-up from the supply ramp | at most 100 us | 10.9 us | every corner | extracted |
| non-overlap gap at the switch thresholds (own rows) | 10 to 40 ns | 12.5 to 23.7 ns | ff_hot, ss_cold | schematic |
| same, ff at -40 C and 3.6 V (own row) | at least 10 ns | 12.7 ns | ff_hot at -40 C | schematic |
| comparator wrong decisions at +-2 and +-5 mV (own row) | 0 | 0 | every corner | extracted comparator |
| vdda current at zero input, 3.3 V, 27 C | at most 65 uA | 29.6 uA | tt | extracted core |
| INL, 41 steps of 4096 clocks, endpoint fit | at most 4 LSB | 1.30 LSB | ff_hot | model |
| model against transistors at +0.5 uA, 256 clocks | at most 0.01 | 0.0039 | tt | model and extracted core |
| zero-input offset current at 85 C (stretch, gates nothing) | at most 1 nA | -3.42 nA, missed | tt at 85 C | model |
| zero-input offset current, 256-clock charge balance (`make inl`) | at most 1 nA at 85 C | -9.66 nA, missed | ff_hot | extracted core |
| decimator bench, failed checks | 0 | 0 |  | RTL and model |
| decimator outputs unknown after reset, Icarus | 0 | 0 |  | RTL |
| routing violations, stock OpenROAD flow | 0 | 0 |  | layout of the logic |
| setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 438 ns and 0.175 ns | | layout of the logic |
| drawn core area (own row) | at most 100000 um2 | 68294 um2 | | layout |
| DRC, LVS and extraction of the five drawn cells | clean, match | clean, match | | layout |

The figures come from `.ci/run` on a clean clone of commit d2eca97 with an
empty HOME, which ran `make test`. `signoff run signoff/mahcurrentadc.toml`
gave SIGNOFF OPEN: every row of the specification was measured and met
except the stretch row offset_current, which is printed and gates nothing,
and the four project rows that fail (the DAC's three charges inside the
modulator and the comparator's Q stretch) stand in `signoff/pending`.
`signoff run signoff/modulator.toml` gave SIGNOFF PASS. The four planted
faults were caught: the conveyor amplifier's swapped inputs (we_shift), a
fifth output unit in the conveyor's positive branch mirror (inl through the
model), a DAC unit wired to its dummy's node in the layout (lvs:dac) and
sto and rst swapped in the decimator (decimator_bench). At tt the whole
channel counted 25, 76, 127, 178 and 229 ones over 256 clocks at -1, -0.5,
0, +0.5 and +1 uA, against 25.6, 76.8, 128, 179.2 and 230.4 for an ideal
modulator. That run took 257.2 minutes of CPU and 43.3 minutes on 8
cores, over the 80 minutes of CPU that CI allows itself (chain_cpu in
`signoff/pending`).

The whole channel's INL on the transistors, from its charge-balance
densities at nine inputs (`make inl`, Runs outside CI, not part of CI), is
6.27 LSB at tt, 8.72 LSB at ss_cold and 4.61 LSB at ff_hot: every corner
misses the 4 LSB that the model meets, most of it the comparator's Q
stretch, listed as transistor_inl in `signoff/pending`. The same runs give
the transistors' zero-input offset in the table above, -9.05 nA at tt to
-9.66 nA at ff_hot, against the model's -3.42 nA at 85 C: the offsets are
the input current that the channel reads at zero input, negative for a
ones density under one half, and the Q stretch gives most of the
difference.

Rows still open, with their best figures and reasons, are in `signoff/pending`.
The datasheet (doc/datasheet.rst) gives the same figures by corner, the
noise estimate and the plots.

## Blocks

| block | file | ports |
|---|---|---|
| conveyor | analog/conveyor.spice | vdda vss we we_sense vref isum vbn vbp vcn vcp |
| integrator | analog/integrator.spice | vdda vss sum vref vout vbn vbp vcn vcp |
| comparator | analog/comparator.spice | vdda vss inp inn phi1 phi1b phi2 phi2b q qb vbn vbp |
| dac | analog/dac.spice | vdda vss sum q qb vbn vbp |
| bias | analog/bias.spice | vdda vss vbn vbp vcn vcp vtn vtp |
| clkgen | analog/clkgen.spice | vdda vddd vss clk phi1 phi1b phi2 phi2b vbn vbp |
| level_down | analog/level_down.spice | vddd vss in out |
| modulator | analog/modulator.spice | vdda vss sum vref phi1 phi1b phi2 phi2b q qb vbn vbp vcn vcp |
| channel | analog/channel.spice | vdda vddd vss we vref iref clk q |
| decimator | rtl/decimator.sv | clk rst_n bit_in sto rst code[11:0] valid |
| frame timer | rtl/frame_timer.sv | clk rst_n sto rst |
| logic top | rtl/channel_logic.sv | clk rst_n bit_in code[11:0] valid |
| model | model/*.sv | channel_model: clk restart start_vint start_state iin q |

The IREF pin is the DAC's diode on vbn, so the channel ties its iref pin to
the modulator's and the conveyor's vbn. Every analog device is an sg13_hv MOS,
an rsil or a cap_cmim from the PDK. Every MOS lies inside the range that the
header of the kit's model card gives (L 0.45 to 10 um for nMOS, 0.40 to 10 um
for pMOS, W 0.30 to 10 um a finger): a longer device is a series stack of
separate instances, a wider one has fingers, and `tests/device_range_test.tcl`
checks every netlist and testbench. The unit current source is 0.25 uA: an
nMOS of two 1.5u/10u halves in series on vbn, or a pMOS of two 2.25u/7.5u
(DAC) or 3u/10u (bias lines) halves on vbp. The blocks that stay schematic
(conveyor, clkgen, level_down and the channel's own wiring) carry estimated
wire loads as the PDK's `cparasitic`.

The design is explained in the Design notes, and the reviews of its
architecture and of the changed DAC in the Design review. Runs made outside
CI (crossings of the ranges, power-up orders, over-range recovery, more
chain inputs) are recorded in Runs outside CI. All three are in doc/.

## Layout

The modulator core is drawn: the integrator, the comparator with its latches,
the DAC and the bias, each by a short Magic script in layout/ that places the
PDK's device generators and wires them by hand (four of them share a small
file of drawing helpers, layout/draw.tcl), and the modulator top, which
places the four in a row and wires them over a channel below. A stacked
device is drawn as fingers of one generator device around its shared inner
strip. In the modulator's channel, vss tracks keep q and qb off the bias
lines and the summing node. `make layout` draws them into build/layout/. The
DAC's unit arrays are common-centroid (unit maps in the design notes).

![core layout](doc/core_layout.png)

`signoff/modulator.toml` runs DRC, LVS and extraction on the five drawn cells
and converts a bench current on the extracted core alone. Every deck of
`signoff/mahcurrentadc.toml` that includes one of these cells runs on its
extracted netlist, so the density rows and the DAC rows are extracted figures.
`make doc/core_layout.png` redraws the picture above.

## Running it

The sign-off command `signoff` is a tool this project needs; it is installed on
the design machines and is not part of this repository. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`.

On a fresh machine with the PDK, ngspice, Icarus Verilog, Magic and signoff:

```
make convert IIN=0.5u               # the whole channel on transistors at typical: code of a 256-clock frame
make convert-model IIN=0.5u CORNER=tt   # the model, its parameters from block runs at CORNER: 12-bit code of a 4096-clock frame
make test                           # what CI runs
make crossings                      # the runs that Runs outside CI records
make balance                        # charge-balance densities and the wired DAC charges, outside CI
make inl                            # the transistors' INL at nine inputs and three corners, beside the model's
make conversion                     # 4096-clock conversions at tt on transistors and on the model
make sensor-map                     # the conveyor's phase margin over the sensor's Rs and Cdl, and its plot
make plots                          # the datasheet's plots, after make test
make flow                           # the logic through the stock OpenROAD flow into build/flow
```

`make convert` is the transistor-level conversion (schematic conveyor, clock
generator and level-down, extracted core), about 10 minutes of CPU for 268
clocks when it completes at its first attempt. The chain bench behind it
counts the ones of q in the deck at the rising CLK edges that the decimator
samples; `chain_logic` runs the same channel with the decimator in Icarus
through d_cosim, and its row checks that the two counts agree.

`make convert-model` runs the model bench at one corner: its block
runs (about a minute of CPU), the 41-step INL and the offset, and one
4096-clock conversion at IIN, whose code it prints last.

`make inl` runs the whole channel at nine inputs from -1 to +1 uA at tt,
ss_cold and ff_hot (27 runs of about 10 minutes of CPU each) and prints the
charge-balance densities, their INL after an endpoint fit in LSB of 12
bits and the model's at the same inputs. `make conversion` runs two
4096-clock conversions at tt, at 0 and +1 uA (over an hour of CPU each),
and compares their codes with the model's from the same start.
`make sensor-map` runs the conveyor's loop at ff_hot over a grid of 13
solution resistances (10 Ohm to 10 kOhm) and 19 double layers (1 nF to
1 mF) at +10 nA and -1 uA, about 20 minutes of CPU, and draws
doc/sensor_map.png.

`make plots` installs matplotlib and Pillow, which the plot script imports,
from PyPI into a virtual environment under build/plots/ the first time.

`make test` builds the logic for d_cosim and the layouts, runs the
device-range test, the DAC start-state test, the error-budget tests, the
model's tests and the decimator's cosim test, runs
`signoff run` on `signoff/mahcurrentadc.toml` and `signoff/modulator.toml`,
and checks the first run's results against the error budget. `.ci/run`
installs what is missing, calls `make test` and prints `signoff/pending`.

The limits in `signoff/mahcurrentadc.limits.toml` are the specification's and
are never edited here. Project rows of our own (budget shares, the open-pin
margin, the conveyor's copy linearity and load cascode, the integrator's
output current and summing-node excursion, the DAC's pulse charges alone and
inside the modulator, the comparator's Q stretch, the clock gap, the power-up
conversion, the decimator's code against the counted ones) are in `signoff/mahcurrentadc.toml`.

## Error budget

`tclsh budget/budget.tcl` prints each block's share of the gain error, offset
current, INL and supply current. `make budget-check` compares the worst figure
of each share in `build/signoff/mahcurrentadc/spec/values.csv` with its
allotment, and fails on a missing file, a missing figure or a value it cannot
read. The DAC's pulse pair charge q becomes an INL share of 0.4 x 1 MHz x q
(a tent after the endpoint fit) and an offset share of 0.5 MHz x q. The
integrator's and the count's shares are parts of the model's totals (the
inl and offset_current rows), which the model does not split, so they are
printed as not yet measured.
