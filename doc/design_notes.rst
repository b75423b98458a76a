Design notes
============

Each entry is a failure met while building the channel, with its cause and
the fix. Figures name the run that showed them.

Randles cell resistors read as milliohms
----------------------------------------
The first ``conveyor_dc`` run at tt gave branch gains of 1e-5 and 1.15 uA out
of the summing node at zero input. The testbench had written Rct and the
sensor's shunt as ``10M`` and ``100M``, which SPICE reads as milliohms, so the
cell shorted WE to the electrolyte. Every bench now writes ``10Meg`` and
``100Meg``.

Summing node held through the VREF pin
--------------------------------------
``conveyor_ac`` first showed the amplifier's phase climbing by 270 degrees
from 10 Hz up, as from a right-half-plane pole. The testbench had held isum at
the VREF pin, so the conveyor's output current returned through the 100 Ohm of
the VREF source into the amplifier's reference input, a positive loop around
the follower. The summing node is now held by a source of its own, as the
integrator's virtual ground returns its current into Cint and not into VREF.
With it the margin is 74 to 84 degrees at tt, ss_cold and ff_hot.

DAC gate charge bends the pulses
--------------------------------
An estimate before the first DAC run: a 1.5u/20u unit holds about 28 fC of
channel charge at 0.25 uA, so a 5-unit source that turns off and on at its
source pushes about 140 fC into vbn at every edge. With vbn recovering through
the IREF diode, the source then loses a charge near 1.25 times that on every
pulse, an error of several tens of nA at half scale, whatever the decoupling.
The DAC therefore carries an antiphase dummy of every source, whose drain goes
to a rail, so that one set of units gains its channel as the other loses it.
The source nodes of both sets are driven rail to rail by inverters, which
holds every off source at a fixed voltage.

DAC net charge per pulse
------------------------
The first ``dac_pulse`` cut its windows where the source node crossed
mid-rail and read about -115 fC on a +Iref pulse and +136 fC on a -Iref pulse
at tt. Those windows mostly measured where the turn-off tail of one source
fell, not what a pulse delivers, because each source's tail lands in the next
window. The bench now reads each polarity from the drain of its own cascode
over eight whole periods of 1010, against the settled currents, and checks
the pair against the summing node alone (1010 against 1100).

With the 3u/20u pMOS units of the bias lines, a pulse pair left +13 fC (tt)
to +23 fC (ff_hot) in the summing node. In throwaway runs, pMOS units of the same W/L
moved the pair through zero: 2.25u/17.5u gave -4.6 to +7.5 fC over the
corners, 2.25u/15u gave -2.2 to -5.3 fC, 1.5u/10u -2.9 fC at tt. The pMOS
unit holds about twice the nMOS unit's channel charge at 3u/20u, and the
difference came back through the drains. The DAC then used 2.25u/15u pMOS
units, and the conveyor's two devices on the DAC's vbp line follow it. A
-Iref pulse carried 0.01 to 0.78 fC beyond its share and a +Iref pulse -2.2
to -6.1 fC. The redesign that brought both inside 0.9 fC is the next entry.

A larger vbn and vbp decoupling (20 pF) changed the pair by under 1 fC, and
removing the antiphase dummies moved it from +13 to -42 fC, so the dummies do
their job and the residue is charge through the drains.

Conveyor operating point at ss_cold
-----------------------------------
``conveyor_ac`` at ss_cold found no crossover at zero and -10 nA input: the
loop gain was 1e-4 at every frequency. ngspice had failed the operating point
and fallen back to a transient start, which left the gate node at 0.8 V with
3.6 uA still flowing through Cdl. The conveyor benches, the chain and the
supply bench now give ``.nodeset`` hints for the gate node, the pMOS gate and
the replica node, and ``conveyor_ac`` refuses an operating point with WE more
than 20 mV from VREF. With the hints the margin at ss_cold is 78 to 85
degrees.

DAC drivers and time-step collapse at ff_hot
--------------------------------------------
``dac_pulse`` and ``startup`` stopped at ff_hot with "timestep too small" on
the source nodes, exactly at Q edges. The 0.45 um drivers swung the shared
source node of ten long units rail to rail in well under a nanosecond at
3.6 V. With 2 um drivers, and replicas in the reference legs lengthened to
match, the node swings in a few nanoseconds and every corner runs through.

Chain simulation time and time-step collapse
--------------------------------------------
The first chain run at tt took 12.5 minutes of CPU at reltol 1e-4, against a
target of 4 minutes, and at reltol 1e-3 it stopped with "timestep too small"
a few nanoseconds after phase edges. Time points sat in bursts at the clock
edges (300 to 700 a period). PSP has no voltage limiting, so after a failed
Newton attempt ngspice restarts from that attempt's last iterate, and one
iterate far past a rail spoils every retry. The first comparator reset its
preamplifier and cleared its gain node every cycle, its latches floated
during the non-overlap gap, and the clock generator made its late edges
through an RC ramp and an inverter chain, so edges landed inside large steps.

The comparator was redrawn with a continuous-time preamplifier and no reset,
ratioed latches with 20 um keepers that are always connected, and about
50 fF on every node that can switch between clock edges. The clock generator
now leaves each phase's active level hard on a CLK edge and returns it
through a long device into 100 fF, so the non-overlap gap is a ramp and
every edge starts on a CLK edge. Its level-up takes clk at the source of one
pull-down, so no core inverter is needed. Both blocks' benches then ran clean
at reltol 1e-3 and 1e-4 at every corner.

Things that did not help, each run on throwaway copies: more Newton
iterations (itl4), more capacitance on vbn, a maximum step larger than the
print step, trtol above 1 with the decimator present (xtrtol 2, 3, 4 and 7
all stopped), and chgtol, vntol or abstol relaxed. The decimator's XSPICE
bridges force trtol to 1, which about doubles the time points (161 a clock
period without it, 322 with it, from chain runs of 30 us).

The chain now runs at reltol 1e-3 with equal print and maximum steps of
25 ns and stops at 299.9 us, just after the store edge at 299.5 us. Runs at
tt and +0.5 uA, each alone on the machine, gave code 178 (density error
0.0047) at every setting that completed, the same code as the first run at
reltol 1e-4:

