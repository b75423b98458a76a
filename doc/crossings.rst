Runs outside CI
===============

``make crossings`` runs what is too long or too wide for CI: each block's
short benches at the crossings of the specification's ranges, the DAC's
mismatch when cold, the power-up orders, the over-range recovery and more
inputs of the whole chain at typical. It writes its logs to build/crossings/.
The figures below were read from those logs, one by one, after the run made
on commit ba03433, the restacked design with every device inside the model
card's range. Its CPU time was not measured; it took 38 minutes on 8 cores
while other runs shared them. Blocks that are drawn (integrator,
comparator, DAC, bias, modulator) ran as their extracted netlists; the
conveyor, the clock generator and the level-down ran as schematics. The
last two sections below record the DAC's charges inside the modulator and
the whole channel's charge-balance densities from ``make inl``.

Every row of the crossings meets except the DAC's imbalance sigma at ff,
-40 C and 3.6 V (1.06 % against 1 %), and the same sigma at ss_cold (1.007 %)
in the cold run. The specification judges that row at typical only, where
it reads 0.92 % on the extraction; the sigma rose with the restack and
stands in ``signoff/pending`` (dac_sigma_stacks). The miss of the first run
of these crossings (a non-overlap gap of 7.9 ns at fast devices, -40 C and
3.6 V) was mended earlier; the design notes give the cause and the fix, and
the case is now the CI row ``clkgen_gap_cold_high``.

Crossings
---------

Command, for each corner::

    signoff sim crossings/crossings.toml conveyor_dc conveyor_ac integrator_ac dac_dc \
        dac_pulse dac_runs startup comparator clkgen --corner CORNER --out build/crossings/CORNER

``crossings/crossings.toml`` adds the five corners to the project's
configuration and judges them by its rows:

============  =======  =====  =====  =========  ========
corner        process  temp   vdda   vddd       passives
============  =======  =====  =====  =========  ========
ff_hot_low    ff       85 C   2.7 V  1.08 V     bcs
ss_bcs        ss       27 C   3.3 V  1.2 V      bcs
ff_wcs        ff       27 C   3.3 V  1.2 V      wcs
ss_hot_low    ss       85 C   2.7 V  1.08 V     wcs
ff_cold_high  ff       -40 C  3.6 V  1.32 V     bcs
============  =======  =====  =====  =========  ========

The crossing of slow devices, -40 C, 2.7 V, 1.08 V core and wcs passives
is the ss_cold corner that CI runs.

===========================================  ===========  ==========  ======  ======  ==========  ============
figure (row, limit)                          ff_hot_low   ss_bcs      ff_wcs  ss_hot  ff_cold     meets
                                                                              _low    _high
===========================================  ===========  ==========  ======  ======  ==========  ============
conveyor offset sigma, 30 samples, mV (3)    1.37         1.37        1.37    1.37    1.36        yes
WE shift, mV (2)                             0.021        0.020       0.017   0.025   0.015       yes
conveyor PM, worst of 4 inputs, deg (50)     68.2         72.6        71.0    63.5    78.9        yes
conveyor PM, WE pin open, deg (30)           45.2         44.7        54.7    53.6    45.5        yes
conveyor GBW, 1e7 rad/s (2 to 5)             2.70         2.98        2.58    2.17    3.62        yes
conveyor branch gain error, % (0.5)          0.018        0.011       0.011   0.014   0.010       yes
conveyor branch gain difference, % (0.15)    0.012        0.002       0.003   0.006   0.003       yes
conveyor copy INL, LSB (1)                   0.100        0.013       0.036   0.051   0.025       yes
conveyor load cascode Vsd, mV (150)          496          970         1082    384     1370        yes
conveyor offset current, nA (0.2)            0.028        0.009       0.010   0.020   0.009       yes
integrator PM, deg (60)                      79.2         80.3        81.9    81.9    79.2        yes
DAC imbalance, % (2)                         0.32         0.55        0.64    0.25    0.92        yes
DAC imbalance sigma, 30 samples, % (1)       0.85         0.90        0.95    0.81    1.06        no at ff_cold_high
DAC current against 1.25 uA, % (1)           0.69         0.70        0.85    0.56    0.99        yes
DAC +Iref pulse charge, fC (+-0.9)           -0.39        -0.56       -0.44   -0.49   -0.50       yes
DAC -Iref pulse charge, fC (+-0.9)           0.13         0.25        0.21    0.13    0.34        yes
DAC pulse pair charge, fC (+-0.9)            -0.120       -0.146      -0.072  -0.090  0.004       yes
DAC run-length spread, nA (0.42)             0.137        0.158       0.123   0.196   0.089       yes
bias start-up, us (100)                      10.9         10.9        10.9    10.9    10.9        yes
non-overlap gap, smallest, ns (10)           13.7         17.0        15.6    20.9    12.7        yes
non-overlap gap, largest, ns (40)            15.3         18.0        16.8    22.6    14.0        yes
comparator wrong decisions (0)               0            0           0       0       0           yes
comparator delay, ns (no row)                24.6         28.8        26.5    35.4    23.3
Q after the falling CLK edge, earliest, ns   32.6         34.6        34.3    44.8    26.1
Q after the falling CLK edge, latest, ns     36.2         39.6        39.0    48.9    32.9
===========================================  ===========  ==========  ======  ======  ==========  ============

