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
     - ``settle``, the unit tests of the settling measurement, and the planted fault
       ``tests/faults/injector_wide.patch`` (the injector 20 times wider), which ``settle``
       must refuse in ``signoff run``.
   * - R6
     - At slow_cold M12, the amplifier tail and the input pair have little VDS to spare.
     - medium
     - M10 to M12 and the tail on 10 um channels, the input pair in its own n-well at its
       common source, and the amplifier senses taps at 0.8 of R2A and R2B.
     - ``headroom`` prints VDS minus Vdsat of M12, the tail, the input pair, the sinks, the
       cascodes and the load at 1.08 V at every corner, held by the rows ``m12_saturation``,
       ``tail_saturation``, ``pair_saturation`` and ``sink_saturation`` (at least 50 mV), and
       ``make crossings`` runs it at the ten crossings.
   * - R7
     - VREF05 follows the NMOS threshold with a gain of about R3tap/R2, so the process
       corners move it by about ±40 mV and leave M12 with less VSD at slow_cold.
     - medium
     - The process spread is budgeted at ±5% of VREF05 and M12 stays saturated down to
       0.2 V of VSD.
     - ``vref`` at tt, slow_cold and fast_hot prints ``vref05_v`` and ``vsd12_v``, and
       ``make crossings`` runs it at sf and fs at both ends of temperature and at the
       crossings of transistors against passives (see D7).
   * - R8
     - One 80 kΩ resistor unit is too coarse to centre VREF and zero the TC.
     - medium
     - One rppd unit of about 20 kΩ builds R1, R2A, R2B and R3, and R3 is 8 equal groups
       tapped after the fifth.
     - ``tc`` and ``vref`` at tt, and ``make steps``, which runs both with R1 and with R2
       one unit longer, and ``make widths``, which runs both with the width of M1 and the
       M2 units swept from 4.5 um to 7 um. Both are recorded in the crossing record.
   * - R9
     - A configuration of kind analog can't include the limits of kind models, so the drawn
       core has no locked limits.
     - medium
     - A locked ``pv_core.limits.toml`` of kind analog must come with the layout.
     - ``signoff/pv_core.toml`` includes the locked ``pv_core.limits.toml`` and runs DRC,
       LVS, extraction and ``tc05_core`` on the drawn core.
   * - S1
     - The plan's sensor compares a PG-mirror leg with a scaled copy of M1 on VA. At zero
       current the copy leaks more than the leg, which is off, so the sensor reads released
       and the injector never fires.
     - high
     - The sensing inverter reads VTOP instead. At zero current VTOP is 0 V, so its output is
       high and the injector is on until VTOP passes the trip point.
     - ``settle`` for both ramps at every corner, ``startup_on_mismatch`` (the injector's
       current at zero core current over 40 seeds at fast_hot) and ``settle_mismatch`` (40
       seeds at slow_cold and fast_hot).
   * - S2
     - After release a PG-mirror leg carries its share of the core current for ever, which no
       row sees.
     - medium
     - The sensing inverter has no leg from PG. Once VTOP sits near 0.8 V its thick-oxide
       PMOS has only VDD - VTOP of gate drive.
     - ``vref`` and ``settle`` print the start-up block's whole supply current
       (``istart_na``), and ``settle`` withholds its time above 10 nA.

Review of the design as built
-----------------------------

