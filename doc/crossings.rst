Crossings
=========

The three corners of ``signoff run`` leave out the crossings that the specification's ranges
allow. The shortest bench of every block, the trim bench and the power-down and brown-out benches
(enable and dip) were run once at each of the ten
crossings below, with the rows of ``signoff/powvane.toml`` and fixed seeds, outside CI. You can
repeat the record with

.. code-block:: sh

   make crossings JOBS=8

which runs, for each crossing,

.. code-block:: sh

   signoff sim -j 8 tb/crossings.toml vref tc line loop injector startup headroom enable dip trim --corner CROSSING --samples 0
   signoff sim -j 8 tb/crossings.toml settle --corner CROSSING --samples 0 --at ramp_us=10,1000 --at rsel=0,1

and then prints the tables below with ``python3 -m powvane.crossings``. Every figure on this
page, except the steps and widths at the end, comes from one run of ``make crossings`` (26
minutes on 8 cores) on the revision that added EN, the power-down and the brown-out bench.
pv_core is simulated from its extraction by Magic (the netlist of each run says so), and the
amplifier, the start-up and the selector from their schematics. signoff prints such mixed runs
as "on the schematic". Every bench except the trim bench runs at trim code 00.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - VDD (V)
     - Temperature (C)
   * - ss_hot_low
     - ss
     - typical
     - 1.08
     - 105
   * - ss_hot_high
     - ss
     - typical
     - 1.32
     - 105
   * - ff_cold_low
     - ff
     - typical
     - 1.08
     - -40
   * - ff_cold_high
     - ff
     - typical
     - 1.32
     - -40
   * - sf_cold
     - sf
     - typical
     - 1.08
     - -40
   * - sf_hot
     - sf
     - typical
     - 1.32
     - 105
   * - fs_cold
     - fs
     - typical
     - 1.08
     - -40
   * - fs_hot
     - fs
     - typical
     - 1.32
     - 105
   * - ss_bcs_cold
     - ss
     - bcs
     - 1.08
     - -40
   * - ff_wcs_hot
     - ff
     - wcs
     - 1.32
     - 105

Output
------

VREF05, the ratio, the supply current and VSD12 are at the crossing's own supply and
temperature. The TC is the box over -40 C to 105 C at the crossing's supply, and the line
figures are the change of VREF over a 1.08 V to 1.32 V ramp at the crossing's temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREF05 (V)
     - Ratio
     - IDD (uA)
     - VSD12 (V)
     - TC05 (ppm/C)
     - VDS2/VT
     - Line05 (mV)
     - Line08 (mV)
   * - ss_hot_low
     - 0.5485
     - 1.5999
     - 6.04
     - 0.202
     - 36.4
     - 8.60
     - 4.13
     - 6.57
   * - ss_hot_high
     - 0.5527
     - 1.5999
     - 6.05
     - 0.436
     - 44.9
     - 8.60
     - 4.13
     - 6.57
   * - ff_cold_low
     - 0.4519
     - 1.6000
     - 5.17
     - 0.357
     - 48.3
     - 5.35
     - 1.41
     - 2.25
   * - ff_cold_high
     - 0.4533
     - 1.6000
     - 5.18
     - 0.595
     - 53.1
     - 5.35
     - 1.41
     - 2.25
   * - sf_cold
     - 0.5236
     - 1.6000
     - 5.98
     - 0.242
     - 35.4
     - 7.76
     - 2.87
     - 4.58
   * - sf_hot
     - 0.5274
     - 1.5999
     - 5.82
     - 0.476
     - 34.6
     - 7.76
     - 2.42
     - 3.86
   * - fs_cold
     - 0.4765
     - 1.6000
     - 5.38
     - 0.318
     - 36.8
     - 6.14
     - 1.77
     - 2.83
   * - fs_hot
     - 0.4768
     - 1.5999
     - 5.22
     - 0.557
     - 41.7
     - 6.14
     - 1.31
     - 2.09
   * - ss_bcs_cold
     - 0.5547
     - 1.6000
     - 6.97
     - 0.192
     - 72.0
     - 8.80
     - 4.26
     - 6.80
   * - ff_wcs_hot
     - 0.4382
     - 1.5998
     - 4.42
     - 0.619
     - 117.8
     - 5.18
     - 0.89
     - 1.41

