Runs outside CI
===============

``make crossings`` runs what is too long or too wide for CI: each block's
short benches at the crossings of the specification's ranges, the DAC's
mismatch when cold, the power-up orders, the over-range recovery and more
inputs of the whole chain at typical. It writes its logs to build/crossings/.
The figures below were read from those logs, one by one, after the run made
on commit e7af89b (38.6 minutes of CPU, 10.7 minutes on 8 cores). Blocks
that are drawn (integrator, comparator, DAC, bias, modulator) ran as their
extracted netlists; the conveyor, the clock generator and the level-down
ran as schematics.

Every row below meets. The only miss of the first run of these crossings
(a non-overlap gap of 7.9 ns at fast devices, -40 C and 3.6 V) was mended
before this run; the design notes give the cause and the fix, and the case
is now the CI row ``clkgen_gap_cold_high``.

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
conveyor offset sigma, 30 samples, mV (3)    1.61         1.61        1.61    1.62    1.61        yes
WE shift, mV (2)                             0.021        0.019       0.016   0.024   0.014       yes
conveyor PM, worst of 4 inputs, deg (50)     68.5         72.8        71.2    63.7    79.0        yes
conveyor PM, WE pin open, deg (30)           45.3         44.8        54.8    53.7    45.5        yes
conveyor GBW, 1e7 rad/s (2 to 5)             2.75         3.03        2.63    2.20    3.70        yes
conveyor branch gain error, % (0.5)          0.021        0.011       0.012   0.016   0.010       yes
conveyor branch gain difference, % (0.15)    0.015        0.001       0.003   0.007   0.002       yes
conveyor copy INL, LSB (1)                   0.125        0.010       0.038   0.066   0.015       yes
conveyor load cascode Vsd, mV (150)          491          965         1077    380     1364        yes
conveyor offset current, nA (0.2)            0.038        0.009       0.011   0.028   0.009       yes
integrator PM, deg (60)                      84.3         85.4        86.1    86.0    85.2        yes
DAC imbalance, % (2)                         0.30         0.50        0.59    0.24    0.83        yes
DAC imbalance sigma, 30 samples, % (1)       0.49         0.52        0.54    0.47    0.60        yes
DAC current against 1.25 uA, % (1)           0.64         0.65        0.78    0.52    0.90        yes
DAC +Iref pulse charge, fC (+-0.9)           -0.42        -0.53       -0.47   -0.47   -0.57       yes
DAC -Iref pulse charge, fC (+-0.9)           0.042        0.055       0.081   0.072   0.072       yes
DAC pulse pair charge, fC (+-0.9)            -0.135       -0.177      -0.093  -0.167  -0.159      yes
DAC run-length spread, nA (0.42)             0.167        0.207       0.166   0.174   0.219       yes
bias start-up, us (100)                      10.9         10.9        10.9    10.9    10.9        yes
non-overlap gap, smallest, ns (10)           13.6         16.9        15.7    20.9    12.9        yes
non-overlap gap, largest, ns (40)            15.2         18.3        17.1    22.4    14.9        yes
comparator wrong decisions (0)               0            0           0       0       0           yes
comparator delay, ns (no row)                25.1         30.1        30.0    35.3    25.9
===========================================  ===========  ==========  ======  ======  ==========  ============

The DAC sigma at ss_cold, where the design review estimated about 1 % from
the PDK's mismatch parameters, came from::

    signoff sim signoff/mahcurrentadc.toml dac_dc --corner ss_cold --samples 30

It gave 0.567 % on the extracted DAC (row ``dac_imbalance_sigma``, at most
1 %), with signed imbalances from -0.86 to 1.25 % over the 30 samples.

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
and the count's own 0.004).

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
+1      3.29 V (the rail)     25.6                          24
-1      0.024 V (the rail)    21.9                          21
======  ====================  ============================  ===============

What sets the number: while the input is beyond Iref, the DAC removes only
1.25 uA a clock, and Cint (5 pF) charges until the OTA's output rails. The
summing node then leaves VREF as well (0.86 V at +1.5 uA and 1.95 V at
-1.5 uA at the step, read in a copy of the bench that also saved the
summing node and the WE current), so Cint holds 2.43 V and -1.93 V, about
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
is 128 (1 + Iin / 1.25 uA). Every run completed at its first attempt, with
no retry of ``run_deck.tcl``.

=========  ====  ==========  =============  ====================
input      code  ideal code  density error  integrator swing, V
=========  ====  ==========  =============  ====================
-0.75 uA   51    51.2        0.0008         0.85 to 1.41
-0.25 uA   102   102.4       0.0016         0.73 to 1.47
+0.1 uA    137   138.2       0.0048         0.82 to 1.59
+0.25 uA   153   153.6       0.0023         0.86 to 1.60
+0.75 uA   204   204.8       0.0031         0.99 to 1.64
=========  ====  ==========  =============  ====================

All meet the density rows' 0.02. Inputs other than these, and 4096-clock
conversions, have not been run on the transistors.