=====================  ========  ===========================
reltol                 CPU       result
=====================  ========  ===========================
1e-4, first blocks     780 s     completed
1e-3                   307 s     completed
1.5e-3                 279 s     completed
2e-3                   249 s     completed, but at -1 uA it
                                 stopped at 12 us
3e-3                   240 s     completed
5e-3                   24 s      stopped at 35 us
=====================  ========  ===========================

Only 1e-3 has completed every corner and input of a whole sign-off run, so
the chain stays at 5 minutes of CPU, over the 4-minute target, and stands
open.

Comparator and clock generator details
--------------------------------------
- A long cross-coupled pMOS used as the clock delay pulled ``clk_hb`` to
  -0.72 V on the other edge through its channel charge. The cross pair is now
  short (0.45u/2u) and the delay sits in the phase drivers.
- A 1u/0.45u level-up pMOS beat its pull-down at vddd = 1.08 V (0.75 to 0.94
  of its current). At 0.45u/2u the pull-down wins 7.5:1 at ss_cold.
- With 3 fF on the gain node, Newton iterates ran below vss on late
  decisions. The gain, decision and master nodes now carry capacitance.
- The slave, opening on a slow phase edge, flipped the master through its
  weak keeper by charge sharing. A buffer outside the keeper loop now drives
  the slave.
- Minimum-length slave keepers let the slave flip within one 5 ns step while
  the master moved in phi1. The keepers are 20 um long and ``s`` has 50 fF.
- With ramped phases ``s`` swings slowly, and a heavy keeper on ``sb`` gave
  1.3 to 1.6 ns of q to qb skew. The keeper now hangs on q, and both outputs
  follow ``sb`` one small stage apart (0.3 to 0.4 ns).
- Strong slave drivers fed from slowly moving master nodes drew 5 to 9 uA.
  They now follow a squaring stage and are weaker.
- A regenerative latch sampled at the end of phi1 kicked 265 mV back into
  its input through 10 kOhm and misread. It was dropped for the
  continuous-time preamplifier.

Start-up bench forward-biased the DAC
-------------------------------------
The first ``startup`` run drew 0.5 mA at t = 0. The testbench held the summing
node at 1.2 V while vdda was still 0 V, which forward-biased the DAC's pMOS
cascode drain into its well. The held node now ramps with the supply, as the
integrator would hold it.

Time step collapse with a long maximum step
-------------------------------------------
``startup`` stopped at 63 us with "timestep too small" whenever the maximum
step of ``tran`` was set above the print step (20 ns against 10 ns). With the
two equal the run completes. Every deck now gives ``tran`` equal steps.

Integrator railed at the operating point
----------------------------------------
The integrator has no DC path, so the operating point put vint at a rail and
the summing node at 3.1 V, and the chain needed about 30 us to recover. The
chain and supply testbenches now set ``.ic`` on vint and the summing node at
VREF, which ngspice holds only while it finds the operating point.

Pin strap from IREF to the diode
--------------------------------
The IREF pin and the gate line vbn are one net inside the DAC, but both are
ports. The kit's ``Rparasitic`` wire model is not accepted by the sign-off
netlist check, so a one-square rsil strap joins them.

Error budget over its own total
-------------------------------
The shares of the equivalent input error (5, 3, 12.5, 10 and 9.8 nA) add to
40.3 nA against a total of 40 nA, because one count in 256 of the 2.5 uA span
is 9.77 nA. The budget script prints the overrun. Both stay inside the
50 nA of the density rows.

Decimator in ngspice
--------------------
Four traps were met while running the decimator through d_cosim:

- A missing ``build/decimator`` makes ngspice wait for ever instead of
  failing, so the cosim test checks that the build exists and is newer than
  the RTL before it starts.
- rst_n low from time 0 never reset the logic, because Icarus sees no edge on
  an input that starts low. rst_n now starts high and falls at 0.1 us.
- An unknown output of Icarus reaches ngspice as 0, so a 0 does not prove a
  reset. The test's first frame depends on rst_n alone, and the chain reads
  -1 until valid is set.
- A reversed vector binding runs without an error. The test uses codes that
  differ when the binding is reversed.

DAC pulse charge: cascode nodes and settling tails
--------------------------------------------------
With the cascoded units and one source node swung rail to rail, a pulse
pair (+Iref then -Iref) left -2.2 to -5.3 fC in the summing node. In a
first-order loop every run of ones carries one pair, and there are
min(D, 1 - D) runs a clock, so after the endpoint fit over +-1 uA this is a
tent of 0.4 x 1 MHz x q at zero input: 5.3 fC is 2.1 nA, or 3.5 LSB of the
specification's 4. Two causes were found on the schematic at tt:

- The node between a unit and its cascode floats while the source is off.
  The cascode keeps drawing from the summing node and the off unit leaks the
  charge away, and the next pulse pays it back. The amount grows with the
  time the source was off.
- With one node swinging 3.3 V, the nMOS units turn on only in the last few
  tens of mV of its fall and the pMOS units only at the end of its rise, so
  each pulse loses its own settling tail. The two tails differ by about 1 ns,
  which at 1.25 uA is a pair charge of about 1.2 fC.

Each attempt below was a schematic run of ``dac_pulse`` (``signoff sim`` at
tt, ss_cold and ff_hot):

=========================================================  ==========================
change                                                     pair charge, each polarity
=========================================================  ==========================
cascodes removed, one shared node                          -2.9 fC at tt
two source nodes, off levels from two unit diodes          0.04 and 0.07 fC at tt and
                                                           ss_cold, -3.1 fC at ff_hot
off levels held by source followers                        -0.06 to 0.20 fC, +-1.3 fC
on switches twice as wide (4u/0.45u, 8u/0.45u)             +-0.36 fC, +-0.77 fC
on switches 8u/0.45u and 16u/0.45u                         +-0.55 fC, +-0.3 fC
on switches 8u/1u and 16u/1u                               -0.04 to -0.02 fC,
                                                           -0.27 to +0.17 fC
=========================================================  ==========================

At ff_hot the diode-fed off level sagged from 0.43 V to 0.24 V through the
crowbar of the two switches at a q edge, and the off units then leaked 10 nA
each. A follower sources that charge at once. The widths of the on switches
set the settling tail that each pulse loses; the 0.45 um switches stopped the
whole-channel transient with "timestep too small" at 28 us, and the same
strength at 1 um length ran through.