The landed design was read again against the same requirements once its three corners were met,
and worked through at the crossings, under mismatch and with the drawn core in mind. Each finding
below names the run that covers it. "make crossings" is the record in the crossing document,
and the figures quoted are from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The start-up released at 44.6% of the corner's own VTOP at slow_cold, before the open
       loop's own drive (VBT - VAT) could hold the start against the amplifier's offset, and
       CI ran no start under mismatch, so nothing could fail on it.
     - high
     - The sense stack is six thick-oxide NMOS units, which release at 0.580 of VTOP at
       slow_cold against the 2 mV point at 0.540, and the injector is 0.3 um by 14 um, the
       kit's least width for thick oxide. The release comes after the 2 mV point by at least
       0.029 of VTOP (ss, bcs, -40 C) and no later than 0.759 of VTOP (ff, -40 C, 1.32 V) at
       every corner and cold crossing, in the startup bench with the start-up drawn and
       extracted.
     - ``startup`` (``trip_frac``, ``drive_frac``) with the rows ``startup_release_margin``
       and ``startup_release_late`` at every corner, ``settle_mismatch`` over 40 seeds at
       slow_cold and fast_hot on the 1 ms ramp, and ``make crossings``.
   * - D2
     - The start-up bench divided the trip point by a fixed 0.8 V, which reads 0.481 at
       slow_cold for a true share of 0.446.
     - medium
     - The bench divides by the corner's own VTOP from a closed-loop operating point.
     - ``startup``, and the unit test of the window with two corners' values.
   * - D3
     - Dummy fingers that share a diffusion with VA or N2, and floating dummy strips, survive
       LVS reduction as extra devices and leak across the signal nodes.
     - medium
     - The dummy strips at the ends of the stack column are poly without active, tied to VSS.
       The mirror's dummy fingers stand on islands of their own with every terminal on VDD, and
       both heads of each dummy resistor unit are on VSS.
     - ``lvs`` of ``signoff/pv_core.toml`` (630 devices matched).
   * - D4
     - The specification asks for 0.28 V across the output mirror. VSD12 is VDD - VTOP, which
       is 0.218 V at slow_cold and 0.192 V at ss, bcs, -40 C, because the untrimmed spread puts
       VTOP up to 7.8% above nominal.
     - medium
     - None within the untrimmed design. M12 is 32 um by 10 um in four fingers, so it stays
       106 mV above its Vdsat at slow_cold. The miss is listed with its figure.
     - ``mirror_headroom`` on ``vref.vsd12_v`` at every corner (listed in signoff/pending),
       ``m12_saturation`` on ``headroom``, and ``make crossings``.
   * - D5
     - The DC temperature sweep of ``tc`` started at -40 C from no solution and failed at ff,
       wcs, 105 C, 1.32 V.
     - medium
     - ``tc`` sweeps outwards from a solved point at 25 C on each range, and the measurement
       joins the two halves.
     - ``tc`` at every corner, its unit tests, and figures at all ten crossings in
       ``make crossings``.
   * - D6
     - line08 reached 8.2 mV at sf, 105 C, 1.32 V, with little margin to 10 mV.
     - medium
     - The mirror is twice as wide at the same length, so M12 stays in saturation at ss and
       105 C, and ``line`` runs as a slow supply ramp. line08 is at most 6.68 mV at every
       corner and crossing (ss, bcs, -40 C).
     - ``line`` at every corner, and ``make crossings``.
   * - D7
     - VREF05 leaves 0.45 V to 0.55 V at ff, wcs, 105 C, at ss, bcs, -40 C and at ss, 105 C,
       1.32 V.
     - medium
     - None in the untrimmed design. The misses (0.4384 V, 0.5548 V and 0.5527 V) are listed
       in signoff/pending and stated as the untrimmed process spread.
     - ``vref`` in ``make crossings``.
   * - D8
     - The macro restarted without end on the 10 us ramp with RSEL high at -40 C above 1.08 V.
     - high
     - A 1.5 pF MIM capacitor on VA slows VA to VB's pace.
     - ``settle_cold`` in signoff/powvane_cold.toml.

Review of the curvature trim
----------------------------

