Mirror headroom: a wider output mirror
======================================

VSD12 is VDD - VTOP, 0.218 V at slow_cold (ss, 1.08 V, -40 C, wcs passives) against the
specification's 0.28 V. A wider mirror lowers the VSG that M10 to M12 need, and was tried to see
whether M12 could then work with less drop, or the operating point would move.

Change
------

M10, M11 and M12 were made twice as wide, 64 um by 10 um in eight fingers each, in a copy of the
core netlist (step ``mirror_wide``). The diodes and resistors were left as built.

Run
---

``signoff sim -D step=mirror_wide tb/steps.toml vref --corner slow_cold,tt --samples 0`` ran the vref
bench on the schematic core.

Result
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Base
     - Mirror 64 um by 10 um
   * - VSD12 at slow_cold (V)
     - 0.218
     - 0.217
   * - VREF05 at tt (V)
     - 0.4998
     - 0.4999
   * - Supply current at tt (uA)
     - 5.59
     - 4.68

VSD12 did not move, because VTOP is the branch current times R3, and the mirror's width sets
neither. The supply current fell by 0.9 uA, as expected when PG sits closer to VDD, because the
amplifier's tail takes its bias from PG and keeps its own width.
The change gives no headroom and was not kept.