Loop, start-up and headroom
---------------------------

The settling time is the worst of the 10 us and 1 ms ramps on both ranges. The trip share is the
VTOP at which the injector falls to 10 nA, and the 2 mV share the VTOP at which the open loop's
own drive (VAT - VBT) passes 2 mV, both as shares of the crossing's own closed-loop VTOP. The
headroom figures are VDS less Vdsat at 1.08 V, so ss_hot_high repeats ss_hot_low there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PM (deg)
     - Loop gain (dB)
     - Settle, worst (us)
     - Injector (uA)
     - Trip share
     - 2 mV share
     - M12 (mV)
     - Pair (mV)
     - Sinks (mV)
   * - ss_hot_low
     - 70.1
     - 71.2
     - 12.0
     - 0.199
     - 0.558
     - 0.217
     - 35
     - 133
     - 179
   * - ss_hot_high
     - 69.7
     - 70.6
     - 5.4
     - 0.423
     - 0.638
     - 0.216
     - 35
     - 133
     - 179
   * - ff_cold_low
     - 61.9
     - 67.6
     - 9.9
     - 0.229
     - 0.679
     - 0.413
     - 248
     - 219
     - 184
   * - ff_cold_high
     - 61.9
     - 67.7
     - 13.1
     - 0.583
     - 0.775
     - 0.412
     - 248
     - 219
     - 184
   * - sf_cold
     - 59.0
     - 70.4
     - 13.4
     - 0.153
     - 0.649
     - 0.507
     - 129
     - 215
     - 272
   * - sf_hot
     - 70.4
     - 62.2
     - 4.7
     - 0.455
     - 0.662
     - 0.174
     - 76
     - 66
     - 153
   * - fs_cold
     - 61.3
     - 73.5
     - 12.1
     - 0.201
     - 0.631
     - 0.445
     - 207
     - 286
     - 208
   * - fs_hot
     - 72.9
     - 67.3
     - 4.6
     - 0.528
     - 0.636
     - 0.101
     - 157
     - 139
     - 87
   * - ss_bcs_cold
     - 59.9
     - 75.9
     - 16.2
     - 0.133
     - 0.598
     - 0.534
     - 74
     - 278
     - 303
   * - ff_wcs_hot
     - 73.5
     - 57.7
     - 4.7
     - 0.568
     - 0.680
     - 0.074
     - 225
     - 71
     - 53

Curvature trim
--------------

The first two columns are the least-squares parabola about 32.5 C through the tc sweep at code
00 (``slope05_uvk`` and ``curvature05_nvk2`` of ``tc``). The rest come from the trim bench, which
fits the same parabola through VREF05 at -40 C, 27 C and 105 C, as the production procedure does,
chooses the code with the step of 9.9 uV/K, and sweeps the chosen code from -40 C to 105 C. The
step is the mean slope step of the four codes at the crossing, and the smallest step the least
of the three, which is positive at every crossing, so the codes are monotonic everywhere.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Slope, tc fit (uV/K)
     - Curvature, tc fit (nV/K2)
     - Slope at 00 (uV/K)
     - Curvature (nV/K2)
     - TC05 at 00 (ppm/C)
     - Code
     - TC05 trimmed (ppm/C)
     - Step (uV/K)
     - Smallest step (uV/K)
   * - ss_hot_low
     - 16.3
     - 287
     - 15.9
     - 286
     - 36.4
     - -2
     - 19.4
     - 8.27
     - 8.09
   * - ss_hot_high
     - 18.2
     - 389
     - 18.5
     - 386
     - 44.9
     - -2
     - 24.6
     - 9.92
     - 9.63
   * - ff_cold_low
     - -15.1
     - 353
     - -16.6
     - 352
     - 48.3
     - 1
     - 36.6
     - 9.80
     - 9.48
   * - ff_cold_high
     - -17.9
     - 367
     - -19.3
     - 366
     - 53.1
     - 1
     - 41.2
     - 9.63
     - 9.18
   * - sf_cold
     - 9.8
     - 366
     - 9.8
     - 364
     - 35.4
     - -1
     - 24.7
     - 9.55
     - 9.40
   * - sf_hot
     - 6.6
     - 407
     - 6.7
     - 405
     - 34.6
     - -1
     - 30.2
     - 9.89
     - 9.59
   * - fs_cold
     - -6.2
     - 388
     - -6.7
     - 386
     - 36.8
     - 1
     - 34.1
     - 9.82
     - 9.54
   * - fs_hot
     - -9.4
     - 405
     - -9.9
     - 404
     - 41.7
     - 1
     - 31.8
     - 9.78
     - 9.42
   * - ss_bcs_cold
     - 41.7
     - 264
     - 40.0
     - 266
     - 72.0
     - -2
     - 52.4
     - 6.22
     - 5.76
   * - ff_wcs_hot
     - -50.3
     - 279
     - -52.0
     - 278
     - 117.8
     - 1
     - 96.1
     - 9.20
     - 8.74