The plan for the two-bit curvature trim, the power-down and the drawn macro was read against the
same requirements and the landed records, with single-device runs of the trim switch, and no
whole-circuit bench. The trim's findings are below. M5 belongs to the drawn macro and was closed
when the macro was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The step was sized from a PTAT share of 125 mV, but the core amplifies a change of R1
       about 1.8 times, because VGS1 follows the branch current. The planned 2.4% of R1 (7.2
       kohm) gives 18.6 uV/K a step in ``make steps``, beyond the step row's 12.5 uV/K.
     - high
     - ``make steps`` at tt on the schematic with R1 changed by -7.2, -4 and +8 kohm gave slopes
       of +16.5, +8.1 and -21.6 uV/K against -2.1 uV/K at code 00, so the step is 0.2 rppd unit
       (4 kohm, 1.3% of R1). R1 stays 15 units at code 00, built from the one unit. Its third
       trim branch was later made four units long, so R1 is 15.044 units at code 00 (Design failures,
       "One mismatch seed at fast_hot trimmed past the limit").
     - ``make steps`` (the steps table of the crossing record), and ``trim_step``,
       ``trim_step_spread`` and ``trim_monotonic`` on the trim bench.
   * - M2
     - The model moved VREF05 by -8.5 mV for R1 one unit longer where the transistors moved
       -13.9 mV, so it could not follow the code.
     - medium
     - The model bench runs the transistors at every code at its corner and fits two terms of
       the code's effect (kdvgs on Delta VGS, kvgs on VGS1), both zero at code 00.
     - ``model`` at code 00 and ``model_codes`` at the other three codes, at every corner.
   * - M3
     - Two reads with the curvature fixed at its tt value bias the slope by 67·(c - 4.1e-7)
       uV/K, so a fast part with c = 4.8e-7 and b = +12 uV/K is given code -2 (47 ppm/C) where
       code -1 gives 40 ppm/C.
     - medium
     - Three reads at -40 C, 27 C and 105 C, with the slope and curvature fitted for each part
       by powvane/trim.py.
     - tests/test_trim.py (the three cases of the finding and the two-read counter-case), and
       the trim bench at ff_cold_low and ff_cold_high in ``make crossings``.
   * - M4
     - At the crossings of fast transistors with slow passives and the reverse the slope at code
       00 reaches about 50 uV/K, beyond the reach of two bits.
     - medium
     - The range stays sized for the corners. The crossing record fits the slope and curvature
       at the ten crossings from the tc runs and runs the trim bench there, and lists every
       crossing beyond the trim's reach with its trimmed TC, as the datasheet does.
     - ``tc`` and ``trim`` in ``make crossings``.
   * - M5
     - The project's measurement of LU.b and the wide-metal spacing (powvane.rules) runs only on
       pv_core, so the macro's rails and the amplifier's sink rows would go unchecked.
     - medium
     - The rules bench and its three rows (``latchup_macro``, ``latchup_distance_macro`` and
       ``wide_space_macro``) run in signoff/powvane_macro.toml on the whole macro, which covers
       every block and the top cell's rails and wires, and signoff/pv_amp.toml runs them on the
       amplifier alone. The macro's VDD and VSS rails are 2 um wide and 1 um apart.
     - tests/cases/metal3_rails.gds (two 2 um Metal3 rails 0.22 um apart over 20 um, written by
       tests/cases/metal3_rails.py) gives exactly one wide-space violation in tests/test_rules.py,
       and ``signoff run signoff/powvane_macro.toml`` prints lub_worst_um for the macro.

Power-down checks of the same review
------------------------------------

The same review checked the power-down by hand and with single-device runs of the PG pull-up and
the injector's series NMOS, and raised no finding on it. Its estimates stand below against the
runs of the revision that added EN: ``make test`` (``signoff run signoff/powvane.toml``,
extracted core and schematic blocks) and ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Estimate of the review
     - Run
     - Result
   * - Off current about 12 nA at fast_hot and 0.2 nA at tt
     - enable bench, 100 us after EN falls: 49.0 nA at fast_hot and 2.53 nA at tt; the model
       bench's transient from an operating point with EN low settles at 49.0 nA and 0.93 nA
     - four times the estimate at fast_hot, within ``idd_off`` (100 nA) and ``idd_off_typ``
       (10 nA at tt)
   * - VREF about 1.7 mV with EN at 0
     - enable bench: 1.86 mV at fast_hot, 0.04 mV at tt
     - held, within ``vref_off`` (10 mV)
   * - The pull-up leaks 0.06 nA into PG at fast_hot
     - injector bench: 0.057 nA at fast_hot, 0.057 nA at ff_wcs_hot
     - held, within ``pullup_leak`` (0.1 nA)
   * - The pull-up gives 2.1 uA at slow_cold
     - not run: no bench measures the pull-up's current alone; every power-down of the enable
       bench reached its off current
     - not checked by a run
   * - The series NMOS drops under 3 mV
     - not run alone; the injector bench gives 0.133 uA at zero core current at slow_cold, and the
       start-up bench a release at 0.607 of VTOP, 0.067 after the 2 mV point there
     - the release-window rows hold with it
   * - EN glitches, EN late and EN before VDD
     - enable bench, sequences 1 to 3 on both ranges at the three corners and ten crossings, each
       a complete start; slowest 20.1 us at slow_cold
     - held, within ``wake_settle`` (200 us)
   * - The release window at codes -2 and +1
     - not run on this revision: every start-up run is at code 00
     - not checked by a run