The DAC now has no cascodes. Each source has its own source node, pulled to
its rail by the on switch and to an off level about 1 V away by the off
switch, and both switches of a node act at every edge, so no node is left
floating. The nMOS and pMOS sides are mirror images driven by the same q and
qb, so the two polarities lose the same time at their edges. The antiphase
dummies stay for the gate charge on vbn and vbp. A fixed both-off interval
in every clock was considered instead. It would have made the charge a
linear term, but its gain error follows the non-overlap gap, 11 to 25 ns
over the corners, which is 1 to 2.5 % of Iref and too much for the density
rows.

The pair charge was at first read with ``meas integ`` on the summing-node
current, whose trapezoid rule over the tens-of-uA edge spikes left up to
0.4 fC a period. The benches now integrate that current in the simulator
itself, with a controlled source into a capacitor, and the pair then agrees
within 0.1 fC with the sum of the two polarities.

Without cascodes the units see the drain voltages of their own legs. The
nMOS source sits at 1.2 V against 0.86 V on the IREF diode, and the pMOS
source at vdda - 1.2 V against about 1 V on its diode, so the DAC runs 0.5
to 0.9 % above 1.25 uA and the imbalance is 0.24 to 0.77 %, inside their 1 %
and 2 % rows but over the 0.04 % that the offset budget gives the DAC.

Bench IREF source
-----------------
The bench IREF was first changed from a pMOS mirror to a 1 uA source with
100 MOhm and 1 pF across it, from its own 3.3 V supply. The 100 MOhm to
3.3 V added 24 nA at the 0.86 V pin, so every DAC current read 2.4 % high.
With 1 GOhm the shunt adds 0.24 %.

Strap between IREF and vbn
--------------------------
The one-square rsil strap between the IREF pin and vbn, with the pin's 1 pF,
made a time constant of a few picoseconds. The supply bench stopped with
"timestep too small" naming node iref whenever a DAC edge reached it. The
IREF pin is now the DAC's vbn port itself, and the channel ties its iref pin
to the conveyor's vbn.

Conveyor load cascode at ss_cold
--------------------------------
The 0.5u/20u diode that biases the conveyor's load cascode ran in strong
inversion at 0.25 uA. ``conveyor_dc`` put 0.48 to 0.64 V across the load and
left the cascode 32 mV of Vsd at ss_cold and -1 uA. A 1u/5u diode puts 0.16
to 0.21 V across the load over the corners, and the cascode keeps 345 mV at
ss_cold (project row ``conveyor_load_cascode``, at least 150 mV).

Phase margins read from a sloped start
--------------------------------------
``conveyor_ac`` took the loop's phase lag from its value at 10 Hz, where the
Rct and Cdl pole has already turned it by 3 to 4 degrees, and read 75.0
degrees at ff_hot and -10 nA against a true 70.6. The sweep now starts at
0.01 Hz, and only whole turns are taken off the low-frequency phase. The
open-pin margin moved from 47.5 to 46.9 degrees. ``integrator_ac`` reads its
margin the same way.

Non-overlap gap at the switch thresholds
----------------------------------------
Measured where the comparator's switches turn on, the gap was 1.5 ns at
ff_hot, against 17 ns at half supply. At the falling CLK edge clk_h falls at
once and phi2 began its ramp, but phi1 waited for the weak pull-up of the
level-up to raise clk_hb before it fell. ``clkgen`` now measures each switch
pair at its own device's threshold (an nMOS and a pMOS biased at 100 nA for a
W/L of one).

A first fix held each phase down through an nMOS gated by the other phase,
as in a cross-coupled NOR, and gave 13.9 to 35.1 ns. The whole channel then
stopped with "timestep too small" at Q edges, when the slave latch opened on
the later, slower ramp. The fix kept is smaller: each phase is pulled down
from an inverter on the fast-falling level-up output, so the active phase
leaves at once, and the next phase starts its ramp only after the other
level-up output has risen. Those inverters have a weak nMOS, so their
output falls late in the slow rise, and the ramps themselves stay fast. The
gap is 10.9 to 24.7 ns (``clkgen`` at tt, ss_cold and ff_hot, schematic).
Slower ramps with larger capacitors also reached 11.3 to 31.0 ns, but put
the slave's opening later still.

Clock gap at the crossings
--------------------------
``make crossings`` ran ``clkgen`` at fast devices, -40 C, 3.6 V and 1.32 V
core, and read a gap of 7.9 ns against the 10 ns row; at slow devices,
85 C and 2.7 V it read 33 ns. The phases rose through long, weak pMOS and
fell through long nMOS at full gate drive, so their ramps followed the
supply and the mobility, which is highest when cold. Each ramp now comes
from a current source copied from the bias (5.5 uA, from a local line with
its own capacitor, so that the edges do not reach vbn and vbp), and the
time to a switch threshold is C Vt / I, which grows with the threshold
when cold instead of shrinking. ``clkgen`` at the three corners and the
five crossings (schematic):

=====================================  ==================  ===================
ramp                                   smallest gap        largest gap
=====================================  ==================  ===================
slow devices (previous entry)          7.9 ns, ff -40 C    33.0 ns, ss 85 C
                                       3.6 V               2.7 V
sources at 16 times their diodes       8.6 ns, ff_hot      17.3 ns, ss_cold
sources at 10 times                    13.4 ns, ff_hot     28.9 ns, ss_cold
sources at 12 times                    11.2 ns, ff_hot     23.6 ns, ss_cold
sources at 11 times (kept)             12.2 ns, ff_hot     26.0 ns, ss_cold
=====================================  ==================  ===================

With 30 mismatch samples at ff_hot (``signoff sim signoff/mahcurrentadc.toml
clkgen --corner ff_hot --samples 30``) the kept ramps give 11.1 to 12.7 ns
(sigma 0.45 ns). The crossing stays in CI as the project row
``clkgen_gap_cold_high`` (ff_hot at -40 C). The clock generator takes no
clock until IREF is there: without the bias both phases stay low and every
switch of the comparator stays open.

