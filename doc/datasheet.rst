mahcurrentadc datasheet
=======================

mahcurrentadc is the gas-sensor channel of a safety-monitor chip in IHP
SG13G2. It holds the working electrode (WE) of an electrochemical sensor at
VREF, takes the sensor current of up to +-1 uA and gives a 12-bit code for it
every 4096 clocks of a 1 MHz clock. The analog part runs from vdda (2.7 to
3.6 V) and the logic from vddd (1.08 to 1.32 V), over -40 to 85 C.

How it works
------------
A class-AB potentiostat current conveyor keeps WE at VREF with a cascoded
single-stage amplifier and an nMOS/pMOS follower pair. The pair splits the
sensor current by polarity into two branches, and low-voltage cascode
mirrors copy each branch 1:1 into the summing node of the modulator.

The modulator is a first-order continuous-time delta-sigma loop. The
summing node is the virtual ground of an integrator (a folded-cascode OTA
with a 5 pF cap_cmim, Cint). A clocked comparator with a two-phase static
latch decides on the integrator's output at every falling CLK edge, and its
output q switches the feedback DAC, which puts +Iref into the summing node
while q is 1 and takes Iref out of it while q is 0. Iref is 1.25 uA, a 5:4
copy of the 1 uA bench reference on the IREF pin. The DAC switches its
current sources at their sources under constant gate bias, so that the
switching charge stays off their gates. A level-down inverter brings q into the core
domain, where a frame timer and a counting decimator count the ones.

The loop forces the mean DAC current to cancel the sensor current, so the
ones density is

    D = (1 + Iin / Iref) / 2

and the code of a 4096-clock frame is 4096 D, held at 4095 for a frame of
only ones. For example, +0.5 uA gives D = 0.7 and a code near 2867, and
+-1 uA gives codes near 3686 and 410. A code is refreshed every 4.096 ms.

A clock generator makes the comparator's non-overlapping phases from CLK,
and a bias network takes every gate line from the IREF pin. The modulator
core (integrator, comparator, DAC and bias) is drawn, and its extraction is
what the density and DAC figures below were simulated on.

Pins
----
The analog channel (analog/channel.spice) ends at q, the bit stream at core
level. The logic (rtl/channel_logic.sv) takes q as bit_in and drives code
and valid.

.. list-table:: Channel
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdda
     - supply
     - analog supply, 2.7 to 3.6 V
   * - vddd
     - supply
     - core supply of the clock generator's input, the level-down and the logic, 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - we
     - analog
     - working electrode of the sensor, held at VREF
   * - vref
     - analog input
     - reference of the conveyor and the integrator, 1.2 V, no DC current
   * - iref
     - analog input
     - 1 uA reference current into the DAC's diode (the line vbn)
   * - clk
     - input
     - 1 MHz clock at core level
   * - q
     - output
     - bit stream at core level, 1 when the DAC puts +Iref into the summing node

.. list-table:: Logic
   :header-rows: 1

   * - pin
     - direction
     - description
   * - clk
     - input
     - the same 1 MHz clock; the rising edge samples bit_in
   * - rst_n
     - input
     - asynchronous reset, active low
   * - bit_in
     - input
     - q of the channel
   * - code[11:0]
     - output
     - ones of the last frame, 0 to 4095
   * - valid
     - output
     - asserted from the first stored frame on