The DAC sigma at ss_cold, where the design review estimated about 1 % from
the PDK's mismatch parameters, came from::

    signoff sim signoff/mahcurrentadc.toml dac_dc --corner ss_cold --samples 30

It gave 1.007 % on the extracted DAC against the 1 % of the row
``dac_imbalance_sigma`` (judged at typical), with signed imbalances from
-2.15 to 2.96 % over the 30 samples; before the restack it was 0.567 %.
Runs of 100 samples on the schematic at tt (``--samples 100 --schematic``)
gave 0.727 % for the restacked DAC and 0.573 % for the DAC of commit
be51987, so the rise is not a chance of the 30 draws. The design notes
(Mismatch of stacked units) give the cause.

Power-up
--------

::

    signoff sim signoff/mahcurrentadc.toml powerup --corner tt --at order=0,1,2

The supplies ramp from zero over 10 us; the bench counts the ones over the
64 clocks from 100.5 us at +0.5 uA (ideal 44.8 of 64).

=====================================================  ====  =============  =====
order                                                  ones  density error  meets
=====================================================  ====  =============  =====
0: both supplies together, IREF 50 us after them (CI)  44    0.0125         yes
1: vdda first, vddd 20 us later, IREF with vdda        44    0.0125         yes
2: vddd first, vdda 20 us later, IREF with vdda        44    0.0125         yes
=====================================================  ====  =============  =====