Transient collapse at the slave's opening
-----------------------------------------
With a real non-overlap gap the slave latch opens 11 to 25 ns after a CLK
edge, when ngspice has grown its time step back to a few nanoseconds. The
slave node s then creeps up through the opening switch and regenerates
through sb, q_in and the keeper on q within one such step. Whole-channel
runs stopped with "timestep too small" at exactly that moment, 31 to 46 ns
after the falling CLK edge, in at least one of the runs made of each
variant tried: the first clock generator of the previous entry, the
fast-ramp one, lower DAC off levels, weaker DAC switches and the
trapezoidal method alone. The reported node was s, sum or vbn.

Two changes together let all 15 chain runs of the corners complete on the
extracted core. The comparator's sb and q_in carry 32 fF each, as the other
nodes that switch between clock edges already did, and the whole-channel
decks integrate with the trapezoidal method. Either alone left failures.
The trapezoidal method also runs about 1.5 times faster than gear here
(78.7 s against about 110 s of CPU for 90 us at ss_cold and +0.5 uA, where
a tenth of the time step or half the reltol with gear also completed).

Those two changes did not make every run safe. Later runs still stopped
now and then, at a latch flip inside a long time step, naming vbn or the
slave's nodes: in the full run made on commit e0a930b, 2 of the 13 chain
runs (ff_hot and ss_cold, both at -1 uA) and the power-up run, and in the
runs outside CI 2 of the 3 power-up orders. Each stop came at a different
time and input, so no single node or device could be mended. The
whole-channel decks therefore run through ``benches/run_deck.tcl``, which
runs a deck that stopped with "timestep too small" once more from the
start with a maximum step of 5 ns, and then of 2 ns, keeping every
attempt's log. Every stopped run above completed at 5 ns. A retry costs a
second run, so the CI's CPU time depends on how many runs stop; the CLK
edges of those decks were made 5 ns instead of 2 ns, which saves about a
quarter of a chain run's CPU time.

The chain starts from its operating point with the sensor current already
flowing, so the Randles cell needs no settling time. It now counts after 12
clocks instead of 44, which saves a tenth of its CPU time.

Whole-channel time step against CPU time
----------------------------------------
With its logic in XSPICE, ngspice cuts the truncation tolerance (trtol) of a
whole-channel deck from 7 to 1, and a chain run then takes 65,000 time
points and 250 to 300 s of CPU. We tried to win that back on copies of the
13 chain decks of the full run made on commit c3050bb, on 6 to 8 cores at
once, before the model's agreement runs were added:

- ``set xtrtol=7``, with a hysteresis band on the decimator's q bridge: 2.3
  times fewer points (125 to 155 s for a run that completed), but 10 of 13
  runs stopped with "timestep too small", most of them 24 to 43 ns after a
  falling CLK edge, where the slave latch opens.
- The same with gmin 1e-11 (every one of the 10 runs that ended had
  stopped) or with abstol 1e-11 and vntol 1e-5 (5 of 9 stopped). With no
  XSPICE device at all, at the default trtol of 7, 2 of the 8 runs started
  stopped within 31 us, so the bridges are not the cause.
- ``xtrtol=3``: 9 of 12 stopped. ``xtrtol=7`` with a 10 ns maximum step:
  all 4 runs at ff_hot stopped.
- ``xtrtol=7`` with a breakpoint every 2.5 ns from 15 to 60 ns after each
  falling edge: 5 of 6 completed 100 us, at 260 points a microsecond, no
  fewer than at trtol 1.
- reltol 2e-3: no fewer points, and ff_hot at -1 uA stopped. CLK edges of
  10 ns instead of 5 ns: 25 % more points.
- A maximum step of 5 ns, the old first retry: 370 to 410 s a run, and
  tt at +0.5 uA stopped even there.

The decks therefore stay at trtol 1. Where a run stops depends on the
whole sequence of steps: ss_cold and ff_hot at -1 uA, which stop at their
own step of 25 ns, completed with a maximum step of 20 ns (or with reltol
8e-4) at the cost of one ordinary run. In the first full run with the model,
made with retries at 20, 5 and 2 ns, ff_hot at +0.5 uA stopped at 25 ns
and at 20 ns in both the chain and the agreement bench and completed only
at 5 ns; the same deck completed with a 30 ns maximum step in 318 s of CPU. ``benches/deck_retries.tcl`` now retries at
30 ns and 20 ns, then at 5 ns and 2 ns.

Model started on the comparator threshold
-----------------------------------------
The first decimator bench counted 1025 instead of 1024 in a frame at a
density of 0.25. With ideal parameters the integrator moves by multiples of
0.5 V a clock at +-0.625 uA, and the model started at VREF, so one vint of
its cycle sat exactly on the comparator threshold and rounding chose that
bit. The bench starts the model 0.125 V above VREF, which keeps the cycle
off the threshold, and the counts are exact.

Strobes on the sampling edge
----------------------------
The same bench first gave 1024 in Verilator and 1025 in Icarus for that
frame, because sto and rst were set right after a rising edge and the
bench counted on the same edges. Strobes now change on falling edges, a
reference count follows every rising edge, and the decimator's outputs
are compared half a clock later, so both simulators agree.

Frame flag behind a zero bit
----------------------------
In the reset test, a frame timer whose end-of-frame flag was left unreset
still gave no unknown output, because the first count restart after
release is unknown only when that clock's bit is a one. The reset test now
forces a one on the first clock after release, and an unreset flag shows
as 300 unknown output bits.

Flow constraints
----------------
The platform reads the first ``set clk_period`` or ``-period N`` of the SDC
for synthesis, and an expression such as ``$period`` reads as 0, so the SDC
sets ``clk_period`` to a number. With no minimum input delay on rst_n its
removal check sat on the clock tree's latency, so rst_n has 5 ns minimum.

Layout slips
------------
- The DAC script named a Tcl procedure ``units``. The device generators
  call Magic's own ``units`` command, so every device came out empty and
  the cell's extraction held no transistor.
- ``writeall`` in the modulator's script wrote the leaves' device cells
  back into their folders at the session's coarser grid, which rounded
  their shapes by 5 nm and broke DRC and LVS of the comparator and the
  integrator. The script now saves only the modulator.
- In the first DAC drawing two columns shared each channel's trunks, and a
  stub of one column ran over the landing of a stub from the other. LVS
  found ns shorted to nd and ps to pd. Each channel now holds a group of
  trunks for each neighbouring column, joined above the columns.
