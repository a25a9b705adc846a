Crossings
=========

The three corners of ``signoff run`` leave out the crossings that the specification's ranges
allow. The shortest bench of every block was run once at each of the ten crossings below, with
the rows of ``signoff/powvane.toml`` and fixed seeds, outside CI. You can repeat the record with

.. code-block:: sh

   make crossings JOBS=8

which runs, for each crossing,

.. code-block:: sh

   signoff sim -j 8 tb/crossings.toml vref tc line loop injector startup headroom --corner CROSSING --samples 0
   signoff sim -j 8 tb/crossings.toml settle --corner CROSSING --samples 0 --at ramp_us=10,1000 --at rsel=0,1

and then prints the tables below with ``python3 -m powvane.crossings``. Every figure on this
page comes from one run of ``make crossings`` on the revision that drew the core, before the
vref and settle benches were shortened and set to the KLU solver (their figures at the three
corners did not change in the digits shown). pv_core is simulated from its extraction by Magic
(the netlist of each run says so), and the amplifier, the start-up and the selector from their
schematics. signoff prints such mixed runs as "on the schematic".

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
     - 0.5486
     - 1.5999
     - 6.04
     - 0.202
     - 36.2
     - 8.60
     - 4.10
     - 6.54
   * - ss_hot_high
     - 0.5527
     - 1.5999
     - 6.05
     - 0.436
     - 44.9
     - 8.60
     - 4.10
     - 6.54
   * - ff_cold_low
     - 0.4520
     - 1.6000
     - 5.17
     - 0.357
     - 48.2
     - 5.35
     - 1.41
     - 2.25
   * - ff_cold_high
     - 0.4534
     - 1.6000
     - 5.18
     - 0.595
     - 52.6
     - 5.35
     - 1.41
     - 2.25
   * - sf_cold
     - 0.5237
     - 1.6000
     - 5.98
     - 0.242
     - 35.4
     - 7.76
     - 2.83
     - 4.52
   * - sf_hot
     - 0.5275
     - 1.5999
     - 5.82
     - 0.476
     - 34.9
     - 7.76
     - 2.41
     - 3.84
   * - fs_cold
     - 0.4765
     - 1.6000
     - 5.38
     - 0.318
     - 36.8
     - 6.14
     - 1.76
     - 2.81
   * - fs_hot
     - 0.4769
     - 1.5999
     - 5.22
     - 0.557
     - 41.2
     - 6.14
     - 1.32
     - 2.10
   * - ss_bcs_cold
     - 0.5548
     - 1.6000
     - 6.97
     - 0.192
     - 71.4
     - 8.80
     - 4.18
     - 6.68
   * - ff_wcs_hot
     - 0.4384
     - 1.5998
     - 4.42
     - 0.619
     - 116.4
     - 5.18
     - 0.94
     - 1.48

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
     - 71.3
     - 70.4
     - 11.9
     - 0.202
     - 0.558
     - 0.217
     - 35
     - 133
     - 179
   * - ss_hot_high
     - 70.9
     - 70.6
     - 5.3
     - 0.429
     - 0.637
     - 0.216
     - 35
     - 133
     - 179
   * - ff_cold_low
     - 62.9
     - 67.6
     - 9.8
     - 0.231
     - 0.679
     - 0.412
     - 248
     - 219
     - 184
   * - ff_cold_high
     - 62.9
     - 67.7
     - 12.9
     - 0.589
     - 0.775
     - 0.411
     - 248
     - 219
     - 184
   * - sf_cold
     - 60.0
     - 72.8
     - 13.5
     - 0.154
     - 0.649
     - 0.507
     - 129
     - 215
     - 272
   * - sf_hot
     - 71.5
     - 62.2
     - 4.8
     - 0.461
     - 0.662
     - 0.174
     - 76
     - 66
     - 153
   * - fs_cold
     - 62.3
     - 73.5
     - 12.0
     - 0.203
     - 0.631
     - 0.445
     - 207
     - 286
     - 208
   * - fs_hot
     - 74.1
     - 67.3
     - 4.6
     - 0.535
     - 0.636
     - 0.099
     - 157
     - 139
     - 87
   * - ss_bcs_cold
     - 60.8
     - 75.9
     - 16.3
     - 0.134
     - 0.598
     - 0.533
     - 74
     - 279
     - 303
   * - ff_wcs_hot
     - 74.6
     - 57.7
     - 5.0
     - 0.575
     - 0.680
     - 0.070
     - 224
     - 71
     - 53