The frame timer asserts the decimator's sto and rst together on the last
clock of every frame of 4096 clocks, so every frame holds exactly 4096 bits
and code changes on that clock. In the comparator bench (extracted
comparator, clock generator and level-down, an ideal CLK edge, inputs at
least 2 mV from the threshold, the level-down's own 10 fF of wire) the
level-down's output changes 31 to 47 ns after the falling CLK edge over the
three corners (clk_out_min_ns and clk_out_max_ns). That is not the timing of
q at the channel's pin: inside the channel the comparator also decides
inputs nearer its threshold, where its latch takes longer, CLK comes from
the core's own driver and q carries the core's load, so q can change later
than 47 ns, the more so at ss_cold, the slowest corner. No run here has
measured q's latest edge at the pin. The decimator samples q half a clock
after the falling edge, and the flow's constraints take bit_in from 21 to 61
ns after it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typical
     - max
     - unit
   * - vdda
     - 2.7
     - 3.3
     - 3.6
     - V
   * - vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - sensor current
     - -1
     -
     - 1
     - uA
   * - CLK frequency
     -
     - 1
     -
     - MHz
   * - IREF
     -
     - 1
     -
     - uA
   * - VREF
     -
     - 1.2
     -
     - V

The sensor is modelled as a Randles cell (1 kOhm solution resistance, 10 nF
double layer, 10 MOhm charge transfer) driven by a current source with
100 MOhm in parallel. Inputs beyond +-1.25 uA drive the density to 0 or 1.

Results
-------
Every figure below comes from the run named at the end of this section.
The tag says what was simulated: schematic (every block a schematic with
estimated wire loads), extracted (the drawn modulator core as its
capacitance-only extraction, the rest schematic), model (the real-number
model with parameters from block runs on the extracted core at that
corner) or logic (RTL, or the logic's layout from the stock flow).

.. list-table:: Conversion
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - tag
   * - ones density error at -0.5 / +0.5 uA, 256 clocks
     - at most 0.02
     - 0.0031 / 0.0047
     - 0.0031 / 0.0047
     - 0.0031 / 0.0047
     - extracted
   * - ones density error at -1 / +1 uA, 256 clocks
     - at most 0.02
     - 0.0023 / 0.0055
     - 0.0023 / 0.0055
     - 0.0023 / 0.0055
     - extracted
   * - ones density error at zero input, 256 clocks
     - at most 0.02
     - 0.0039
     -
     -
     - extracted
   * - INL, 41 steps of 4096 clocks, endpoint fit
     - at most 4 LSB
     - 1.10 LSB
     - 1.20 LSB
     - 1.30 LSB
     - model
   * - INL, 9 steps, charge balance of 256-clock frames, endpoint fit
     - at most 4 LSB
     - 6.27 LSB, missed
     - 8.72 LSB, missed
     - 4.61 LSB, missed
     - extracted (``make inl``)
   * - model density against the transistors', +0.5 uA, 256 clocks
     - at most 0.01
     - 0.0039
     - 0.0039
     - 0
     - model, extracted
   * - zero-input offset current (stretch)
     - at most 1 nA at 85 C
     - -3.60 nA (-3.42 nA at 85 C)
     - -1.61 nA
     - -5.06 nA
     - model
   * - zero-input offset current, charge balance of 256 clocks
     - at most 1 nA at 85 C
     - -9.05 nA
     - -9.00 nA
     - -9.66 nA
     - extracted (``make inl``)
   * - input-referred current noise, 4096-clock count (estimate)
     -
     - 58 pA RMS
     - 53 pA RMS
     - 62 pA RMS
     - schematic

.. list-table:: Blocks
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ff_hot
     - tag
   * - WE shift over -1 to +1 uA
     - at most 2 mV
     - 0.115 mV
     - 0.142 mV
     - 0.126 mV
     - schematic
   * - conveyor offset, sigma of 30 samples
     - at most 3 mV
     - 2.14 mV
     -
     -
     - schematic
   * - conveyor phase margin, Randles cell (worst of +-10 nA, +-1 uA)
     - at least 50 deg
     - 75.3 deg
     - 79.0 deg
     - 73.2 deg
     - schematic
   * - DAC imbalance
     - at most 2 %
     - 0.59 %
     - 0.27 %
     - 0.81 %
     - extracted
   * - DAC imbalance, sigma of 30 samples
     - at most 1 %
     - 0.92 %
     -
     -
     - extracted
   * - integrator phase margin
     - at least 60 deg
     - 81.2 deg
     - 80.9 deg
     - 79.2 deg
     - extracted
   * - summing node's largest excursion at +-1 uA
     - at most 80 mV
     - 65.5 mV
     - 53.6 mV
     - 76.4 mV
     - extracted
   * - bias start-up
     - at most 100 us
     - 10.9 us
     - 10.9 us
     - 10.9 us
     - extracted
   * - vdda current at zero input, 3.3 V
     - at most 65 uA
     - 29.6 uA
     -
     -
     - extracted

.. list-table:: Logic
   :header-rows: 1

   * - figure
     - limit
     - value
     - tag
   * - decimator bench, failed checks of 55696
     - 0
     - 0
     - logic (Verilator)
   * - outputs unknown after reset
     - 0
     - 0
     - logic (Icarus)
   * - routing violations
     - 0
     - 0
     - logic layout
   * - worst setup slack, slow and fast corners, 5 % derate
     - at least 0
     - 438 ns
     - logic layout
   * - worst hold slack, slow and fast corners, 5 % derate
     - at least 0
     - 0.175 ns
     - logic layout

The model's parameters at each corner, from its block runs:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - integrator Cint
     - 5.02 pF
     - 5.52 pF
     - 4.53 pF
   * - OTA DC gain
     - 31900
     - 36100
     - 28600
   * - OTA offset at the summing node
     - 17 uV
     - 5 uV
     - 87 uV
   * - comparator offset, delay after the falling CLK edge
     - 0.38 mV, 37 ns
     - 0.38 mV, 43 ns
     - 0.63 mV, 33 ns
   * - DAC I+ and I-
     - 1.2634 and 1.2560 uA
     - 1.2587 and 1.2553 uA
     - 1.2668 and 1.2567 uA
   * - DAC pulse charge, + and - polarity
     - -0.49 and 0.23 fC
     - -0.44 and 0.35 fC
     - -0.37 and 0.11 fC
   * - DAC pair charge after runs of 1 and 16 clocks
     - -0.32 and -0.80 fC
     - -0.20 and -0.47 fC
     - -0.32 and -0.83 fC
   * - output conductance: conveyor, DAC on + and on -
     - 10 pS, 0.76 and 7.2 nS
     - 13 pS, 1.1 and 8.1 nS
     - 9.2 pS, 0.69 and 6.6 nS

The comparator's offset is found to 0.25 mV, the step of its climbing input.
The zero-input offset current is the input that the channel reads at zero
input, 2.5 uA x (density - 1/2) with Iref at its nominal 1.25 uA, so a
negative figure is a density under one half. The model's offset is half the
DAC's imbalance, 3.7 nA in size at tt (half of 0.59 % of 1.25 uA). The
transistors' is more than twice as large, because the Q stretch also lowers
the density at zero input, which the model does not carry (Open items).

The figures come from ``.ci/run`` (which runs ``make test``) on a clean
clone of commit d2eca97 with an empty HOME, and the noise and the plots from
``make plots`` in that clone after it. The transistors' INL comes from
``make inl`` on commit ed9242b at tt and ss_cold and on commit e4614b6 at
ff_hot, whose blocks are those of d2eca97 (Runs outside CI); the
transistors' zero-input offset is read from the same runs. The signs of the
model's offsets come from the model bench at the three corners on commit
e4614b6, which gave the same magnitudes as CI. The model's figures at
ss_cold and ff_hot are at their corners' own temperatures, and its offset at
85 C is the tt corner run at 85 C, as the stretch row asks.

Noise
-----
ngspice has no periodic noise analysis and its devices are silent in a
transient, so the channel's noise is an estimate from ``.noise`` on the
conveyor at zero input (``benches/conveyor_noise.sp``). The input-referred
current noise, weighted by the sinc response of a 4096-clock count and
integrated from 0.12 Hz to 1.2 MHz, is 58 pA RMS at tt (53 pA at ss_cold
and 62 pA at ff_hot), about 0.1 LSB. The density rises with frequency above
about 25 Hz, because the input pair's voltage noise drives
the sensor's 10 nF double layer, so a brick-wall bandwidth of 122 Hz would
understate it by about 1.5 times. The input pair and the branch mirrors
give most of it. The noise of the modulator core is not included.

Plots
-----
The plots are made by ``make plots`` (``doc/plot_results.py``) from the
runs named under Results and a phase-margin sweep of the conveyor.

.. image:: inl.png

INL of the model after the endpoint fit, 41 steps, each corner.

.. image:: transfer.png

Ones density against input: the model over 4096 clocks and the transistor
chain over 256 clocks.

.. image:: conveyor_pm.png

Phase margin of the conveyor loop with the Randles cell against the sensor
current.

.. image:: core_layout.png

The drawn modulator core: bias, integrator, comparator and DAC.

Sensors
-------
The conveyor's loop holds WE through its amplifier, whose gate node gn
integrates from about 2e4 rad/s up to its GBW of about 2.7e7 rad/s, and
through the follower pair, which charges the sensor's double layer Cdl
with its transconductance (about 9 uS at ff_hot and +10 nA). The solution
resistance Rs gives the loop back its phase above the cell's zero
1/(Rs Cdl). When Rs and Cdl are both small, the loop crosses over below
that zero, where the double layer still integrates, and the margin falls
toward zero. In the nanofarad range the 45-degree line follows Rs^2 Cdl of
about 3e-3 Ohm^2 F. A 20 kOhm resistor across the amplifier's load (design
notes, Porous sensors of a few microfarads under 45 degrees) keeps the
amplifier flat where porous electrodes cross over, so that they hold.

The margin was mapped at ff_hot with ``benches/sensor_map.sp``, the Randles
half of ``conveyor_ac`` with Rs and Cdl as deck parameters (Rct 10 MOhm,
the source's 100 MOhm and the 2 pF pin kept), over 13 values of Rs from
10 Ohm to 10 kOhm and 19 of Cdl from 1 nF to 1 mF, at +10 nA and -1 uA:
494 runs, every one with exactly one unity crossing. ff_hot was the worst
corner of a coarse grid (Rs 10, 100, 1k and 10k, Cdl 1n, 100n, 10u and 1m,
both currents, at tt, ss_cold and ff_hot), with the lowest margin at 15 of
its 32 points and at every point under 20 degrees, because the followers
run at a fixed current and their transconductance falls as the temperature
rises.

.. list-table:: Runs
   :header-rows: 1

   * - run
     - command
     - commit
     - CPU
   * - map, ff_hot
     - ``make sensor-map``
     - ed9242b
     - 19.5 min (13.3 min on two jobs)
   * - coarse grid
     - ``signoff sim signoff/mahcurrentadc.toml sensor_map --corner tt,ss_cold,ff_hot
       --at iin=10n,-1u --at rs=10,100,1k,10k --at cdl=1n,100n,10u,1m``
     - ed9242b
     - 5.1 min

.. list-table:: Smallest Cdl held at 45 degrees at both currents, ff_hot
   :header-rows: 1

   * - Rs
     - smallest Cdl
     - margin there
   * - 10 Ohm
     - 1 uF
     - 55 deg
   * - 18 Ohm
     - 470 nF
     - 47 deg
   * - 32 Ohm
     - 470 nF
     - 58 deg
   * - 56 Ohm
     - 220 nF
     - 54 deg
   * - 100 Ohm
     - 100 nF
     - 49 deg
   * - 180 Ohm
     - 47 nF
     - 48 deg
   * - 320 Ohm
     - 22 nF
     - 50 deg
   * - 560 Ohm
     - 10 nF
     - 53 deg
   * - 1 kOhm
     - 4.7 nF
     - 58 deg
   * - 1.8 kOhm and up
     - 1 nF
     - 48 deg or more

Every larger Cdl on the grid holds as well. The channel therefore holds:

- porous gas-sensor electrodes of 1 uF to 1 mF at any Rs from 10 Ohm (55
  degrees or more over that whole region)
- small electrodes of 1.8 kOhm and more at any Cdl from 1 nF, and of 1 kOhm
  from 4.7 nF
- the specification's cell (1 kOhm, 10 nF) with 73.2 degrees at +10 nA and
  82.4 degrees at -1 uA

It does not hold cells below the line of the table, for example 10 Ohm with
470 nF (40 degrees), 100 Ohm with 47 nF (35 degrees) or 1 kOhm with 1 nF
(30 degrees): small, low-resistance electrodes of tens to hundreds of
nanofarads.

.. image:: sensor_map.png

Phase margin of the conveyor loop over Rs and Cdl at ff_hot, schematic
conveyor, from the map above. The hatched region is under 45 degrees, and
the dashed line is the specification's 50 degrees.

Not run: the full map at tt and ss_cold, sensor currents other than
+10 nA and -1 uA, an Rct below 10 MOhm and the lead's inductance.

The model
---------
The real-number model in model/ is one SystemVerilog module for each block
and a channel module that joins them. Between two falling CLK edges it
integrates the currents into the summing node on Cint: the conveyor's copy
of the input, read from the 41 points of its DC sweep, and the DAC's +I+ or
-I-, each bent by its output conductance through the summing node's
movement (the OTA's offset and vint over its gain). The comparator decides
on vint against VREF plus its offset, and the DAC follows after the
comparator's delay with the edge charge of the polarity that turns on,
which grows with the time that polarity was off.

The ``model`` bench makes every parameter from block runs at its own corner
on the extracted DAC, integrator, comparator and bias: the conveyor's DC
sweep and output conductance, the integrator's gain, offset and Cint, the
comparator's offset (from an input climbing by 0.25 mV a cycle) and delay,
the DAC's currents and the charge of each polarity's pulse
(``benches/dac_pulse.sp``), its pair charge against run length
(``benches/dac_runs.sp``) and its output conductance. It then converts 41
steps across +-1 uA, 4096 clocks each, and a zero-input record of 65536
clocks for the offset.

Every conversion of the model also gives the density from its charge
balance. Over a frame of N clocks that starts and ends in the middle of
clocks in the same DAC state, every charge into the summing node ends on
Cint, so N T Iin = (2 count - N) Iref T + Cint (dvint - dsum), which
resolves far below one count. ``tests/model_test.tcl`` checks it with ideal
parameters at +-0.3173 and +-0.8111 uA, where it meets the ideal density
within 1e-6 while the count alone does not. The balance deck of the whole
channel (``benches/balance.sp``) reads its transistors the same way.

Open items
----------
The comparator holds Q high 6.1 ns longer than a clock at tt (4.4 to 9.1 ns
over the corners), so every pair of DAC pulses leaves about 16 fC in the
summing node, and the transistors' charge-balance densities bow by several
LSB between the ends (INL above), while the model, which takes one delay for
both edges, reads about 1 LSB. The zero-input offset current misses the
stretch goal of 1 nA at 85 C: -3.42 nA at tt through the model and -9.05 to
-9.66 nA on the transistors. It has two causes. The DAC's imbalance of 0.27
to 0.81 % is far above the 0.04 % that the offset budget gives it (it meets
its own limit of 2 %), and it is nearly all of the model's figure. The Q
stretch lowers the density at zero input, where the DAC state changes most
often, and gives most of the rest. The DAC's imbalance sigma rose with the
restack to 0.92 % at tt (30 samples) and reads just over 1 % at -40 C. CI
takes more CPU time than its 80-minute ceiling, nearly all of it in
whole-channel transient runs. The reasons and best figures are kept in
``signoff/pending``.