- The same drawing ran qb beside vbp for 100 um. Its 5.5 fF kicked vbp at
  every Q edge, and the +Iref pulse of the extracted DAC gained 9.5 fC
  against -0.27 fC on the schematic. Switching nets now run only beside
  supplies or static nets, and the extracted DAC gives -0.48 fC.
- The kit's MOS generator puts its ring too close to a gate whose contact
  is on one end only (pSD.i, pSD.j); every gate here has contacts at both
  ends. Its via landings on 0.45 um strips are under the metal2 area rule
  (M2.d) and need a pad, ring sides longer than 6 um need contacts (LU.d),
  and a TopVia1 square needs TopMetal1 0.3 um wider than itself (TV1.d).
- The generator labels the left strip of a multi-finger device D0 and the
  next S1, but not the right strip of an even number of fingers. The
  scripts place every strip from D0 and the finger pitch.
- With its gates joined, the generator runs a metal2 strap along a
  stacked keeper's gate row, 0.15 um from a via landing on its narrow
  strip (M2.b). The comparator's stacks take their own via at the end of
  a thin jog, long enough for the metal2 endcap (M2.c1).
- The DAC's end dummies, drawn as stacks, left their inner strip off the
  rail, and LVS counted them as devices. They are drawn with every strip
  on the rail.
- In the new integrator the drains of the folding cascodes and of the
  mirror cascodes above them met one track 0.3 um apart (V1.b). The
  cascodes are placed so that the two drains' vias coincide.
- TopMetal1 laid across the gap between Cint's rows of plates came within
  0.6 um of the MIM (MIM.e, TM1.b). Cint's columns are joined inside the
  upper row of plates instead.
- Gate vias on the input pair's bottom row sat 0.07 um from its ring
  (M1.b). Every gate via now sits 0.07 um inward of its row.

Devices outside the model's range
---------------------------------
The header of the kit's hv MOS model card gives its valid range as L 0.45
to 10 um (nMOS), 0.40 to 10 um (pMOS) and W 0.30 to 10 um. The first
netlists had 80 devices longer than 10 um (every unit of 1.5u/20u,
2.25u/15u and 3u/20u, the long keepers and the weak diodes) and 20 wider
than 10 um in one finger, so their matching, gain and charge rested on an
extrapolated model. Every long device is now a series stack of separate
instances of the same width, at most 10 um long each (1.5u/10u and
2.25u/7.5u halves for the units, three 0.5u/10u for the weak diodes), and
every wide one has fingers of at most 10 um. Gate areas are unchanged, so
the mismatch figures stay where they were: the conveyor's offset sigma,
summed device by device from the model's own deviations, is 1.693 mV
before and 1.694 mV after. The 30-sample figures move by a few tenths of a
millivolt or of a percent whenever any netlist changes, because the seeds
are drawn device by device. ``tests/device_range_test.tcl`` reads every
netlist and testbench and refuses a device outside the range, and a planted
netlist of its own.

In the layout a stack is one generator device of two (or three) fingers
whose shared strip is the stack's inner node. That strip carries less
junction than two separate devices would, and nothing else touches it.

Inner node of a stacked DAC unit
--------------------------------
The design review of the changed DAC held that a series split puts a
floating diffusion inside every switched unit. Measured with ``dac_pulse``
and ``dac_runs`` on the schematic at tt, ss_cold and ff_hot: with plain
stacks the -Iref pulse carried 0.69 to 0.72 fC beyond its share, against
0.06 to 0.17 fC before, and the spread over runs of 1 to 16 clocks rose to
0.10 to 0.16 nA. The inner node creeps while its source is off, and the
lower half's forming channel kicks it at turn-on (to 2.1 V on the nMOS side
at tt), which delays the upper half. A switch holding the inner node at the
off level cut every pulse's turn-off tail short and moved each polarity by
24 to 40 fC (tt), with ideal hold levels too. The node is left alone, and
xns_off and its dummy are 1 um instead of 2 um wide, so the -Iref tail
lasts longer and makes up for the later turn-on. The extracted DAC gives
-0.49, 0.23 and -0.08 fC for the +Iref pulse, the -Iref pulse and the pair,
and 0.14 nA of run spread (tt).

At 10 ns steps the 1010 run of ``dac_pulse`` read the +Iref pulse 0.3 fC
high, because the inner nodes give the summed channel currents sharp
edges; the sum of the two polarities then disagreed with the pair by
0.44 fC. That run now takes 1 ns steps, and the two agree within 0.1 fC.

Integrator at its output current limit
--------------------------------------
At -1 uA and tt the summing node sat flat at +119 mV from VREF for the
whole +Iref pulse, and vint jumped about 70 mV the wrong way at each edge.
The OTA could sink or source about 2.4 uA, while full scale needs
(1 + Cload/Cint) 2.25 uA = 2.7 uA. The comparator then saw a threshold that
moved with the DAC state, and the whole channel's charge-balance densities
put both full-scale ends about 3 LSB above the line through the middle.

The tail and each folding sink now carry the same 4.5 uA, so the OTA can
sink or source the whole tail: ``integrator_swing`` reads 4.43 to 4.51 uA
on the extraction against the 4.05 uA that 1.5 times full scale needs. A
first cut with the old 20u/2u pair still sat flat at 97 mV (tt), because
the pair's gm at balance was 27 uS and not the 55 uS its comment claimed.
Wider and shorter pairs gave 78 mV (40u/2u), 65 mV (40u/1u) and 58 mV
(80u/1u), and the 80u/1u pair was kept: the largest excursion is 53.6 to
76.4 mV over the corners on the extraction, and the loop's margin 79 to 81
degrees (schematic). The integrator draws 10.1 uA instead of 6.8 uA.

The excursion bench first read the minus state's window across the tail of
the plus excursion after each edge, and now reads each state in its own
direction. Its current-limit sweep first drove the summing node 0.3 V and
then 0.5 V past VREF, where the current was either still growing or the
sweep ran past vint's range; it now drives 0.4 V past VREF and refuses a
figure unless the current is flat within 2 % over the last 0.1 V.

Conveyor AC bench time
----------------------
After the restack ``conveyor_ac`` took 40 s of CPU at ss_cold instead of
12 s, nearly all of it in the sparse solver's factoring. With ``klu`` it is
back to 12.5 s with the same figures. The noise bench keeps the default
solver, because KLU breaks ``.noise``.

