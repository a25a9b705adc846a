Design review
=============

The architecture was reviewed before design began by readers who had no part in it and who
worked concrete cases through it by hand. A second reading of the plan later added two cases on
the start-up circuit (S1 and S2). Each finding is listed below with its failing case, its
severity, the fix that the design took and the run that covers it. A run named here is a bench
of ``signoff/powvane.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M2 is a diode, so its VDS is VGS1 - n·VT·ln 8. With VGS1 near 0.25 V it falls to about
       2 VT at 105 C, the PTAT voltage comes out short and VREF05 drops by about 20 mV.
     - high
     - VGS1 is at least 0.37 V at tt and 27 C. M1 and the M2 units are stacks of short
       units, whose threshold is near 0.5 V.
     - ``tc`` prints ``vds2_vt`` (VDS of M2 over VT at 105 C) at every corner.
   * - R2
     - Every error also moves the branch currents and VGS1, so an amplifier offset reaches
       VREF05 about 5.7 times and a threshold step of M1 about 5.2 times. The kit's
       per-instance length and width draws do not shrink with area. The first sizes summed
       to nearly the whole 1.67% limit.
     - high
     - Large matched devices (M1 and each M2 unit as a series stack, M10 to M12 at 160 um²),
       M2 as eight separate instances, and an amplifier offset budget of 0.7 mV sigma scaled
       by the tap fraction.
     - ``spread05`` over 40 fixed seeds at tt.
   * - R3
     - An inverter whose NMOS senses VA has a PMOS current that changes about 14 times
       between the corners, so no single trip point releases between 40% and 60% of the
       branch current everywhere, and its PMOS draws current while the reference runs.
     - high
     - The start-up senses VTOP, which is I·R3 and so linear in the branch current, with a
       weak thick-oxide PMOS and a stack of short NMOS units (see S1).
     - ``settle`` prints ``release_frac`` and ``istart_na`` for both ramps at every corner.
   * - R4
     - A current drawn from PG becomes an amplifier input error. An LV NMOS injector leaks
       tens of nA per um at 105 C and moves VREF05 by more than the whole TC box.
     - high
     - The injector is a narrow ``sg13_hv_nmos``, and the current into PG after release must
       be at most 0.5 nA at fast_hot.
     - ``vref``, ``settle`` (``inj_na``), ``tc`` (``tc_inj_na``) and ``line``
       (``line_inj05_na``, ``line_inj08_na``) at every corner.
   * - R5
     - A partial start with a leaking injector still gives VREF inside the 15% guard and a
       ratio of 1.6, so a settling time alone would pass it.
     - medium
     - ``settle`` prints a time only when the injector carries at most 0.5 nA, VB - VA is
       within 3 mV, the start-up block draws at most 10 nA and VREF is within 15% of nominal.
     - ``settle``, and the unit tests of the settling measurement. The planted fault that
       widens the injector is not built yet.
   * - R6
     - At slow_cold M12, the amplifier tail and the input pair have little VDS to spare.
     - medium
     - M10 to M12 and the tail on 10 um channels, the input pair in its own n-well at its
       common source, and the amplifier senses taps at 0.8 of R2A and R2B.
     - ``vref`` prints ``vsd12_v`` at every corner and ``line08`` runs at slow_cold. The
       operating-point table of headroom at every corner is not built yet.
   * - R7
     - VREF05 follows the NMOS threshold with a gain of about R3tap/R2, so the process
       corners move it by about ±40 mV and leave M12 with less VSD at slow_cold.
     - medium
     - The process spread is budgeted at ±5% of VREF05 and M12 stays saturated down to
       0.2 V of VSD.
     - ``vref`` at tt, slow_cold and fast_hot prints ``vref05_v`` and ``vsd12_v``. The sf and
       fs runs are not built yet.
   * - R8
     - One 80 kΩ resistor unit is too coarse to centre VREF and zero the TC.
     - medium
     - One rppd unit of about 20 kΩ builds R1, R2A, R2B and R3, and R3 is 8 equal groups
       tapped after the fifth.
     - ``tc`` and ``vref`` at tt. The sweep of R1 and R2 by one unit is not built yet.
   * - R9
     - A configuration of kind analog can't include the limits of kind models, so the drawn
       core has no locked limits.
     - medium
     - A locked ``pv_core.limits.toml`` of kind analog must come with the layout.
     - Not built yet, because the core is not drawn.
   * - S1
     - The plan's sensor compares a PG-mirror leg with a scaled copy of M1 on VA. At zero
       current the copy leaks more than the leg, which is off, so the sensor reads released
       and the injector never fires.
     - high
     - The sensing inverter reads VTOP instead. At zero current VTOP is 0 V, so its output is
       high and the injector is on until VTOP passes the trip point.
     - ``settle`` for both ramps at every corner. The 40 start-up seeds at fast_hot are not
       run yet.
   * - S2
     - After release a PG-mirror leg carries its share of the core current for ever, which no
       row sees.
     - medium
     - The sensing inverter has no leg from PG. Once VTOP sits near 0.8 V its thick-oxide
       PMOS has only VDD - VTOP of gate drive.
     - ``vref`` and ``settle`` print the start-up block's whole supply current
       (``istart_na``), and ``settle`` withholds its time above 10 nA.