The limit is the project row ``powerup_density`` (0.035, two counts of 64
and the count's own 0.004). Each order stopped with "timestep too small" at
the maximum steps of 25 and 20 ns and completed at 5 ns, the third attempt
of ``run_deck.tcl``.

Over-range
----------

::

    signoff sim signoff/mahcurrentadc.toml overrange --corner tt --at sign=1,-1

The Randles cell carries 1.5 uA x sign for 40 clocks, then steps to
0.5 uA x sign at 40.5 us. The bench prints the integrator's output at the
step, the clocks until it is back inside VREF +- 0.6 V, and the clocks from
the step after which every 16-clock window of ones lies within one count
and 0.02 of the ideal density.

======  ====================  ============================  ===============
sign    vint at the step      clocks until vint is back     clocks until the
                              inside VREF +- 0.6 V          density is right
======  ====================  ============================  ===============
+1      3.28 V (the rail)     25.5                          24
-1      0.020 V (the rail)    21.7                          23
======  ====================  ============================  ===============

The run at -1 completed at the third attempt of ``run_deck.tcl`` (20 ns
maximum step) and the run at +1 at the fourth (5 ns); the earlier attempts
stopped with "timestep too small".

What sets the number: while the input is beyond Iref, the DAC removes only
1.25 uA a clock, and Cint (5 pF) charges until the OTA's output rails. The
summing node then leaves VREF as well (0.86 V at +1.5 uA and 1.95 V at
-1.5 uA at the step, read in a copy of the bench that also saved the
summing node and the WE current, on the design of commit e7af89b), so Cint holds 2.43 V and -1.93 V, about
1.9 V and 1.6 V beyond the most it holds in normal conversion: 9.6 pC and
7.9 pC. After the step the DAC removes that charge at 1.25 - 0.5 =
0.75 uA, which alone would take 13 and 11 clocks. The sensor's current does
not step, though: the Randles cell's double layer (10 nF behind 1 kOhm)
hands the step to the working electrode with a time constant of 10 us (the
same copy read 1.20, 0.91 and 0.61 uA at 5, 10 and 20 us after the step,
against 1.11, 0.87 and 0.64 uA for 0.5 + 1.0 exp(-t / 10 us)). The stored
charge Q is gone when 0.75 t - 10 (1 - exp(-t / 10 us)) = Q (uA, us, pC),
which gives 25 us for 9.6 pC and 22 us for 7.9 pC, as the runs show. The
recovery is the integrator's stored charge over the DAC's margin,
stretched by the cell; no block of the channel latches up or needs a reset.
There is no row on it; this record is its result.

More inputs of the chain
------------------------

::

    signoff sim signoff/mahcurrentadc.toml chain --corner tt --at iin=-0.75u,-0.25u,0.1u,0.25u,0.75u

Each run converts a 256-clock frame after 12 settling clocks; the ideal code
is 128 (1 + Iin / 1.25 uA). The runs at -0.75 and +0.75 uA stopped with
"timestep too small" at the deck's own 25 ns step and completed at the
30 ns retry of ``run_deck.tcl``; the other three completed at once.

=========  ====  ==========  =============  ====================
input      code  ideal code  density error  integrator swing, V
=========  ====  ==========  =============  ====================
-0.75 uA   51    51.2        0.0008         0.85 to 1.34
-0.25 uA   102   102.4       0.0016         0.77 to 1.49
+0.1 uA    136   138.2       0.0088         0.86 to 1.58
+0.25 uA   152   153.6       0.0063         0.90 to 1.61
+0.75 uA   204   204.8       0.0031         1.03 to 1.63
=========  ====  ==========  =============  ====================

All meet the density rows' 0.02. Inputs other than these, and 4096-clock
conversions, have not been run on the transistors.

DAC charges inside the modulator
--------------------------------

::

    signoff sim signoff/mahcurrentadc.toml dac_pulse_wired --corner ss_cold,ff_hot

``dac_pulse_wired`` runs the DAC inside the extracted modulator, with Q from
the comparator, and CI judges it at tt. These runs were made on commit
fbc7d9f, whose modulator, comparator and DAC are those of this design.

=======  ===============  ================  =================
corner   Q stretch, ns    pair charge, fC   row limits
=======  ===============  ================  =================
tt       6.15             15.9              +-0.36 ns, +-0.9 fC (CI)
ss_cold  9.13             23.5
ff_hot   4.39             11.6
=======  ===============  ================  =================

None meets; the stretch and its cause stand in ``signoff/pending``
(comparator_stretch) and in the design notes (Q stretched by the
comparator's slave).

The transistors' INL
--------------------

::

    make inl

The target runs the charge-balance deck (``benches/balance.sp``: 256-clock
frames whose ends sit in the same DAC state, reltol 1e-4, 20 ns maximum
step) at nine inputs and each corner, and the model's balance at the same
inputs (``model_balance``). The tt and ss_cold runs were made on commit
ed9242b (the model's on e52f48e, whose model and blocks are the same), and
the ff_hot runs, the channel's and the model's, on commit e4614b6, whose
balance deck, model and blocks are those of ed9242b. The deviation from the
ideal density is in LSB of 12 bits; INL is what is left after the line
through the two ends. At zero input the deviation is the channel's offset:
2.5 uA times the deviation over 4096 gives -9.05 nA at tt, -9.00 nA at
ss_cold and -9.66 nA at ff_hot, negative for a density under one half.

=======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =======  =====
corner   -1 uA   -0.75   -0.5    -0.25   0       +0.25   +0.5    +0.75   +1 uA   INL      model
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =======  =====
tt       3.81    -1.89   -7.86   -9.01   -14.83  -16.17  -22.34  -22.71  -22.70  6.27     0.13
ss_cold  1.45    -3.71   -10.39  -10.52  -14.75  -14.13  -21.20  -18.79  -17.12  8.72     0.70
ff_hot   5.04    -0.27   -5.77   -7.97   -15.82  -18.86  -23.74  -25.56  -27.45  4.61     0.75
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =======  =====

Every tt run and all but one at ss_cold completed at its first attempt, each
in 10 to 20 minutes on a machine that ran other work (their CPU time was not
measured). At ff_hot eight of the nine runs stopped at vbn at 20 ns; four
completed at 5 ns and four at 2 ns, and the nine took 40 minutes on 8 cores
while the model bench shared them (CPU time not measured). All three corners
miss the 4 LSB of the INL row, which the model meets; the design notes (The
transistors' INL) give the likely cause. The 4096-clock conversions of
``make conversion`` have not been run: at the balance's settings each would
take several hours of CPU.