Q edges beside the bias lines
-----------------------------
The modulator's channel ran q and qb beside vtn, vtp and the summing node,
and the extraction gave 10.5 fF from q to vtp, 1.4 fF from qb to sum and
1.7 fF from phi1 to vref. Each q edge then put about 35 fC onto the
integrator's tail line, and from there through vtn onto vbp. A vss track now
runs between the bias lines and the switching tracks and another between q
and qb, and vss verticals stand between qb and sum and between vref and
phi1 in the gaps. The same extraction gives 0.09 fF, 0.11 fF and 0.002 fF.
The DAC cell had its q and qb trunks side by side in two channels, against
its own comment; a vss trunk now runs between them.

Initial conditions ignored on the extracted core
------------------------------------------------
The chain, core and supply decks set ``v(...vint)`` to VREF with ``.ic``.
On the extracted modulator vint had no name, and ngspice dropped the
condition with a warning, so the core started from its operating point
with vint at a rail. The modulator's top cell now labels vint, vtn and vtp,
and the extraction keeps their names.

Q stretched by the comparator's slave
-------------------------------------
``dac_pulse`` drives Q and Qb from ideal sources with equal edges. A bench
that runs the DAC inside the modulator, with Q from the comparator
(``dac_pulse_wired``), found each +Iref pulse 8.5 fC long and each -Iref
pulse 7.4 fC short on the extraction at tt, a pair charge of 15.9 fC
against 0.9 fC. Q stays high 6.1 ns longer than a clock: after the falling
CLK edge the slave node s falls 28.8 ns later but rises 34.8 ns later
(schematic, tt), because it rises through the pMOS of the slave switch and
falls through the nMOS, and the switch's gates ramp, so each side turns on
at its own threshold. The modulator's wiring adds only about 0.4 fC to the
15.5 fC that the stretch itself gives. In a first-order loop every pair
leaves that charge, so the predicted tent after the endpoint fit is
0.4 x 1 MHz x 15.9 fC, about 10 LSB at zero input.

The stretch is 5.3, 7.4 and 3.9 ns at tt, ss_cold and ff_hot on the
schematic. Resizing the slave's drive (each a throwaway copy of the
modulator run at three corners):

==========================================================  =====================
change                                                      stretch, tt / ss_cold
                                                            / ff_hot
==========================================================  =====================
xmout_p 2u (was 1u)                                         3.1 ns at tt
pMOS keeper of s 1.2u wide (was 0.45u)                      3.3 ns at tt
both, xmout_p 3u                                            0.3 / 2.7 / -1.0 ns
both, xmout_p 3u, xsa_p 3.5u                                -0.7 / 1.7 / -2.0 ns
both, xmout_p 2u, xsa_p 4u                                  -0.8 / 1.7 / -2.0 ns
both, xmout_p 1.3u/0.45u                                    0.3 / 2.9 / -1.2 ns
==========================================================  =====================

The spread between ss_cold and ff_hot stays near 3.7 ns whatever the sizes,
because it follows the ratio of the nMOS and pMOS thresholds, while 0.9 fC
allows 0.36 ns. No resizing was kept, since none meets that and each moved
the comparator's drawn rows. A DAC drive whose edges both come from one
sharp clock edge is needed, and stands in ``signoff/pending``.

Mismatch of stacked units
-------------------------
Each DAC unit kept its gate area when it became a stack of two halves
(1.5u/20u into two 1.5u/10u, 2.25u/15u into two 2.25u/7.5u), so that its
mismatch would stay where it was. It did not: 100 samples on the schematic
at tt (``signoff sim signoff/mahcurrentadc.toml dac_dc --corner tt
--samples 100 --schematic``) give an imbalance sigma of 0.727 % for the
restacked DAC and 0.573 % for the DAC of commit be51987, and 30 samples
read 0.92 % at tt on the extraction, 1.007 % at ss_cold and 1.06 % at ff,
-40 C, 3.6 V (Runs outside CI), where the row allows 1 %.

The kit draws delvto and factuo for each instance with a sigma over the
square root of its own area, so each half draws 1.41 times the whole
unit's sigma, and the two halves would average back to it only if they
weighed alike in the current. They do not: with the upper half saturated
and the lower one in its linear region, a square-law estimate gives the
current's sensitivity as 0.71 to the drain-side half's threshold and 0.29
to the source-side half's, a sigma 1.08 times the single device's; the
runs show 1.27, so the upper half weighs more still near moderate
inversion. The imbalance sigma is
sqrt(0.45 (sigma_n^2 + sigma_p^2)) over the 5:4 groups, since the IREF
diode's error reaches both polarities alike.

In strong inversion a unit's relative current sigma falls as 1/L at a
fixed current, so units of three 10 um halves would bring it to about
0.5 %. That is a new DAC drawing with more inner nodes in each unit, and
it is left for the drawing that the DAC's reference legs need
(``signoff/pending``, dac_sigma_stacks).

Integrator's operating point at ss_cold
---------------------------------------
The first CI run of the restacked design (commit fbc7d9f) stopped the
model's integrator run at ss_cold: ngspice found no operating point of the
extracted integrator for its AC analysis, so the model bench failed there,
the inl and agreement rows at ss_cold had no figure, and the planted fault
in the conveyor's mirror was reported as failing without the fault too.
The integrator's loop through the 1 GOhm resistor holds vint and the summing
node near VREF, and ``benches/model_integrator.sp`` now gives both as a
``.nodeset`` at 1.2 V. The model bench then ran at ss_cold (inl 1.2 LSB,
offset at 85 C 1.43 nA, ``signoff sim ... model --corner ss_cold``).

Balance frames at zero input
----------------------------
The first ``balance`` deck looked for a 256-clock frame whose two ends sit
in the same DAC state among the starts 12 to 19. At zero input and ss_cold
none of those eight frames had equal ends, and the run gave no figure. It
now also tries frames of 257 to 263 clocks for each start, within a run
3 us longer. Its deviation from the ideal density was first printed as
``error_lsb``, a line that the retry loop reads as an ngspice error; it is
``deviation_lsb`` now.

Porous sensors of a few microfarads under 45 degrees
----------------------------------------------------
The sensor map at ff_hot (``make sensor-map`` at commit bf2fa65) put 11
points of the porous-electrode region (Rs 10 to 100 Ohm, Cdl 1 uF to 1 mF)
under 45 degrees, all with 1 to 4.7 uF and 10 to 32 Ohm. The worst was
19.4 degrees at 10 Ohm, 1 uF and +10 nA (20.5 degrees at -1 uA).