The two bits reach the slopes of the corners and of eight crossings, where the trimmed box TC is
19.4 to 41.2 ppm/C, at most 45 ppm/C. Two crossings lie beyond the trim's reach. At ss_bcs_cold
(slow transistors, fast passives, -40 C) the slope at code 00 is +40.0 uV/K, and code -2 leaves
52.4 ppm/C. At ff_wcs_hot (fast transistors, slow passives, 105 C) the slope is -52.0 uV/K, and
code +1 leaves 96.1 ppm/C. There the passives' corner tilts VREF against the transistors'
corner, and the slope would need four to five codes more. The step also shrinks to 6.2 uV/K at
ss_bcs_cold. The CI corners pair ss with wcs and ff with bcs passives, where the two tilts
partly cancel, so the trimmed TC of ``tc05_trimmed`` holds at the matched corners only.

Trim over mismatch seeds
~~~~~~~~~~~~~~~~~~~~~~~~

``make crossing-trim`` runs the trim bench over 20 mismatch seeds at sf_cold, sf_hot, fs_cold,
fs_hot, ss_bcs_cold and ff_wcs_hot (``signoff sim tb/crossings.toml trim --samples 20``), with
every block extracted, on the revision whose R1 trim has a third branch of four units and whose
start-up has XDEG at 14 um (design failures "One mismatch seed at fast_hot trimmed past the
limit" and "The changed core restarted the macro without end at slow_cold"). Each seed reads
code 00 at -40 C, 27 C and 105 C, chooses its code and sweeps that code. XDEG went to 13 um
after this run, and the run was not repeated. The table gives the worst trimmed box TC
over the seeds at each crossing, with its seed and code, and how many seeds exceed the 45 ppm/C
of ``tc05_trimmed``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Seeds
     - TC05 trimmed, worst (ppm/C)
     - Seed
     - Code
     - Seeds above 45 ppm/C
   * - sf_cold
     - 20
     - 29.4
     - 19
     - 0
     - 0
   * - sf_hot
     - 20
     - 33.1
     - 8
     - 0
     - 0
   * - fs_cold
     - 20
     - 38.7
     - 8
     - +1
     - 0
   * - fs_hot
     - 20
     - 44.1
     - 8
     - +1
     - 0
   * - ss_bcs_cold
     - 20
     - 83.1
     - 16
     - -2
     - 15
   * - ff_wcs_hot
     - 20
     - 118.7
     - 12
     - +1
     - 20

At sf_cold, sf_hot, fs_cold and fs_hot every seed holds 45 ppm/C (44.1 ppm/C at worst, fs_hot
seed 8, code +1). At ss_bcs_cold 15 of the 20 seeds exceed it, up to 83.1 ppm/C at code -2, and
at ff_wcs_hot every seed does, from 69.4 to 118.7 ppm/C at code +1, because there the tilt of the
passives lies beyond the two bits, as without mismatch above. signoff/pending lists these
crossings under ``crossing_trim``. Before the trim's third branch was lengthened, the same run
gave 48.5 ppm/C at fs_hot (two seeds over), 77.3 ppm/C at ss_bcs_cold and 126.3 ppm/C at
ff_wcs_hot.

Power-down and brown-out
------------------------

The enable bench runs its four EN sequences on both ranges, and the columns give the slowest
wake-up of the eight runs, and the largest supply current and VREF 100 us after EN falls. The dip
bench lowers the supply of the running macro to 0.5 V for 18 us on both ranges, and the column
gives the slower recovery to within 1% of VREF before the dip, from the supply's return. The
pull-up's leakage into PG while the macro runs comes from the injector bench. Every wake-up and
every restart after the dip was complete.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Wake-up, worst (us)
     - Off current (nA)
     - VREF off (mV)
     - Dip recovery, worst (us)
     - Pull-up leakage (nA)
   * - ss_hot_low
     - 14.1
     - 10.22
     - 0.724
     - 3.6
     - 0.0025
   * - ss_hot_high
     - 7.6
     - 11.47
     - 0.907
     - 2.9
     - 0.0025
   * - ff_cold_low
     - 11.7
     - 2.94
     - 0.047
     - 2.3
     - 7.9e-05
   * - ff_cold_high
     - 15.4
     - 3.52
     - 0.124
     - 2.4
     - 7.9e-05
   * - sf_cold
     - 15.7
     - 2.96
     - 0.015
     - 2.7
     - 2.7e-05
   * - sf_hot
     - 7.0
     - 19.11
     - 1.423
     - 3.1
     - 0.021
   * - fs_cold
     - 13.9
     - 3.32
     - 0.016
     - 4.1
     - 5.5e-06
   * - fs_hot
     - 6.8
     - 25.09
     - 1.101
     - 3.9
     - 0.0041
   * - ss_bcs_cold
     - 18.3
     - 3.37
     - 0.003
     - 12.7
     - 2.6e-06
   * - ff_wcs_hot
     - 7.0
     - 48.99
     - 2.269
     - 2.6
     - 0.057

The off current is largest hot with fast NMOS (49 nA at ff_wcs_hot), within the 100 nA of
``idd_off``, and the wake-up is slowest cold (18.3 us at ss_bcs_cold), within 200 us. The
slowest recovery from the dip is 12.7 us at ss_bcs_cold, and the pull-up leaks at most 0.057 nA
into PG, at ff_wcs_hot.

Misses
------

Every block works at every crossing. The supply current, ratio, TC, line, phase margin,
settling, start-up, injector, power-down and brown-out rows are met at all ten. The misses are
these.

- ``vref_corners`` (0.45 V to 0.55 V) is missed at three crossings: 0.5547 V at ss_bcs_cold,
  0.5527 V at ss_hot_high and 0.4382 V at ff_wcs_hot. VREF05 follows the NMOS threshold through
  VGS1 and the passives through the branch current, and its level is untrimmed, so its process
  spread at these crossings is -12.3% to +10.9% of 0.5 V. The curvature trim moves the level by
  0.6% a code and is chosen for the slope, so it does not mend the level. The misses are listed
  in signoff/pending and the datasheet states the untrimmed spread.
- ``mirror_headroom`` (VSD of M12 at least 0.28 V, out of reach) is missed wherever VREF08 sits
  high at 1.08 V: 0.192 V at ss_bcs_cold, 0.202 V at ss_hot_low and 0.242 V at sf_cold. VSD12 is
  VDD - VTOP, and 0.28 V at 1.08 V needs VTOP at most 0.80 V, which the untrimmed spread above
  nominal rules out. It is listed in signoff/pending.
- ``m12_saturation`` (M12 at least 50 mV above Vdsat at 1.08 V) is missed at ss, 105 C with
  35 mV. The mirror still holds ``line08`` at 6.57 mV there. It is listed in signoff/pending.
- The rows that apply to tt alone are also printed at the crossings and are not misses of the
  specification there: ``vref_typ`` at every crossing, the stretch TC ``tc05_typ`` at
  ss_bcs_cold (72.0 ppm/C) and ff_wcs_hot (117.8 ppm/C), the stretch current ``idd_hot`` at
  105 C at ss_hot_low, ss_hot_high and ss_bcs_cold (6.04 to 6.88 uA), the trim's
  ``trim_step`` (6.22 uV/K) and ``trim_step_spread`` (1.20) at ss_bcs_cold, and the off current
  at typical ``idd_off_typ`` (10 nA) at the five hot crossings (10.2 to 49.0 nA), where
  ``idd_off`` holds 100 nA.

The lowest margins that are met are ``line08`` at 6.81 mV at ss_bcs_cold, below 7 mV at every
crossing, the start-up's release at 0.065 of VTOP after the 2 mV point at ss_bcs_cold, the
latest release at 0.775 of VTOP at ff_cold_high, the folding sinks at 53 mV above Vdsat at
ff_wcs_hot, and the start-up block's idle current of 6.4 nA at ff_wcs_hot. The loop gain at DC
is lowest at ff_wcs_hot (57.7 dB), where line08 is still only 1.41 mV.

The start-up was resized when it was drawn, to the kit's least width for thick oxide and with
its injector split in two (doc/failures.rst), after this record was made. Later R1's trim took a
third branch of four units, XDEG grew to 13 um, and the core took a 1.5 pF MIM capacitor on VA.
With every block extracted and those changes in, the startup and injector benches at the five
cold crossings (``signoff sim tb/crossings.toml startup injector loop --corner
ff_cold_low,ff_cold_high,sf_cold,fs_cold,ss_bcs_cold,ff_wcs_hot --samples 0``) give the release
0.029 of VTOP after the 2 mV point at ss_bcs_cold, the latest release at 0.760 of VTOP at
ff_cold_high, and at least 0.137 uA of injector at zero core current (ss_bcs_cold). The phase
margin is 62.2 deg at sf_cold, 64.4 deg at ss_bcs_cold, 67.4 deg at fs_cold, 69.6 deg at
ff_cold_low and 69.5 deg at ff_cold_high, and 89.9 deg at ff_wcs_hot. The settle bench on both
ramps and both ranges at the same six crossings settles in at most 16.6 us (ss_bcs_cold, 10 us
ramp, RSEL high), and the start-up block's idle current at ff_wcs_hot is 8.39 nA. Every run fires
the injector once, or never on the 1 ms ramp at ff_wcs_hot, except at ff_cold_high on the 10 us
ramp with RSEL high. There the sense inverter lets go latest (0.760 of VTOP), VTOP falls back to
0.518 V after its first rise, 72% of its final value, the injector fires briefly a second time,
and the start completes in 9.5 us (``inj_pulses`` of the settle bench). The rest of the record
was not run again.

``make starts`` (tb/starts.toml) runs the settle bench at tt, at ss with wcs passives and at ff
with bcs passives, each at -40 C, 27 C and 105 C and at 1.08 V, 1.2 V and 1.32 V, on both ranges
with 2 pF and with no load on VREF after the 10 us ramp, and on the 0.8 V range after the 1 ms
ramp, with every block extracted. Every one of the 135 runs is a complete start. The slowest is
18.2 us, at ss, wcs, -40 C, 1.08 V on the 0.5 V range with no load, and every run on the 1 ms
ramp was within 1% when the ramp ended. No run fired the injector twice (``inj_pulses``), and on
the 1 ms ramp at 105 C at tt and ff it never passed 10 nA. VTOP rose at most 15.7% over its final
value (``vtop_over_pct``), at ff, 27 C, 1.32 V on the 10 us ramp with RSEL high.

Resistor steps
--------------

``make steps`` runs ``vref`` and ``tc`` at tt on the schematic core with R1 and then R2 one unit
of rppd longer, and with R1 changed by -7.2, -4 and +8 kohm (``tb/steps.toml``). A fraction of a
unit is the last unit of the fixed part of R1 drawn shorter, so that the kit's rppd model gives
that share of a unit's resistance, heads included. Every step keeps the trim network at code 00.
The figures below come from one run of ``make steps`` on the revision that added the trim. The
slope and curvature are the least-squares parabola about 32.5 C that ``tc`` prints
(``slope05_uvk``, ``curvature05_nvk2``).

.. list-table::
   :header-rows: 1

   * - Step
     - R1 (units)
     - R2A, R2B (units each)
     - VREF05 (V)
     - Change (mV)
     - TC05 (ppm/C)
     - Slope (uV/K)
     - Curvature (nV/K2)
     - Ratio
   * - base
     - 15
     - 20
     - 0.49980
     - 0
     - 32.1
     - -2.1
     - 413
     - 1.6000
   * - r1_16
     - 16
     - 20
     - 0.48587
     - -13.9
     - 101.1
     - -49.0
     - 331
     - 1.6000
   * - r2_21
     - 15
     - 21
     - 0.48228
     - -17.5
     - 50.0
     - +16.0
     - 421
     - 1.6000
   * - r1_14.64
     - 14.64 (-7.2 kohm)
     - 20
     - 0.50530
     - +5.5
     - 50.0
     - +16.5
     - 446
     - 1.6000
   * - r1_14.8
     - 14.8 (-4 kohm)
     - 20
     - 0.50282
     - +3.0
     - 39.3
     - +8.1
     - 431
     - 1.6000
   * - r1_15.4
     - 15.4 (+8 kohm)
     - 20
     - 0.49400
     - -5.8
     - 53.8
     - -21.6
     - 379
     - 1.6000

One unit on R1 (6.7% of it) lowers the PTAT current enough to tip the box TC from 32 ppm/C to
101 ppm/C, and one unit on each R2 (5%) moves the TC by 18 ppm/C. Each step moves VREF05 by 3 to
4 times the 5 mV half-width of ``vref_typ``, so the resistors alone can't set the centre and
slope finer than one unit.

The fractional steps size the curvature trim. R1 4 kohm shorter (a fifth of a unit, 1.3% of R1)
raises the slope by 10.2 uV/K, and R1 8 kohm longer lowers it by 19.5 uV/K, 9.8 uV/K for each
fifth of a unit. Both lie inside the 7.5 to 12.5 uV/K that one code may add, and they are nearly
equal. The plan's 2.4% of
R1 (-7.2 kohm) gives +18.6 uV/K. The trim's step is therefore 0.2 unit, and the trim bench
measures it again on the trimmed netlist at every corner (below). The curvature changes by about
10% over the trim's range, so the procedure fits it for each part rather than taking it as fixed.

Width of the diode units
------------------------

``make widths`` runs the same two benches at tt on the schematic core with the width of every
unit of M1 and the M2 stacks set to each value below (``spice/pv_core.py --unit-width``), and
the figures come from that run.

.. list-table::
   :header-rows: 1

   * - Unit width (um)
     - VREF05 (V)
     - TC05 (ppm/C)
     - VDS2/VT
     - IDD (uA)
   * - 4.5
     - 0.53051
     - 165.6
     - 7.52
     - 5.94
   * - 5.0
     - 0.51610
     - 93.6
     - 7.25
     - 5.77
   * - 5.67
     - 0.49983
     - 32.0
     - 6.92
     - 5.59
   * - 6.3
     - 0.48689
     - 80.5
     - 6.66
     - 5.44
   * - 7.0
     - 0.47452
     - 155.8
     - 6.39
     - 5.31

The box TC is lowest at the drawn width of 5.67 um, and each step of 0.5 um to 0.7 um (9% to
13% of the width) moves VREF05 by 12 to 16 mV and the TC by 48 to 75 ppm/C. The width can be set in steps of the grid,
so it is the finer of the two knobs, but both VREF05 and the TC follow it, and it can't centre
one without moving the other.