Misses
------

Every block works at every crossing. The supply current, ratio, TC, line, phase margin,
settling, start-up and injector rows are met at all ten. The misses are these.

- ``vref_corners`` (0.45 V to 0.55 V) is missed at three crossings: 0.5548 V at ss_bcs_cold,
  0.5527 V at ss_hot_high and 0.4384 V at ff_wcs_hot. VREF05 follows the NMOS threshold through
  VGS1 and the passives through the branch current, and the macro is untrimmed, so its process
  spread at these crossings is -12.3% to +11.0% of 0.5 V. The design is not changed for it. The
  misses are listed in signoff/pending and the datasheet states the untrimmed spread.
- ``mirror_headroom`` (VSD of M12 at least 0.28 V) is missed wherever VREF08 sits high at
  1.08 V: 0.192 V at ss_bcs_cold, 0.202 V at ss_hot_low and 0.242 V at sf_cold. VSD12 is
  VDD - VTOP, and 0.28 V at 1.08 V needs VTOP at most 0.80 V, which the untrimmed spread above
  nominal rules out. It is listed in signoff/pending.
- ``m12_saturation`` (M12 at least 50 mV above Vdsat at 1.08 V) is missed at ss, 105 C with
  35 mV. The mirror still holds ``line08`` at 6.54 mV there. It is listed in signoff/pending.
- The rows that apply to typical alone are also printed at the crossings and are not misses of
  the specification there: ``vref_typ`` at every crossing, the stretch
  TC ``tc05_typ`` at ss_bcs_cold (71.4 ppm/C) and ff_wcs_hot (116.4 ppm/C), and the stretch
  current ``idd_hot`` at 105 C at ss_hot_low, ss_hot_high and ss_bcs_cold (6.04 to 6.88 uA).

The lowest margins that are met are ``line08`` at 6.68 mV at ss_bcs_cold, below 7 mV at every
crossing, the start-up's release at 0.065 of VTOP after the 2 mV point at ss_bcs_cold, the
latest release at 0.775 of VTOP at ff_cold_high, the folding sinks at 53 mV above Vdsat at
ff_wcs_hot, and the start-up block's idle current of 6.4 nA at ff_wcs_hot. The loop gain at DC
is lowest at ff_wcs_hot (57.7 dB), where line08 is still only 1.48 mV.

Resistor steps
--------------

``make steps`` runs ``vref`` and ``tc`` at tt on the schematic core with R1 and then R2 one unit
of rppd longer (``tb/steps.toml``). The figures below come from that run.

.. list-table::
   :header-rows: 1

   * - Step
     - R1 (units)
     - R2A, R2B (units each)
     - VREF05 (V)
     - Change (mV)
     - TC05 (ppm/C)
     - Ratio
   * - base
     - 15
     - 20
     - 0.49983
     - 0
     - 32.0
     - 1.6000
   * - r1_16
     - 16
     - 20
     - 0.48589
     - -13.9
     - 101.0
     - 1.6000
   * - r2_21
     - 15
     - 21
     - 0.48231
     - -17.5
     - 50.1
     - 1.6000

One unit on R1 (6.7% of it) lowers the PTAT current enough to tip the box TC from 32 ppm/C to
101 ppm/C, and one unit on each R2 (5%) moves the TC by 18 ppm/C. Each step moves VREF05 by 3 to
4 times the 5 mV half-width of ``vref_typ``, so the resistors alone can't set the centre and
slope finer than one unit. The base row on the schematic core gives the same TC as the
extracted core at tt (32.0 ppm/C in ``make corners``).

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