We took that point apart with a throwaway copy of ``sensor_map.sp`` that
also prints the amplifier's gain from the sense input to gn and the ratio
of we to gn:

- The amplifier has a DC gain of 9390 and its pole at 2.9e3 rad/s, set by
  the 1 pF of xcgate on gn against the cascoded output resistance. Its GBW
  is 2.70e7 rad/s.
- The follower pair (xfb_n, xfb_p at the 0.2 uA that the replica xls_n,
  xls_p holds) has gm_fb = 8.97 uS, and it charges Cdl as a current
  source, so the cell integrates below its zero 1/(Rs Cdl) = 1e5 rad/s.
- The loop crosses over at 1.55e4 rad/s, which is sqrt(GBW gm_fb / Cdl),
  6.4 times below the zero. There the amplifier gives -79.5 degrees and the
  follower into the cell -81 degrees, so 19.4 degrees remain.

A higher GBW does not mend it. The 45-degree line needs Rs² Cdl of about
1/(GBW gm_fb), and the conveyor_gbw row allows at most 1.85 times today's
GBW, which by that estimate still leaves 10 Ohm under 45 degrees below a
few microfarads (not simulated). What works is an amplifier that is flat where such a cell
crosses over. A resistor of 20 kOhm (rsil, 0.5u/1425u) from load_mid_ref to
load_mid_we, across the load mirror's drains, cuts the DC gain to 1346 and
moves the pole to 2.0e4 rad/s at ff_hot. The loop then crosses at
1.07e4 rad/s with 68.1 degrees at +10 nA and 55.1 degrees at -1 uA. The
resistor does not load gn at high frequencies, so GBW and the open-pin
margin stay where they were. The change was first run on a copy of the conveyor through a copy of the
configuration that names it, and then taken into analog/conveyor.spice
(commit ed9242b). The conveyor's rows with the resistor, against the
conveyor without it:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - without the resistor, tt / ff_hot
     - with 20 kOhm, tt / ff_hot
   * - conveyor_pm, worst of +-10 nA and +-1 uA
     - at least 50 deg
     - 71.7 / 69.3 deg
     - 75.3 / 73.2 deg
   * - conveyor_open_pm
     - at least 30 deg
     - 50.2 / 46.1 deg
     - 50.4 / 46.4 deg
   * - conveyor_gbw
     - 2e7 to 5e7 rad/s
     - 2.75e7 / 2.69e7 rad/s
     - 2.75e7 / 2.70e7 rad/s
   * - we_shift
     - at most 2 mV
     - 0.019 / 0.018 mV
     - 0.115 / 0.126 mV
   * - conveyor_offset, sigma of 30 samples
     - at most 3 mV
     - 1.37 mV (tt)
     - 2.14 mV (tt)
   * - conveyor_offset_current
     - at most 0.2 nA
     - 0.008 / 0.042 nA
     - 0.058 / 0.145 nA
   * - current noise, 4096-clock count, +10 nA
     - (estimate)
     - 55.3 pA RMS (tt)
     - 58.5 pA RMS (tt)
   * - margin at 10 Ohm and 1 uF, +10 nA / -1 uA
     - 45 deg (map)
     - 19.4 / 20.5 deg (ff_hot)
     - 68.1 / 55.1 deg (ff_hot)

The gain, gain difference, copy INL and load cascode rows stayed far inside
their limits (the gain difference, for example, is 0.0019 % at tt against
0.15 %). Over the whole map at ff_hot (``signoff sim`` of the
same grid on the copy, 19.7 minutes of CPU) the points under 45 degrees
went from 125 to 99 of 494. The porous region then holds 55 degrees or more
everywhere, and at 10 Ohm every Cdl from 1 uF holds. The kilohm side and the
specification's cell did not lose margin (73.2 and 82.4 degrees there).

The price is offset. With a DC gain of 1346, the 1.14 V between gn and the
mirror's diode node load_ref at ff_hot appears at WE as a systematic
offset, which Rct and the source's 100 MOhm turn into 0.145 nA of the
0.2 nA allowed at zero input. The offset sigma rose from 1.37 to 2.14 mV,
which we take to be the load cascodes' threshold mismatch that the resistor
now passes to gn. That has not been checked device by device. With the resistor in
analog/conveyor.spice, ``signoff sim signoff/mahcurrentadc.toml conveyor_dc
conveyor_ac --corner tt,ss_cold,ff_hot`` and the same two benches at the
five crossings of ``crossings/crossings.toml`` met every conveyor row: the
offset current at most 0.145 nA (ff_hot) and 0.077 nA over the crossings,
the WE shift at most 0.21 mV (ss_hot_low), the Randles margin at least
70.0 degrees (ss_hot_low, +10 nA), the open-pin margin at least 45.0
degrees (ss_bcs) and the GBW at least 2.16e7 rad/s (ss_hot_low).

We also tried the resistor across the input pair's drains (casc_ref to
casc_we). With 500 kOhm the DC gain was 869 and the point at 10 Ohm and
1 uF had 79.1 degrees, but the resistor shunts signal current, so GBW fell
to 2.47e7 / 2.39e7 rad/s and the open-pin margin to 41.2 / 36.7 degrees,
and the zero-input current reached 0.166 nA at ff_hot. With 100 kOhm GBW
fell to 1.70e7 rad/s at ff_hot, under its row.

Loop phase at the start of a long sweep
---------------------------------------
``conveyor_ac`` sweeps from 0.01 Hz and takes whole turns off the phase
there, since the loop is flat at that end with the specification's cell.
With 1 mF and 10 Ohm the double layer's pole with Rct and the source's
100 MOhm lies at 1.7e-5 Hz, and a copy of ``sensor_map.sp`` with that
start read -78.8 degrees at 0.01 Hz (tt, +10 nA). The turn count still came
out right there, but only by rounding. ``sensor_map.sp`` therefore sweeps
from 1 uHz and refuses a start more than 20 degrees from a whole turn, as
well as a loop gain under one at the low end or over one at the high end.
Every point of the map started flat.

