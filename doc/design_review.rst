Design review
=============

The architecture of the channel was reviewed before any circuit was drawn,
by readers who had only the requirements and the architecture. Each finding
below is restated in the project's terms with its failing case, its severity,
the fix and the test or run that covers it. A finding whose covering part is
not built yet says so, and the part stands in ``signoff/pending``. A second
reading of the same architecture added findings 9 and 10, and a reading of
the schematic channel after its first whole sign-off run added findings 11
to 18, and the runs at the crossings of the ranges added finding 19. The
DAC's switching scheme changed after that reading, and its own review
follows the first table. The reading of the drawn core and of the models
behind it comes last.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The density rows hold full scale to 0.02 (50 nA), but the error
       budget had been made at +-0.5 uA. At +1 uA, with Iref 2 % low, a
       branch gain 1 % high, 2 % DAC imbalance and one count, the error is
       about 55 nA.
     - high
     - The budget is made at +-1 uA: Iref error 1 %, branch gain 0.5 %,
       40 nA in all. The shares add to 40.3 nA (see the design notes).
     - ``main_typical`` and ``main_corners`` rows; ``budget/budget.tcl``
       check mode on each run's results; project rows ``conveyor_gain``
       and ``dac_iref_error``
   * - 2
     - Switching at the sources does not by itself keep the DAC's switching
       charge out of the integrator. An off source node floats up on charge
       from the summing node, and the channel charge of large matched units
       moves at every edge, a net of several fC a pulse and an INL tent of
       several LSB that held-state benches never see.
     - high
     - The DAC was redrawn without cascodes, each source with its own
       source node driven to its rail or to a followed off level at every
       edge (see finding 11 and the design notes). Antiphase dummy units
       keep the gate charge on vbn and vbp constant.
     - ``dac_pulse`` bench with rows ``dac_charge_p``, ``dac_charge_n`` and
       ``dac_charge_pair``; ``dac_runs`` with ``dac_run_spread``; the
       model's INL row (not built yet)
   * - 3
     - With all ones, 4095 counted bits plus the store clock's bit wrap to 0
       in 12 bits, so an over-range input reads as negative full scale.
     - high
     - The stored code saturates at 4095 as the count does.
     - decimator cosim test for the mapping; the decimator's own
       self-checking bench with the all-ones frame is not built yet
   * - 4
     - The INL shares already filled 4 LSB with nothing left for the count,
       whose start and end residue moves a code by up to 1.5 LSB after the
       endpoint fit.
     - medium
     - 1.5 LSB reserved for the count; branch gain difference 0.15 %, DAC
       charge 0.9 fC, integrator and comparator 0.5 LSB.
     - budget script; model known-answer case (not built yet)
   * - 5
     - Judging start-up against 2 % of 1.25 uA fails a DAC that starts
       correctly but sits 3 % high within its own budget.
     - medium
     - Settling is judged against each current's own final mean (1 %), and
       the bench prints nothing if a final current is more than 10 % from
       1.25 uA.
     - ``bias_startup`` row; ``powerup_density`` row; the other power-up
       orders in Runs outside CI, section Power-up
   * - 6
     - The conveyor's margin had been sized at typical. At ff_hot with Iq
       25 % low the margin falls to about 49 degrees.
     - medium
     - No Miller capacitor: 1 pF on the gate node sets the GBW, held
       between 2e7 and 5e7 rad/s (2.8e7 to 3.0e7 in ``conveyor_ac`` on the
       schematic); Iq is set by a replica
       of the follower pair with the same body bias.
     - ``conveyor_pm`` row at every corner and input; project row
       ``conveyor_gbw``; ``integrator_pm`` row
   * - 7
     - With no sensor on WE the follower sees only the 2 pF pin, the loop
       rings at MHz and the branch mirrors rectify the ringing into a code.
     - medium
     - A 16 kOhm rsil and 20 pF cap_cmim in series from WE to ground.
     - project row ``conveyor_open_pm`` (at least 30 degrees)
   * - 8
     - The 1 nA offset stretch budget added up to about 2 nA.
     - medium
     - Every term is carried in the budget script; the stretch row is
       printed unmet with its best figure if it is missed.
     - ``offset_current`` stretch row (model, not built yet); budget script
   * - 9
     - The INL row reduces the conveyor to one gain per branch, so a mirror
       that bends (1.000 at 0.5 uA, 0.990 at 1 uA) leaves 8 LSB of INL that
       no row sees.
     - high
     - ``conveyor_dc`` measures the summing-node current against Iin at all
       41 inputs, with the summing node held at 1.2 V, and prints its INL
       after an endpoint fit. The model must take that curve rather than two
       gains.
     - project row ``conveyor_copy_inl`` (1 LSB) at every corner; the model
       (not built yet)
   * - 10
     - The drawn modulator core would only be checked leaf by leaf, so a
       routing slip between comparator and DAC (q and qb swapped) or the
       wiring parasitics between the leaves would pass every row.
     - high
     - The modulator is drawn with its routing and listed as an analog cell
       of its own, with DRC, LVS and extraction, and every deck that
       includes it runs on its extracted netlist.
     - ``signoff/modulator.toml`` (DRC, LVS, extraction, ``core_density``);
       the density rows of ``signoff/mahcurrentadc.toml``; the planted DAC
       layout slip

   * - 11
     - The DAC's pulse pair left -2.2 to -5.3 fC in the summing node on the
       schematic, 3.5 LSB of INL after the endpoint fit at the worst corner.
       vbn and vbp were kicked by up to 33 mV at each edge and the summing
       node dipped by 145 mV.
     - high
     - No cascodes, a source node of its own for each source, an on switch
       to the rail and an off switch to a followed off level at every edge,
       mirror-image polarities (design notes). Per polarity and pair within
       0.5 fC on the extracted DAC.
     - rows ``dac_charge_p``, ``dac_charge_n``, ``dac_charge_pair``,
       ``dac_run_spread``; the budget script's tent share
   * - 12
     - The budget script printed the DAC's pulse charge as not yet measured.
     - medium
     - It turns the worst pair charge into the tent 0.4 x 1 MHz x q in LSB
       and the offset 0.5 MHz x q in nA, with a known-answer test (5.3 fC
       gives 3.47 LSB).
     - ``tests/budget_test.tcl``; ``make budget-check``
   * - 13
     - Runs of the whole channel at other inputs stopped with "timestep too
       small" at node refset, the gate of the bench's IREF mirror.
     - medium
     - The bench IREF is a 1 uA source with 1 GOhm and 1 pF across it, and
       the IREF pin is the DAC's vbn port, with no strap. The chain was run
       at more inputs outside CI.
     - Runs outside CI, section More inputs of the chain
   * - 14
     - The conveyor's load cascode had 32 mV of Vsd at ss_cold and -1 uA,
       because its bias diode ran in strong inversion and left 0.5 V on the
       load.
     - medium
     - A 1u/5u bias diode puts 0.16 to 0.21 V on the load.
     - project row ``conveyor_load_cascode`` (at least 150 mV)
   * - 15
     - ``conveyor_ac`` read its margins 3 to 4.4 degrees high, from a start
       at 10 Hz where the Rct and Cdl pole had already turned the phase.
     - medium
     - The sweep starts at 0.01 Hz and only whole turns are taken off;
       ``integrator_ac`` likewise.
     - ``conveyor_pm``, ``conveyor_open_pm`` and ``integrator_pm`` rows
   * - 16
     - Measured at the switch thresholds, the non-overlap gap was 1.9 ns at
       ff_hot and 3.6 V, not the 16.8 ns read at half supply.
     - high
     - Each phase is pulled down from an inverted fast level-up edge and
       starts its ramp only after the other level-up output has risen;
       ``clkgen`` measures each switch pair at its own threshold.
     - ``clkgen_gap`` and ``clkgen_gap_max`` rows
   * - 17
     - An input held beyond Iref drives the integrator to a rail, and the
       channel's recovery when the input comes back was not known.
     - medium
     - ``overrange`` holds +-1.5 uA for 40 clocks, steps to +-0.5 uA and
       prints the clocks until every 16-clock window is right again: 24
       and 21 clocks at tt. The charge that Cint holds at the rail, removed
       at the DAC's margin over the returning input and stretched by the
       Randles cell's 10 us time constant, sets the number.
     - ``make crossings``, recorded in Runs outside CI, section Over-range
   * - 18
     - Power-up with vdda first, vddd first or IREF late was not run; the
       latches and level-up may start in either state.
     - medium
     - ``powerup`` ramps the supplies from zero in each order and counts 64
       clocks at +0.5 uA once the channel is up.
     - row ``powerup_density`` (IREF 50 us late) at tt; the other orders in
       Runs outside CI, section Power-up
   * - 19
     - At the crossing of fast devices, -40 C and 3.6 V, the non-overlap gap
       was 7.9 ns, and 33 ns at slow devices, 85 C and 2.7 V: the phase
       ramps followed the supply and the mobility.
     - medium
     - Each phase ramps from a 5.5 uA source copied from the bias through a
       local line, so the time to a switch threshold is C Vt / I; 12.2 to
       26.0 ns over the corners and crossings.
     - project row ``clkgen_gap_cold_high`` (ff_hot at -40 C); ``clkgen``
       in Runs outside CI, section Crossings

