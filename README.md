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
estimated wire loads. Corners are tt, ss_cold (ss, -40 C, 2.7 V, 1.08 V
core) and ff_hot (ff, 85 C, 3.6 V, 1.32 V core).

| row | limit | figure (worst over corners) | where | source |
|---|---|---|---|---|
| conveyor input offset, sigma of 30 samples | at most 3 mV | 1.61 mV | tt | schematic |
| WE shift over -1 to +1 uA | at most 2 mV | 0.020 mV | ss_cold | schematic |
| conveyor phase margin, Randles cell, +-10 nA and +-1 uA | at least 50 deg | 69.5 deg | ff_hot, +10 nA | schematic |
| conveyor phase margin, WE pin open (own row) | at least 30 deg | 46.2 deg | ff_hot | schematic |
| conveyor amplifier GBW (own row) | 2e7 to 5e7 rad/s | 2.75e7 to 2.95e7 rad/s | all corners | schematic |
| conveyor copy INL, 41 steps, endpoint fit (own row) | at most 1 LSB | 0.13 LSB | ff_hot | schematic |
| conveyor load cascode Vsd at -1 uA (own row) | at least 150 mV | 345 mV | ss_cold | schematic |
| ones density error at +-0.5 uA, 256 clocks | at most 0.02 | 0.0047 | tt, +0.5 uA | extracted core |
| ones density error at 0 and +-1 uA, typical | at most 0.02 | 0.0039 | tt, 0 | extracted core |
| ones density error at +-1 uA, every corner | at most 0.02 | 0.0055 | ss_cold, +1 uA | extracted core |
| ones density error after power-up, IREF 50 us late, 64 clocks (own row) | at most 0.035 | 0.0125 | tt | extracted core |
| ones density error of the core alone, 64 clocks (own row) | at most 0.035 | 0.0031 | tt | extracted core |
| DAC imbalance | at most 2 % | 0.77 % | ff_hot | extracted DAC |
| DAC imbalance, sigma of 30 samples | at most 1 % | 0.53 % | tt | extracted DAC |
| DAC current against 1.25 uA (own row) | at most 1 % | 0.88 % | ff_hot | extracted DAC |
| DAC net charge of a +Iref pulse (own row) | +-0.9 fC | -0.48 fC | ss_cold | extracted DAC |
| DAC net charge of a -Iref pulse (own row) | +-0.9 fC | 0.076 fC | ff_hot | extracted DAC |
| DAC pulse pair charge (own row) | +-0.9 fC | -0.19 fC | ss_cold | extracted DAC |
| DAC current spread over runs of 1 to 16 clocks (own row) | at most 0.42 nA | 0.19 nA | ss_cold | extracted DAC |
| integrator phase margin with the comparator load | at least 60 deg | 84.3 deg | ff_hot | extracted |
| bias start-up from the supply ramp | at most 100 us | 10.9 us | every corner | extracted |
| non-overlap gap at the switch thresholds (own rows) | 10 to 40 ns | 12.2 to 26.0 ns | ff_hot, ss_cold | schematic |
| same, ff at -40 C and 3.6 V (own row) | at least 10 ns | 12.9 ns | ff_hot at -40 C | schematic |
| comparator wrong decisions at +-2 and +-5 mV (own row) | 0 | 0 | every corner | extracted comparator |
| vdda current at zero input, 3.3 V, 27 C | at most 65 uA | 26.3 uA | tt | extracted core |
| drawn core area (own row) | at most 100000 um2 | 61616 um2 | | layout |
| DRC, LVS and extraction of the five drawn cells | clean, match | clean, match | | layout |
| INL, 41 steps | at most 4 LSB | not measured, the model is not built | | model |
| model against transistors at +0.5 uA | at most 0.01 | not measured | | model |
| zero-input offset current at 85 C (stretch) | at most 1 nA | not measured | | model |
| decimator bench, reset test, flow and slack | | not built | | |

The figures come from `make test` (the CI's command) made on commit e0a930b:
`signoff run signoff/mahcurrentadc.toml` gave SIGNOFF OPEN, with every
failing item in `signoff/pending`, and `signoff run signoff/modulator.toml`
gave SIGNOFF PASS, the planted DAC layout slip caught by LVS. The whole
channel converted at every corner: at -1, -0.5, 0, +0.5 and +1 uA it stored
codes 25, 77, 127, 178 and 230 at tt over 256 clocks, against 25.6, 76.8,
128, 179.2 and 230.4 for an ideal modulator, and 25, 76, 178 and 229 (at
-1, -0.5, +0.5 and +1 uA) at both ss_cold and ff_hot. That `make test` took
68 minutes of CPU and 12.5 minutes on 8 cores; `.ci/run` on a clean clone
of commit 2c7d80a, with the same circuits, took 74 minutes of CPU and 13.3
minutes, with the same three runs retried. A chain run takes about 4.5
minutes of CPU, over the plan's 4-minute target, and 2 of the 13 chain runs
stopped with "timestep too small" once and completed on their retry; both
stand open in `signoff/pending`.

Rows still open, with their best figures and reasons, are in `signoff/pending`.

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

The IREF pin is the DAC's diode on vbn, so the channel ties its iref pin to
the modulator's and the conveyor's vbn. Every analog device is an sg13_hv MOS,
an rsil or a cap_cmim from the PDK. The unit current source is 0.25 uA: an nMOS
of 1.5u/20u on vbn or a pMOS of 2.25u/15u (DAC) or 3u/20u (bias lines) on vbp.
The blocks that stay schematic (conveyor, clkgen, level_down and the channel's
own wiring) carry estimated wire loads as the PDK's `cparasitic`.

The design is explained in the Design notes, and the reviews of its
architecture and of the changed DAC in the Design review. Runs made outside
CI (crossings of the ranges, power-up orders, over-range recovery, more
chain inputs) are recorded in Runs outside CI. All three are in doc/.

## Layout

The modulator core is drawn: the integrator, the comparator with its latches,
the DAC and the bias, each by a short Magic script in layout/ that places the
PDK's device generators and wires them by hand (three of them share a small
file of drawing helpers, layout/draw.tcl), and the modulator top, which
places the four in a row and wires them over a channel below. `make layout`
draws them into build/layout/. The DAC's unit arrays are common-centroid
(unit maps in the design notes).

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
make convert IIN=0.5u   # one conversion of the whole channel at typical; prints the code
make test               # what CI runs
make crossings          # the runs that Runs outside CI records
```

`make test` builds the decimator for d_cosim and the layouts, runs the
error-budget tests and the decimator's cosim test, runs `signoff run` on
`signoff/mahcurrentadc.toml` and `signoff/modulator.toml`, and checks the first
run's results against the error budget. `.ci/run` installs what is missing,
calls `make test` and prints `signoff/pending`.

The limits in `signoff/mahcurrentadc.limits.toml` are the specification's and
are never edited here. Project rows of our own (budget shares, the open-pin
margin, the conveyor's copy linearity and load cascode, the DAC's pulse
charges, the clock gap, the power-up conversion) are in
`signoff/mahcurrentadc.toml`.

## Error budget

`tclsh budget/budget.tcl` prints each block's share of the gain error, offset
current, INL and supply current. `make budget-check` compares the worst figure
of each share in `build/signoff/mahcurrentadc/spec/values.csv` with its
allotment, and fails on a missing file, a missing figure or a value it cannot
read. The DAC's pulse pair charge q becomes an INL share of 0.4 x 1 MHz x q
(a tent after the endpoint fit) and an offset share of 0.5 MHz x q. Shares
that need the behavioural model are printed as not yet measured.
