Mirror headroom: R2A and R2B one unit longer
============================================

VSD12 is VDD - VTOP. At slow_cold (ss, 1.08 V, -40 C, wcs passives) VTOP is 0.862 V, because the
untrimmed spread lifts it 7.8% above nominal, and VSD12 is 0.218 V against the specification's
0.28 V. A longer R2 lowers the CTAT current and with it the branch current and VTOP.

Change
------

R2A and R2B were taken from 20 to 21 units (420 kohm), with their taps VAT and VBT still 16 units
above VSS. Everything else was left as built.

Run
---

``make steps`` typed out the netlist as step ``r2_21`` (``spice/pv_core.py --r2-units=21``), and
``signoff sim -D step=r2_21 tb/steps.toml vref --corner slow_cold,tt --samples 0`` ran the vref
bench on the schematic core.

Result
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Base
     - R2 at 21 units
   * - VSD12 at slow_cold (V)
     - 0.218
     - 0.250
   * - VREF05 at tt (V)
     - 0.4998
     - 0.4823
   * - Supply current at tt (uA)
     - 5.59
     - 5.39

VSD12 gained 32 mV and is still 30 mV short of 0.28 V. VREF05 at tt fell 17.5 mV, out of the
specification's 0.495 V to 0.505 V at typical, so the change was not kept. Reaching 0.28 V this
way needs VTOP at most 0.80 V at slow_cold, which puts VREF05 near 0.464 V at tt.