Checked and found sound by the first review: the headroom at ss_cold, every
feedback sign, the integrator swing, the latch and decimator timing, Randles
settling within the 44 settling clocks, the +-0.5 uA budget, the DAC sigma
with the planned areas, the conveyor offset sigma and the supply sum. These
were hand calculations; the benches above give the simulated figures.

Review of the changed DAC
-------------------------

The DAC's new switching scheme (finding 11) was reviewed by a reader who had
no part in it and had only the specification, the architecture and a
description of the change. The reader worked by hand from the PDK's model
cards and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - Without cascodes the plus path runs its units at higher drain
       voltages than their references (the nMOS copy at vbp, the pMOS source
       at vdda - 1.2 V). The imbalance of 0.24 to 0.77 % is a zero-input
       offset of 1.5 to 5 nA, over the 1 nA stretch row and far over the
       0.04 % that the offset budget gives the DAC.
     - medium
     - Not taken in this change: a reference leg whose drain follows the
       summing node needs an amplifier, and the 2 % imbalance row holds.
       The shortfall stands in ``signoff/pending`` (``dac_offset_share``).
     - ``dac_dc`` at every corner; the offset stretch row through the model
       (not built yet)
   * - D2
     - The units are 20 um (nMOS) and 15 um (pMOS) long, outside the
       0.45 to 10 um range that the PDK gives for its sg13_hv model, so
       their output conductance and temperature behaviour are extrapolated.
     - medium
     - First not taken, because two series devices put a floating
       diffusion inside every switched unit. Closed by the restack in the
       next review (R1, R2).
     - ``tests/device_range_test.tcl``; ``dac_pulse`` and ``dac_runs``
   * - D3
     - An estimate from the PDK's mismatch parameters puts the imbalance
       sigma near 1 % at -40 C, while only 27 C is run.
     - medium
     - 30 samples at ss_cold were run outside CI: sigma 0.57 % on the
       extracted DAC.
     - Runs outside CI, section Crossings
   * - D4
     - The DAC now draws about 3.9 uA at 3.3 V against the 1.6 uA that the
       plan gave it.
     - low
     - None needed: the budget's share for the DAC and bias together is
       8 uA, and ``dac_dc`` measures 6.5 uA for both.
     - ``supply_modulator`` row
   * - D5
     - The plan listed both iref and vbn as ports of the modulator, which
       are now one net.
     - low
     - The iref port is gone from the DAC and the modulator; the channel
       ties its iref pin to vbn.
     - LVS of the modulator

