Mirror headroom: wider diode units
==================================

VSD12 is VDD - VTOP, 0.218 V at slow_cold (ss, 1.08 V, -40 C, wcs passives) against the
specification's 0.28 V. Wider M1 and M2 units lower the current density and with it VGS1, the CTAT
current and VTOP.

Change
------

The M1 and M2 units were widened from 5.67 um to 6.3 um, each stack still 60 units of 0.3 um.
The resistors and the mirror were left as built.

Run
---

``make widths`` typed out the netlist as step ``width_6.3`` (``spice/pv_core.py --unit-width=6.3``),
and ``signoff sim -D step=width_6.3 tb/steps.toml vref --corner slow_cold,tt --samples 0`` ran the
vref bench on the schematic core.

Result
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Base
     - Units 6.3 um wide
   * - VSD12 at slow_cold (V)
     - 0.218
     - 0.234
   * - VREF05 at tt (V)
     - 0.4998
     - 0.4869
   * - Supply current at tt (uA)
     - 5.59
     - 5.44

VSD12 gained only 16 mV, while VREF05 at tt fell 12.9 mV, out of the specification's 0.495 V to
0.505 V at typical. The change was not kept. The width stays the knob that centres the TC, as
the width sweep in the crossing record shows.