Run folder that holds a log
---------------------------
The first ``make sensor-map`` stopped at once with "holds files that
signoff did not write", because the recipe wrote its log into the folder
that it then gave signoff as ``--out``. The log now sits beside the folder
(``SENSOR_MAP_OUT.log``), as ``make crossings`` does.

Chain runs without the decimator
--------------------------------
After the restack the CI run of commit ba03433 took 227.6 minutes of CPU
(43.5 minutes on 8 cores), and its 13 chain runs and the 3 agreement runs
of the same deck took 620 to 780 s each, twice what they took before. On a
machine with two cores that is close to CI's two hours. Copies of the chain
deck at tt and +0.5 uA, each run alone with its retries (``/usr/bin/time``
on ``signoff sim``, 10 runs sharing 8 cores):

=================================================  ==========  =====================
deck                                               CPU, s      attempts
=================================================  ==========  =====================
decimator in d_cosim (trtol cut to 1), 25 ns step  549         1
no logic, trtol 1, 25 ns step                      585         1
no logic, default trtol, 25 ns step                456         4 (25, 30, 20 ns stop)
no logic, default trtol, 8 ns step                 668         2 (8 ns stops at 206 us)
no logic, default trtol, 10 ns step                402         2 (10 ns stops at 8 us)
=================================================  ==========  =====================

At ss_cold and -1 uA and at ff_hot and +1 uA the 10 ns deck completed at
once in 296 and 287 s (the 8 ns deck in 322 s, and in 496 s after a stop),
and every copy gave the code of the CI run (178, 25 and 229). The bridges'
trtol of 1 seemed to cost most of the time, so the chain deck was made to
count the ones of q itself, at the rising CLK edges that the decimator
samples, with a 10 ns maximum step, and the decimator stayed in the loop in
one run, ``chain_logic`` at tt and +0.5 uA, whose row compares its code
with the deck's own count.

In the CI run of commit e52f48e, with the conveyor's gain resistor, 15 of
its 17 runs of the chain, agreement and chain_logic benches stopped at
their first attempt, all at vbn, the
IREF node, 30 to 50 ns after a falling CLK edge, where the DAC switches;
6 completed only at 2 ns. The CI took 293.6 minutes of CPU (81 minutes on 8
cores, while ``make inl`` shared them), more than before. The deck now
counts q at trtol 1, as the bridges had set it, which the copy above ran in
585 s at its first attempt. In the CI run of commit d2eca97 with that deck,
8 of the 13 chain runs completed at their first attempt and the other 5 at
20 ns, and CI took 257.2 minutes of CPU (43.3 minutes on 8 cores), still
more than the 227.6 minutes of ba03433, since chain_logic is a run more and
more first attempts stopped (5 of 13 chain runs, against 2 of 16 chain and
agreement runs there). The stops at vbn are the
next thing to mend.

The transistors' INL
--------------------
``make inl`` (commit ed9242b at tt and ss_cold, e4614b6 at ff_hot, with the
same deck and blocks) ran the whole channel at nine inputs from -1
to +1 uA, 256-clock frames of the charge-balance deck (reltol 1e-4, 20 ns
maximum step). The deviations from the ideal density, in LSB of 12 bits,
and what is left after the line through the two ends is taken off:

=======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
corner   -1      -0.75   -0.5    -0.25   0       +0.25   +0.5    +0.75   +1      INL
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
tt       3.81    -1.89   -7.86   -9.01   -14.83  -16.17  -22.34  -22.71  -22.70
fit      0       -2.39   -5.05   -2.88   -5.39   -3.41   -6.27   -3.32   0       6.27
ss_cold  1.45    -3.71   -10.39  -10.52  -14.75  -14.13  -21.20  -18.79  -17.12
fit      0       -2.84   -7.19   -5.01   -6.91   -3.97   -8.72   -3.99   0       8.72
ff_hot   5.04    -0.27   -5.77   -7.97   -15.82  -18.86  -23.74  -25.56  -27.45
fit      0       -1.24   -2.68   -0.82   -4.61   -3.58   -4.41   -2.17   0       4.61
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

All three miss the 4 LSB of the INL row, which the model meets. The whole
middle lies 1 to 9 LSB below the line, as the Q stretch predicts: the
comparator holds every one 4 to 9 ns too long, and each change of the DAC
state then leaves the pair charge in the summing node, most often in the
middle of the range. The same stretch lowers the density at zero input, so
the transistors' zero-input offset is more than twice the model's, which
carries the DAC's imbalance and not the stretch (Runs outside CI, The
transistors' INL). On top of that bow, the inputs of -0.5, 0 and +0.5 uA
(densities 0.3, 0.5 and 0.7) lie 1 to 5 LSB below their neighbours at all
three corners. The transition count alone does not give that pattern, and
its cause has not been found. The Q stretch is the next repair
(``signoff/pending``, comparator_stretch and transistor_inl).

Unit maps of the drawn core
---------------------------
The DAC's units stand in two columns, read here from the bottom. Each unit
is one stacked device of two fingers with its own ring, the same way round,
and every column ends in a dummy (X) with all its strips, gate and ring on
its rail.

nMOS column on vbn (units of two 1.5u/10u halves): R is the IREF diode
(4), C the copy that feeds the pMOS diode (4), N the source (5) and E its
antiphase dummy (5).

::

    X  N R E C  N R E C  N E  C E R N  C E R N  X

pMOS column on vbp (units of two 2.25u/7.5u halves): P is the diode (4), S
the source (5) and F its antiphase dummy (5).

::

    X  S P F  S P F  S F  F P S  F P S  X

Every group is placed in pairs about the middle of its column, so the diode
and copy groups centre exactly on it. A group of five has one unit left
over, and the two leftovers of a column sit in its two middle places, so
each source and its dummy centre half a unit pitch (2.1 um for nMOS, 2.8 um
for pMOS) either side of the diodes. A gradient along a column moves a
diode and its source alike.

The integrator's input pair is one device of eighteen 10u/1u fingers in one
n-well on tail, ordered d A A B B B B A A A A B B B B A A d (A on vref, B on
sum, d dummies on tail), so that both halves centre on its middle. Its
tail and sinks are rows of stacked units sharing their end strips. The
comparator's input pair is two halves each, A B B A, with the loads and
cross pair as mirror pairs above it. The bias network's 3 um pMOS units of
xtp_d and xtn_in alternate in a common centroid over two rows.