The reader found sound, by hand: the headroom at 2.7 V and -40 C and at
3.6 V and 85 C, the off units (about 1 V below threshold), the charge that
each edge moves and where it goes, the effect of q and qb skew and slow
edges (under 0.25 fC a ns), the start-up order, which has no loop, and the
run-length allowance of 0.42 nA.

Review of the drawn core and the model range
--------------------------------------------

The drawn core, the models behind it and the whole channel's transistor
runs were read again after the first sign-off with the model. Each
finding below was then measured, and the column "covered by" names the
test or run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - 80 of 172 MOS devices were longer than 10 um and 20 wider than
       10 um in one finger, outside the valid range in the header of the
       kit's PSP model card. Every matching, gain and charge figure of the
       DAC, the bias lines, the conveyor's mirrors and the comparator's
       keepers rested on an extrapolated model.
     - high
     - Every long device is a series stack of separate instances of at
       most 10 um, every wide one has fingers of at most 10 um, and every
       matched device keeps its gate area. The drawn stacks are fingers
       of one device around a shared inner strip.
     - ``tests/device_range_test.tcl`` in CI, with a planted netlist that
       it must refuse
   * - R2
     - The inner node of a stacked, source-switched DAC unit floats while
       the source is off. Plain stacks moved the -Iref pulse by 0.6 fC and
       raised the run spread to 0.16 nA; a switch that held the node moved
       each polarity by 24 to 40 fC.
     - medium
     - The node is left alone, and a weaker off switch on the nMOS side
       (1 um instead of 2 um) lengthens the -Iref tail to match the later
       turn-on (design notes, Inner node of a stacked DAC unit).
     - ``dac_pulse`` and ``dac_runs`` rows on the extracted DAC
   * - R3
     - The comparator's 0.45u/20u keepers set the latch margins from a
       model outside its range, and nothing cancels that error.
     - medium
     - Restacked as two 0.45u/10u halves; one keeper against its two
       halves differs by 1 to 3 % in current.
     - ``comparator_errors`` at every corner on the extracted comparator
   * - R4
     - The integrator's OTA could deliver about 2.4 uA where full scale
       needs 2.7 uA, so the summing node sat flat at +119 mV for a whole
       +Iref pulse at -1 uA, and the comparator's threshold moved with the
       DAC state.
     - high
     - Tail and sinks at 4.5 uA each, a wider and shorter input pair; the
       OTA delivers 4.43 to 4.51 uA and the excursion is at most 76 mV.
     - project rows ``integrator_sink``, ``integrator_source``,
       ``integrator_excursion_plus`` and ``integrator_excursion_minus``
       (``integrator_swing``, every corner)
   * - R5
     - The modulator's channel ran q and qb beside the bias lines and the
       summing node (10.5 fF from q to vtp), so each Q edge put about
       35 fC on the integrator's tail line and from there on vbp, and
       ``dac_pulse``, which holds the DAC and the bias alone, cannot see
       it.
     - medium
     - vss tracks between the switching tracks and the bias lines, between
       q and qb and between qb and sum; 0.09 fF from q to vtp on the new
       extraction. A bench runs the DAC inside the extracted modulator.
     - ``dac_pulse_wired`` with rows ``dac_charge_p_wired``,
       ``dac_charge_n_wired`` and ``dac_charge_pair_wired`` (tt), and its
       other corners in Runs outside CI
   * - R6
     - Found by ``dac_pulse_wired``: the comparator holds Q high about
       6 ns longer than a clock, because its slave node rises through the
       pMOS of a switch whose gates ramp and falls through the nMOS. Every
       pulse pair then leaves about 16 fC, against 0.9 fC, a predicted tent
       of about 10 LSB of 12 bits that neither the DAC bench nor the model
       sees.
     - high
     - Not mended: resizing the slave's drive brings the worst corner from
       9 ns to about 2 ns but not to the 0.36 ns that 0.9 fC allows, since
       the spread over corners follows the nMOS and pMOS thresholds. The
       DAC needs a drive whose edges both come from one clock edge. It
       stands in ``signoff/pending``.
     - project row ``comparator_stretch`` (tt); ``make balance`` in Runs
       outside CI
   * - R7
     - ``benches/chain.sp`` compared with ``>``, which in ngspice's control
       language redirects output: the run left a file named ``v(vdda)[0]``
       and dac_start was a raw voltage, right only while Q started low.
     - low
     - The deck compares with ``gt``, and the agreement bench refuses a
       start state other than exactly 0 or 1.
     - ``tests/dac_start_test.tcl``, which runs the deck's own line with Q
       near vdda and near vss
   * - R8
     - ``make plots`` imports matplotlib and Pillow, which nothing
       installed, so on a fresh machine it stopped at the import.
     - low
     - The Makefile installs both into a virtual environment of its own
       under build/ before it plots.
     - ``make plots`` on a machine without them
   * - R9
     - The DAC imbalance sigma rose with the restack from 0.57 to 0.73 %
       (100 samples, schematic, tt) at the same gate area, and its 30
       samples read 1.007 % at ss_cold and 1.06 % at ff, -40 C, 3.6 V,
       over the 1 % of its row, which the specification judges at tt
       (0.92 % there on the extraction).
     - medium
     - Open: the units need more gate length than one stack of two
       halves gives, which comes with the DAC's next drawing (design
       notes, Mismatch of stacked units; ``signoff/pending``).
     - ``dac_imbalance_sigma`` at tt in CI; the cold runs in Runs
       outside CI
   * - R10
     - The model's integrator run found no operating point of the
       extracted integrator at ss_cold, so the inl and agreement rows had
       no figure there and the planted mirror fault read as failing
       without the fault.
     - high (CI red)
     - ``benches/model_integrator.sp`` gives vint and the summing node at
       VREF as a nodeset.
     - the ``model`` bench at ss_cold in CI
   * - R11
     - After the restack a CI run took 227.6 minutes of CPU, 13 chain runs
       and 3 agreement runs of 620 to 780 s each, close to CI's two hours
       on a machine with two cores. The decimator's bridges cut trtol to 1.
     - high
     - Open: the chain deck counts the ones of q at the edges that the
       decimator samples, and one run keeps the decimator in the loop, but
       the runs still stop at vbn at the DAC edges and are run again; CI
       took 257.2 minutes of CPU on commit d2eca97 (design notes, Chain
       runs without the decimator).
     - row ``chain_logic_code`` (tt, +0.5 uA) in CI; the CI total in
       ``signoff/pending`` (chain_cpu)
   * - R12
     - The conveyor's margin over the sensors it may hold: porous
       electrodes of 1 to 4.7 uF with 10 to 32 Ohm had under 45 degrees at
       ff_hot (19.4 degrees at 1 uF, 10 Ohm, +10 nA), where the loop
       crossed over below the cell's zero while the amplifier integrated.
     - high
     - A 20 kOhm rsil across the amplifier's load mirror cuts its DC gain
       to about 1300, so its pole moves above such a crossover (design
       notes, Porous sensors of a few microfarads under 45 degrees).
     - ``make sensor-map`` (datasheet, Sensors); the conveyor rows in CI

   * - R13
     - The datasheet gave the transistors' INL at ff_hot as unfinished,
       the model's offset alone, and a bench's 47 ns as q's timing at the
       pin.
     - medium
     - Corrected from own runs (``make inl``, model bench).
     - datasheet, Results and Pins
