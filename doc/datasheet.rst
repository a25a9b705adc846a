.. Made by make datasheet (python3 -m powvane.datasheet) from the last sign-off runs.
.. Change the generator, not this file.

Powvane datasheet
=================

Powvane is an all-CMOS voltage reference macro for IHP SG13G2. It gives 0.5 V or 0.8 V on VREF,
chosen by the static pin RSEL, from a 1.08 V to 1.32 V supply over -40 C to 105 C. Two stacks of
weak-inversion NMOS diodes (M1, and M2 of eight units) set a PTAT current in R1 and a CTAT
current in R2, a PMOS mirror copies their sum into R3, and R3 is tapped at 5/8 of its length for
the 0.5 V range. Every resistor is one rppd unit, so the ratio of the ranges is 1.6 by
construction. Its level is untrimmed. A two-bit curvature trim on TRIM1 and TRIM0 changes R1 in
steps of 0.2 unit, which tilts VREF against temperature, so that a production test can centre
the curvature of each part in the temperature range. The macro holds no logic, because RSEL and
the trim pins are static pins that transistor-level gates take directly or through an inverter.
EN powers the macro down: it pulls PG to VDD, which turns off the mirror and the amplifier, and
opens the injector's foot, so the macro draws only leakage and VREF falls to 0 V.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Use
   * - VDD
     - supply
     - 1.08 V to 1.32 V
   * - VSS
     - ground
     - 
   * - EN
     - static CMOS input
     - high runs the reference, low powers it down with VREF at 0 V
   * - RSEL
     - static CMOS input
     - low selects 0.5 V, high selects 0.8 V
   * - TRIM1, TRIM0
     - static CMOS inputs
     - curvature trim code, two's complement from -2 to +1, 00 untrimmed
   * - VREF
     - output
     - drives a capacitor or a thick-oxide MOS gate, at most 2 pF, no DC load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 V to 1.32 V
   * - Temperature
     - -40 C to 105 C
   * - EN
     - held at VDD for every row but the power-down rows, which drive it
   * - RSEL
     - held at VSS or VDD
   * - Load on VREF
     - a capacitor or a thick-oxide MOS gate, at most 2 pF, because VREF is the resistor tap itself. The gate current of a thin-oxide gate is a DC load, and each nA of it lowers VREF by the output impedance given under Figures for integration
   * - TRIM1, TRIM0
     - held at VSS or VDD, code 00 for every row unless the row names the trim

Specification
-------------

The table holds every row of the specification and the project's own rows, with its limit, the
value at tt and the value nearest the limit over the corners, with where it was. The corners
are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V,
105 C, bcs passives). The rows of the whole macro come from ``signoff run signoff/powvane.toml``
(verdict SIGNOFF OPEN), which simulates the four leaf blocks, each from its own
extraction by Magic, wired as the top subcircuit wires them. The amplifier's extracted fingers
are merged into multi-finger devices there (``make merged``). Each drawn block is also judged
on its own, with the other blocks from their schematics, and the assembled macro from the
extraction of its top cell, wiring included. All of them ran in ``make test`` on the revision
that this datasheet was made from. In the view column, "extracted blocks" is the whole macro
from the blocks' extractions, "extracted block" is the block of its table from its extraction,
"extracted macro" is the top cell's extraction, and "model" is the Verilog-A model.

Whole macro
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - What
     - Limit
     - tt
     - Worst
     - Where
     - View
     - Status
   * - vref_typ
     - VREF on the 0.5 V range at 1.2 V, 27 C, typical
     - 0.495 to 0.505 V
     - 0.4991
     - 0.4991
     - tt
     - extracted blocks
     - met
   * - vref_corners
     - VREF on the 0.5 V range, untrimmed, at every corner
     - 0.45 to 0.55 V
     - 0.4991
     - 0.5384
     - slow_cold
     - extracted blocks
     - met
   * - tc05
     - Box-method TC of VREF, 0.5 V range, -40 to 105 C
     - at most 175 ppm/C
     - 34.13
     - 57.49
     - fast_hot
     - extracted blocks
     - met
   * - tc05_typ
     - Box-method TC of VREF, 0.5 V range, -40 to 105 C, at typical
     - at most 60 ppm/C
     - 34.13
     - 34.13
     - tt
     - extracted blocks
     - met (stretch)
   * - ratio
     - VREF on the 0.8 V range over VREF on the 0.5 V range
     - 1.584 to 1.616
     - 1.6
     - 1.6
     - fast_hot
     - extracted blocks
     - met
   * - spread05
     - Untrimmed mismatch spread of VREF at 27 C, 0.5 V range, as sigma over mean (3 sigma at most 5%)
     - at most 0.0166667
     - 0.008523
     - 0.008523
     - tt, sigma/mean of 40 samples
     - extracted blocks
     - met
   * - line05
     - VREF change over 1.08 to 1.32 V, 0.5 V range
     - at most 10 mV
     - 1.871
     - 3.364
     - slow_cold
     - extracted blocks
     - met
   * - line08
     - VREF change over 1.08 to 1.32 V, 0.8 V range
     - at most 10 mV
     - 2.986
     - 5.37
     - slow_cold
     - extracted blocks
     - met
   * - idd
     - Supply current at 1.2 V, 27 C, typical
     - at most 12 uA
     - 5.583
     - 5.583
     - tt
     - extracted blocks
     - met
   * - idd_hot
     - Supply current at 1.2 V, 105 C, typical
     - at most 6 uA
     - 5.506
     - 5.506
     - tt temp=105
     - extracted blocks
     - met (stretch)
   * - settle
     - Settling within 1% after the end of a 10 us or 1 ms supply ramp, with no stuck state
     - at most 200 us
     - 7.418
     - 16.72
     - slow_cold ramp_us=10 rsel=1
     - extracted blocks
     - met
   * - mirror_headroom
     - Voltage across the output mirror M12 (VDD - VTOP), at least 0.28 V
     - at least 0.28 V
     - 0.4014
     - 0.2185
     - slow_cold
     - extracted blocks
     - unmet, listed in signoff/pending
   * - pm
     - Loop phase margin, loop broken at the amplifier output
     - at least 50 deg
     - 78.27
     - 56.72
     - slow_cold
     - extracted blocks
     - met
   * - model
     - Verilog-A model against the transistors on VREF over -40 to 105 C, both ranges
     - at most 3 mV
     - 1.434
     - 1.692
     - fast_hot
     - model against transistors
     - met
   * - m12_saturation
     - VSD of M12 above its Vdsat at 1.08 V
     - at least 50 mV
     - 147.6
     - 106.5
     - slow_cold vdd=1.08
     - extracted blocks
     - met
   * - tail_saturation
     - VSD of the amplifier's tail above its Vdsat at 1.08 V
     - at least 50 mV
     - 318
     - 194.8
     - slow_cold vdd=1.08
     - extracted blocks
     - met
   * - pair_saturation
     - VSD of the amplifier's input pair above its Vdsat at 1.08 V
     - at least 50 mV
     - 188.6
     - 71.05
     - fast_hot vdd=1.08
     - extracted blocks
     - met
   * - sink_saturation
     - Drop across the amplifier's folding sinks above their Vdsat at 1.08 V
     - at least 50 mV
     - 186.2
     - 70.23
     - fast_hot vdd=1.08
     - extracted blocks
     - met
   * - startup_on
     - Injector current at zero core current, so that the start-up fires from the zero state
     - at least 0.1 uA
     - 0.3187
     - 0.1371
     - slow_cold
     - extracted blocks
     - met
   * - startup_on_mismatch
     - Injector current at zero core current over 40 mismatch seeds at fast_hot
     - at least 0.1 uA
     - 
     - 0.5043
     - fast_hot sample 9
     - extracted blocks
     - met
   * - pullup_leak
     - Leakage of the power-down pull-up into PG with EN high, which adds to the gate currents on PG
     - at most 0.1 nA
     - 0.0001579
     - 0.05607
     - fast_hot
     - extracted blocks
     - met
   * - startup_idle
     - Supply current of the start-up block after release
     - at most 10 nA
     - 0.007392
     - 5.39
     - fast_hot ramp_us=10 rsel=1
     - extracted blocks
     - met
   * - injector_leak
     - Net current that the released start-up block draws from PG, the injector's less the power-down pull-up's leakage
     - at most 0.5 nA
     - 0.0001567
     - 0.05558
     - fast_hot ramp_us=10 rsel=0
     - extracted blocks
     - met
   * - startup_release_late
     - VTOP at which the injector falls to 10 nA, as a share of the corner's own closed-loop VTOP, so that the injector is off in steady state
     - at most 0.85 V/V
     - 0.6605
     - 0.6605
     - tt
     - extracted blocks
     - met
   * - startup_release_margin
     - Share of VTOP at release less the share at which the open loop's own drive (VAT - VBT) exceeds 2 mV, so that the loop holds the start against three sigma of amplifier offset
     - at least 0 V/V
     - 0.3405
     - 0.04055
     - slow_cold
     - extracted blocks
     - met
   * - settle_mismatch
     - Settling after a 1 ms supply ramp over 40 mismatch seeds, printed only for a complete start
     - at most 200 us
     - 
     - 0
     - slow_cold ramp_us=1000 rsel=0 sample 1
     - extracted blocks
     - met
   * - model_codes
     - Verilog-A model against the transistors on VREF over -40 to 105 C, both ranges, at trim codes -2, -1 and +1
     - at most 3 mV
     - 1.504
     - 1.888
     - slow_cold
     - model fit
     - met
   * - supply_multiple
     - Supply current over the branch current in the model's fit, which holds the supply current near four and a half branch currents at every corner
     - at most 5 A/A
     - 4.443
     - 4.482
     - fast_hot
     - model fit
     - met
   * - tc05_trimmed
     - Box TC of VREF on the 0.5 V range at the code that the production procedure chooses from three reads
     - at most 45 ppm/C
     - 42.51
     - 46.94
     - fast_hot sample 4
     - extracted blocks
     - unmet, listed in signoff/pending
   * - trim_step
     - Slope of VREF05 added by one step of the trim code, mean of the three steps
     - 7.5 to 12.5 uV/K
     - 9.802
     - 9.802
     - tt
     - extracted blocks
     - met
   * - trim_step_spread
     - Largest over smallest of the three steps of the trim code, equal within 20%
     - at most 1.2
     - 1.057
     - 1.057
     - tt
     - extracted blocks
     - met
   * - trim_monotonic
     - Smallest slope step between neighbouring codes, positive when the codes are monotonic
     - at least 0 uV/K
     - 9.508
     - 8.723
     - slow_cold
     - extracted blocks
     - met
   * - idd_off_typ
     - Supply current with EN low, from the transient 100 us after EN falls
     - at most 10 nA
     - 2.911
     - 2.911
     - tt rsel=0 seq=2
     - extracted blocks
     - met
   * - idd_off
     - Supply current with EN low, from the transient 100 us after EN falls
     - at most 100 nA
     - 2.911
     - 48.77
     - fast_hot rsel=0 seq=0
     - extracted blocks
     - met
   * - wake_settle
     - Settling within 1% after EN rises, or after the supply ramp where EN rose first, printed only for a complete start
     - at most 200 us
     - 9.48
     - 19.49
     - slow_cold rsel=1 seq=2
     - extracted blocks
     - met
   * - vref_off
     - VREF with EN low, 100 us after EN falls
     - at most 10 mV
     - 0.03921
     - 1.847
     - fast_hot rsel=1 seq=0
     - extracted blocks
     - met
   * - dip_settle
     - VREF back within 1% of its level before the dip, from the supply's return after 18 us at 0.5 V, printed only for a complete restart
     - at most 200 us
     - 2.552
     - 9.345
     - slow_cold rsel=1
     - extracted blocks
     - met

Start at -40 C above 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/powvane_cold.toml`` (verdict SIGNOFF PASS) starts the macro, with the same
four extracted blocks, on the 10 us ramp with RSEL high at -40 C, at tt with 1.32 V (tt_cold_high)
and at ss with wcs passives at 1.14 V, 1.2 V and 1.32 V (ss_cold_114, ss_cold_120, ss_cold_132).
The locked corners pair ss only with 1.08 V, and a higher supply makes the sense inverter let go later.

.. list-table::
   :header-rows: 1

   * - Row
     - What
     - Limit
     - tt
     - Worst
     - Where
     - View
     - Status
   * - settle_cold
     - Settling within 1% after the end of a 10 us supply ramp on the 0.8 V range at -40 C, printed only for a complete start
     - at most 200 us
     - 
     - 13.44
     - ss_cold_114 ramp_us=10 rsel=1
     - extracted blocks
     - met

Drawn core
~~~~~~~~~~

``signoff run signoff/pv_core.toml`` ends SIGNOFF PASS (drc pass, faults pass, goals n/a, lef n/a, lock pass, lvs pass, pex pass, rebuilt n/a, spec pass).

.. list-table::
   :header-rows: 1

   * - Row
     - What
     - Limit
     - tt
     - Worst
     - Where
     - View
     - Status
   * - tc05_core
     - Box-method TC of VREF, 0.5 V range, -40 to 105 C, with the core drawn and extracted
     - at most 175 ppm/C
     - 34.14
     - 57.54
     - fast_hot
     - extracted block
     - met
   * - latchup_core
     - N+ parts outside a well more than 20 um from a substrate tie (LU.b, any part of the area)
     - at most 0
     - 0
     - 0
     - tt
     - extracted block
     - met
   * - latchup_distance_core
     - Largest distance from an N+ part outside a well to its nearest substrate tie
     - at most 20 um
     - 17.37
     - 17.37
     - tt
     - extracted block
     - met
   * - wide_space_core
     - Spacings under the wide-metal rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR
     - at most 0
     - 0
     - 0
     - tt
     - extracted block
     - met
Drawn amplifier
~~~~~~~~~~~~~~~

``signoff run signoff/pv_amp.toml`` ends SIGNOFF PASS (drc pass, faults pass, goals n/a, lef n/a, lock pass, lvs pass, pex pass, rebuilt n/a, spec pass).

.. list-table::
   :header-rows: 1

   * - Row
     - What
     - Limit
     - tt
     - Worst
     - Where
     - View
     - Status
   * - pm_amp
     - Loop phase margin, loop broken at the amplifier output, with the amplifier drawn and extracted
     - at least 50 deg
     - 79.21
     - 56.1
     - slow_cold
     - extracted block
     - met
   * - input_cap_match
     - Larger over smaller wiring capacitance of INP and INN in the drawn pair, equal within 10%
     - at most 1.1 F/F
     - 1.001
     - 1.001
     - tt
     - extracted block
     - met
   * - latchup_amp
     - N+ parts outside a well more than 20 um from a substrate tie (LU.b, any part of the area)
     - at most 0
     - 0
     - 0
     - tt
     - extracted block
     - met
   * - latchup_distance_amp
     - Largest distance from an N+ part outside a well to its nearest substrate tie
     - at most 20 um
     - 8.27
     - 8.27
     - tt
     - extracted block
     - met
   * - wide_space_amp
     - Spacings under the wide-metal rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR
     - at most 0
     - 0
     - 0
     - tt
     - extracted block
     - met
Drawn start-up
~~~~~~~~~~~~~~

``signoff run signoff/pv_startup.toml`` ends SIGNOFF PASS (drc pass, faults n/a, goals n/a, lef n/a, lock pass, lvs pass, pex pass, rebuilt n/a, spec pass).

.. list-table::
   :header-rows: 1

   * - Row
     - What
     - Limit
     - tt
     - Worst
     - Where
     - View
     - Status
   * - settle_startup
     - Settling within 1% after the end of a 10 us or 1 ms supply ramp, with no stuck state, with the start-up drawn and extracted
     - at most 200 us
     - 7.869
     - 15.76
     - slow_cold ramp_us=10 rsel=0
     - extracted block
     - met
Drawn selector
~~~~~~~~~~~~~~

``signoff run signoff/pv_select.toml`` ends SIGNOFF PASS (drc pass, faults n/a, goals n/a, lef n/a, lock pass, lvs pass, pex pass, rebuilt n/a, spec pass).

.. list-table::
   :header-rows: 1

   * - Row
     - What
     - Limit
     - tt
     - Worst
     - Where
     - View
     - Status
   * - ratio_select
     - VREF on the 0.8 V range over VREF on the 0.5 V range, with the selector drawn and extracted
     - 1.584 to 1.616
     - 1.6
     - 1.6
     - fast_hot
     - extracted block
     - met
Assembled macro
~~~~~~~~~~~~~~~

``signoff run signoff/powvane_macro.toml`` ends SIGNOFF PASS (drc pass, faults n/a, goals n/a, lef pass, lock pass, lvs pass, pex pass, rebuilt n/a, spec pass).

.. list-table::
   :header-rows: 1

   * - Row
     - What
     - Limit
     - tt
     - Worst
     - Where
     - View
     - Status
   * - settle_macro
     - Settling within 1% after the end of a 10 us or 1 ms supply ramp, with no stuck state, with the whole macro drawn and extracted
     - at most 200 us
     - 7.302
     - 16.91
     - slow_cold ramp_us=10 rsel=1
     - extracted macro
     - met
   * - latchup_macro
     - N+ parts outside a well more than 20 um from a substrate tie (LU.b, any part of the area)
     - at most 0
     - 0
     - 0
     - tt
     - extracted macro
     - met
   * - latchup_distance_macro
     - Largest distance from an N+ part outside a well to its nearest substrate tie
     - at most 20 um
     - 17.37
     - 17.37
     - tt
     - extracted macro
     - met
   * - wide_space_macro
     - Spacings under the wide-metal rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR
     - at most 0
     - 0
     - 0
     - tt
     - extracted macro
     - met

Curves
------

.. figure:: vref_temperature.png

   VREF against temperature on the 0.5 V and 0.8 V ranges at tt, slow_cold and fast_hot (tc bench). Simulated with pv_core, pv_amp, pv_startup and pv_select from layout extraction. Runs of signoff run in build/signoff/powvane.

.. figure:: vref_supply.png

   VREF against supply at each corner's temperature, from the Verilog-A model fitted at that corner (lines, make model), with the transistors' VREF at 0.5 V and VTOP at 0.8 V from the same model bench (dots). Simulated with pv_core, pv_amp, pv_startup and pv_select from layout extraction. Runs of signoff sim in build/model/run.

.. figure:: vref_trim.png

   VREF on the 0.5 V range less its mean over -40 C to 105 C, at every trim code at tt (left), and at code 00 (dashed) and the code that the production procedure chooses (solid) at each corner (right) (trim bench). Simulated with pv_core, pv_amp, pv_startup and pv_select from layout extraction. Runs of signoff run in build/signoff/powvane.

.. figure:: startup.png

   VREF after a supply ramp of 10 us and of 1 ms at tt, with RSEL at 0 (0.5 V) and at 1 (0.8 V) (settle bench). Time counts from the ramp's start, and the dashed line marks its end. Simulated with pv_core, pv_amp, pv_startup and pv_select from layout extraction. Runs of signoff run in build/signoff/powvane.

.. figure:: powerdown.png

   VREF on the 0.5 V range at tt, slow_cold and fast_hot: after EN rises through 10 kohm with the supply steady (left, enable bench, sequence 0), and around a supply dip to 0.5 V for 18 us with the supply (dashed) (right, dip bench). Time counts from EN's rise and from the supply's return. Simulated with pv_core, pv_amp, pv_startup and pv_select from layout extraction. Runs of signoff run in build/signoff/powvane.

.. figure:: loop.png

   Loop gain and phase, broken at the amplifier output (loop bench). Unity gain and phase margin are 487 kHz and 78.3 deg at tt, 779 kHz and 56.7 deg at slow_cold, 283 kHz and 89.9 deg at fast_hot. Simulated with pv_core, pv_amp, pv_startup and pv_select from layout extraction. Runs of signoff run in build/signoff/powvane.

.. figure:: mismatch.png

   VREF on the 0.5 V range over 40 mismatch samples at tt (vref bench), with a mean of 499.65 mV and a sigma of 4.26 mV (0.85% of the mean). Simulated with pv_core, pv_amp, pv_startup and pv_select from layout extraction. Runs of signoff run in build/signoff/powvane.

.. figure:: powvane.png

   The drawn macro (make png, from build/gds/powvane.gds).

Figures for integration
-----------------------

No row holds the figures below. They come from ``signoff sim tb/datasheet.toml noise psrr zout``
at the three corners (``make datasheet``), with every block from its extraction, as
signoff/powvane.toml simulates them. Noise comes from ngspice's ``.noise`` at the DC operating point, so it holds
the thermal and flicker noise of the kit's device models. In the same noise run one rppd unit of
20.01 kohm gives 18.2 nV/sqrt(Hz), which is sqrt(4kTR), so the
poly resistors make noise in these runs. ngspice's noise of each device gives the shares below,
and most of the noise is flicker noise of the core's transistors. Supply rejection is VREF over a small signal on VDD,
so a more negative number is better. The output impedance is that of the resistor tap behind
the transmission gate, so VREF must drive a gate and no DC load.
These figures leave out the top cell's wiring, which couples the supply into VREF, so the drawn
macro rejects less at 100 kHz than the table gives.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - slow_cold
     - fast_hot
   * - Output noise density at 1 kHz, 0.5 V range
     - nV/sqrt(Hz)
     - 1591
     - 1615
     - 1598
   * - Output noise density at 1 kHz, 0.8 V range
     - nV/sqrt(Hz)
     - 2544
     - 2581
     - 2555
   * - Output noise from 0.1 Hz to 10 Hz, 0.5 V range
     - uV rms
     - 83.9
     - 88.5
     - 81.1
   * - Output noise from 0.1 Hz to 10 Hz, 0.8 V range
     - uV rms
     - 134
     - 142
     - 130
   * - Share of the noise power at 1 kHz from the poly resistors, 0.5 V range
     - %
     - 6.73
     - 5.13
     - 8.28
   * - Share of the noise power at 1 kHz from the core's transistors, 0.5 V range
     - %
     - 73.9
     - 81.5
     - 64.9
   * - Share of the noise power at 1 kHz from the amplifier, 0.5 V range
     - %
     - 19.4
     - 13.3
     - 26.8
   * - Supply rejection at 1 kHz, 0.5 V range
     - dB
     - -42.8
     - -31.6
     - -50.4
   * - Supply rejection at 100 kHz, 0.5 V range
     - dB
     - -35.6
     - -32.6
     - -34
   * - Supply rejection at 1 kHz, 0.8 V range
     - dB
     - -38.7
     - -27.5
     - -46.5
   * - Supply rejection at 100 kHz, 0.8 V range
     - dB
     - -32.8
     - -29.3
     - -31.1
   * - Output impedance at 1 Hz, 0.5 V range
     - kohm
     - 399
     - 543
     - 365
   * - Output impedance at 1 Hz, 0.8 V range
     - kohm
     - 629
     - 660
     - 580

The level of VREF is untrimmed, so it carries the process spread of the NMOS threshold and the
passives. In the crossing record (``make crossings``, doc/crossings.rst) VREF on the 0.5 V range
lies between 0.4382 V (ff_wcs_hot) and 0.5547 V (ss_bcs_cold), which is -12.4% to
+10.9% of 0.5 V.

Layout
------

The macro is 264.35 um by 169.25 um (44741 um², from build/gds/powvane.gds,
made by ``make gds``). The core lies across the top. Under it, VSS and then VDD run as 2 um
Metal3 rails across the whole macro, and a channel of Metal3 tracks joins the core's pads on its
bottom edge to the amplifier, the start-up and the selector, which stand side by side under the
rails. These three blocks keep Metal3 free, and every pin is on Metal3 at the boundary. The
core's 1.5 pF MIM capacitor on VA stands over its stack column on Metal5 and TopMetal1, with via
pads on Metal4, and the LEF obstructs those layers. The origin is the lower left corner, and
positions run along the edge from there, in um.

.. list-table::
   :header-rows: 1

   * - Block
     - Place
     - Lower left (um)
     - Size (um)
   * - pv_core
     - top, above the rails
     - 3.00, 48.91
     - 260.85 x 120.34
   * - pv_select
     - under the rails, at the right
     - 223.33, 25.05
     - 8.12 x 11.86
   * - pv_startup
     - under the rails, at the left
     - 13.00, 22.38
     - 22.82 x 14.53
   * - pv_amp
     - under the rails, in the middle
     - 39.33, 1.50
     - 180.00 x 35.41

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Position (um)
     - Layer
   * - VDD
     - left
     - 43.91
     - Metal3
   * - VDD
     - right
     - 43.91
     - Metal3
   * - VSS
     - left
     - 46.91
     - Metal3
   * - VSS
     - right
     - 46.91
     - Metal3
   * - EN
     - bottom
     - 15.02
     - Metal3
   * - RSEL
     - bottom
     - 227.24
     - Metal3
   * - VREF
     - bottom
     - 229.10
     - Metal3
   * - TRIM1
     - left
     - 58.31
     - Metal3
   * - TRIM0
     - left
     - 61.91
     - Metal3

VDD and VSS have a pin at each end of their rails. ``make lef`` writes build/lef/powvane.lef with
Magic from the same GDS, and the LEF check of ``signoff run signoff/powvane_macro.toml`` compares
it with the layout. xschem/powvane.sym is the symbol, with the pins in the order of the top
subcircuit.

Power-down and brown-out
------------------------

EN is 1 to run. With EN at 0, a PMOS in the start-up pulls PG to VDD, which turns off the output
mirror, the core's mirror and the amplifier, and an NMOS in series with the injector opens, so
the start-up draws nothing either. VREF falls to VSS through the selector and R3. When EN rises,
the pull-up lets go and the injector starts the loop from VTOP at 0 V as at power-up, so EN may
rise before, during or after the supply ramp, and may toggle. The enable bench holds EN low
through the supply ramp and raises it 100 us later, toggles it low three times for 20 us, raises
it before the supply, or raises it with the supply steady, at every corner on both ranges, and
each wake-up must be a complete start. It then lowers EN, and the off current and VREF are
averaged from 100 us to 110 us after EN falls, from the transient. The dip bench lowers the
supply of the running macro to 0.5 V in 2 us, holds it there 18 us and raises it again in 2 us.
The table gives the value nearest the limit at each corner, from ``signoff run
signoff/powvane.toml`` by ``make test`` (extracted blocks). The model's off
current ioff comes from the model bench of the same run: the transistors' supply current over
the last 10 us of 100 us with EN low, run from an operating point with EN already low. It is
lower than the figure 100 us after EN falls from the running state, because then PG is still
closing on VDD through the pull-up and the mirror still conducts a little.

In a transient of the macro, write a fast supply edge with corners at most 0.1 us apart, or hold
ngspice's step there to 0.1 us. With one straight piece for a 2 us edge and steps of up to 1 us,
ngspice stopped with "timestep too small" at some cold crossings while the start-up's sensing
loop was closed (doc/failures.rst).

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - slow_cold
     - fast_hot
   * - Supply current 100 us after EN falls
     - nA
     - 2.91
     - 3.77
     - 48.8
   * - VREF 100 us after EN falls
     - mV
     - 0.0392
     - 0.00368
     - 1.85
   * - Settling to 1% after EN rises, slowest of the four sequences and both ranges
     - us
     - 9.48
     - 19.5
     - 8.33
   * - Back within 1% of the level before a dip to 0.5 V for 18 us, both ranges
     - us
     - 2.55
     - 9.34
     - 3.07
   * - Leakage of the PG pull-up into PG while the macro runs
     - nA
     - 0.000158
     - 1.65e-06
     - 0.0561
   * - Off current of the model (ioff), settled
     - nA
     - 0.914
     - 0.0313
     - 48.8

Curvature trim
--------------

At code 00 VREF05 against temperature is a convex bow, tilted by the process. The trim changes
R1, and with it the PTAT share of the branch current, by 0.2 rppd unit (about 4 kohm) a code, so
each code adds a nearly equal step to the slope of VREF05 and moves its level by about 0.6%.
A higher code means a smaller R1 and a slope tilted up with temperature. The table gives the
four codes at tt from the trim bench of ``signoff run signoff/powvane.toml`` (extracted
blocks). The slope is fitted through VREF05 at -40 C, 27 C and 105 C, as the
production procedure fits it.

.. list-table::
   :header-rows: 1

   * - Code
     - TRIM1 TRIM0
     - R1 (units of rppd)
     - VREF05 at 27 C (V)
     - Slope at 32.5 C (uV/K)
   * - -2
     - 10
     - 15.444
     - 0.4934
     - -23.8
   * - -1
     - 11
     - 15.244
     - 0.4962
     - -14.3
   * - 0
     - 00
     - 15.044
     - 0.4991
     - -4.5
   * - +1
     - 01
     - 14.844
     - 0.5021
     - 5.6

The mean step there is 9.80 uV/K, between 9.51 and 10.05 uV/K from
one code to the next. The rows ``trim_step``,
``trim_step_spread`` and ``trim_monotonic`` above hold the step at tt and the order of the codes
at every corner, and ``tc05_trimmed`` holds the box TC at the chosen code in every one of 40
mismatch seeds at each corner.

Production trim
~~~~~~~~~~~~~~~

Trim each part once, from three reads of VREF at code 00. The procedure uses nothing but the
reads.

1. Power the part at 1.2 V with TRIM1, TRIM0 and RSEL at VSS, so that VREF is the untrimmed
   0.5 V range. Load VREF with a high-impedance meter only, because VREF is a resistor tap.
2. Read VREF at -40 C, 27 C and 105 C, each once the part has settled at its temperature.
   Write the reads into a CSV file with the header ``temperature_c,vref05_v`` and one row for
   each read, in any order.
3. Run ``python3 -m powvane.trim READS.csv --step-uvk 9.9``. It fits
   V(T) = a + b (T - 32.5 C) + c (T - 32.5 C)² exactly through the three reads, predicts the
   box TC from -40 C to 105 C of each code with the slope b + k·9.9 uV/K, and
   prints the predicted TC of each code and the code with the smallest (``code = k``). It stops
   with a message and exit status 1 on a missing, repeated or garbled read.
4. Store the code in the host chip's fuses or register, and drive TRIM1 and TRIM0 from it as the
   table above gives.

The step of 9.9 uV/K is the step at tt. Because the slope b comes from the difference
of the reads at -40 C and 105 C, an error of e in each of those reads moves b by up to
2e / 145 K, so read VREF within about 70 uV to keep that below a tenth of a step. The curvature
comes from all three reads, so the procedure holds for slow and fast parts alike, where a fixed
curvature would not.

In the trim bench of the same run the procedure chooses, on the nominal transistors,
code 0 at tt (34.1 ppm/C), code +1 at slow_cold (21.1 ppm/C), code -2 at fast_hot (37.3 ppm/C).
The trim reaches the tilt of matched process and passives. At the crossings of fast transistors
with slow passives and the reverse the tilt lies beyond two bits, and the crossing record
(``make crossings``) gives these trimmed box TCs above 45 ppm/C:
ff_wcs_hot 96.1 ppm/C at code +1, ss_bcs_cold 52.4 ppm/C at code -2.
Over 20 mismatch seeds at six of the crossings (``make crossing-trim``, every block extracted) the
seeds that exceed 45 ppm/C are listed in the crossing record and under ``crossing_trim`` in
signoff/pending.

Model
-----

model/powvane.va gives VREF and the supply current against temperature, supply, EN, RSEL and the
trim code k, in continuous time. With VT = kT/q, dT = T - 27 C and r the rppd unit at T,

.. code-block:: text

   R1     = (15.044 - 0.2 k) r
   shift  = ln(15.044 / (15.044 - 0.2 k))
   n      = n0 + n1 dT + n2 dT^2
   dVGS   = n VT ln 8 (1 + kdvgs shift)
   I1     = dVGS / R1
   VGS1   = vth0 - kvt dT + n VT (ln(I1 / ispec) + kvgs shift - xti ln(T / 300.15 K))
   I      = VGS1 / (20 r) + I1
   VTOP   = mirror (1 + tcmirror dT) 32 r I (1 + kline (VDD - vfit))
   VREF   = VTOP (RSEL high) or 5/8 VTOP (RSEL low), 0 V with EN low
   IDD    = kdd I, ioff with EN low

The model bench of ``signoff run signoff/powvane.toml`` fits these parameters at each corner from
DC sweeps of the macro's transistors at -40 C, 27 C and 105 C (n from VA less the top of the M2 stack,
not from the subthreshold slope), with kline from the ends of the supply range. It then builds the
model with OpenVAF and runs it and the transistors at every 5 C from -40 C to 105 C, at 1.08 V
and 1.32 V, on both ranges. The row ``model`` above gives the largest VREF difference at code 00.
The bench also runs the transistors at the other three codes at the corner's supply, fits kdvgs
and kvgs from the change of VA less N2 and of VA against code 00 at -40 C, 27 C and 105 C, and
compares every 5 C on both ranges, and the row ``model_codes`` gives the largest difference
there. Last, the transistors run for 100 us with EN tied low through 10 kohm at the corner's
supply and temperature, and ioff is their average supply current over the last 10 us. The model
runs the same transient, and the bench prints the difference of VREF between the two. The
parameters of that run are below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - runit
     - 20007
     - 22000
     - 18013
   * - tcr1
     - 0.00016608
     - 0.00016644
     - 0.00016565
   * - tcr2
     - 3.986e-07
     - 3.9873e-07
     - 3.9845e-07
   * - n0
     - 1.7509
     - 1.6788
     - 1.7969
   * - n1
     - -0.0004143
     - -0.00028504
     - -0.00045538
   * - n2
     - 7.8772e-06
     - 7.069e-06
     - 8.1278e-06
   * - vth0
     - 0.11747
     - 0.17924
     - 0.061261
   * - kvt
     - 0.00043488
     - 0.00044295
     - 0.00043916
   * - xti
     - 6.1722
     - 6.1222
     - 6.1344
   * - kdvgs
     - 0.2595
     - 0.25353
     - 0.26684
   * - kvgs
     - 0.32405
     - 0.30983
     - 0.33984
   * - mirror
     - 0.99231
     - 0.98736
     - 0.99433
   * - tcmirror
     - 1.4324e-05
     - 1.9191e-05
     - 7.8048e-06
   * - kline
     - 0.016114
     - 0.023671
     - 0.01194
   * - vfit
     - 1.2
     - 1.08
     - 1.32
   * - kdd
     - 4.4426
     - 4.4147
     - 4.4819
   * - ioff
     - 9.1412e-10
     - 3.1271e-11
     - 4.877e-08

Open items
----------

The rows below stand in signoff/pending, each with its reason.

- ``powvane:spec:mirror_headroom``: out of reach, best figure 0.218 V of VSD across M12 at slow_cold against 0.28 V (0.192 V at ss, bcs, -40 C, 1.08 V in make crossings); VSD12 is VDD - VTOP, so 0.28 V at 1.08 V needs VTOP at most 0.80 V, while the untrimmed process spread puts VREF08 up to 7.8% above nominal at ss, and the curvature trim moves the slope, not the level; M12 stays in saturation there (106 mV above Vdsat at slow_cold); the three attempts in doc/attempts (R2 one unit longer 0.250 V, wider diode units 0.234 V, a wider mirror 0.217 V) each leave the row unmet or move VREF05 out of vref_typ
- ``crossing_vref``: vref_corners is unmet at three crossings in make crossings: 0.5547 V at ss, bcs, -40 C, 1.08 V, 0.5527 V at ss, 105 C, 1.32 V and 0.4382 V at ff, wcs, 105 C, 1.32 V, against 0.45 to 0.55 V; the spread comes from the NMOS threshold through VGS1 and from the passives through the branch current, and the level of VREF is untrimmed, because the curvature trim moves the slope and only 0.6% of the level a code
- ``crossing_m12``: m12_saturation is unmet at ss, 105 C, 1.08 V in make crossings, with M12 35 mV above its Vdsat against 50 mV; line08 is still 6.57 mV there
- ``crossing_trim``: the trimmed box TC exceeds tc05_trimmed's 45 ppm/C at two of the six crossings of make crossing-trim (20 mismatch seeds each, every block extracted): at ss, bcs, -40 C, 1.08 V 15 seeds, up to 83.1 ppm/C (code -2); at ff, wcs, 105 C, 1.32 V all 20 seeds, 69.4 to 118.7 ppm/C (code +1); sf_cold, sf_hot, fs_cold and fs_hot hold it (44.1 ppm/C at worst, fs_hot); without mismatch make crossings gave 52.4 ppm/C at ss, bcs, -40 C and 96.1 ppm/C at ff, wcs, 105 C before the trim's third branch was lengthened; there the passives tilt VREF against the transistors, four to five codes beyond the reach of two bits, while the rows' corners pair ss with wcs and ff with bcs passives
- ``amp_gain``: the loop gain at DC is 58.1 dB at fast_hot and 57.7 dB at ff, wcs, 105 C in make crossings, because gate tunnelling of the PMOS gates on PG (M10 to M12 and the tail) loads the amplifier's output; line08 is 1.5 to 2 mV there, and no row measures the amplifier alone
- ``pg_gate_leak``: M10 to M12 draw about 0.1 nA of gate current each from PG at tt, and more at fast_hot, which adds about 0.07 mV of amplifier input error there; the power-down pull-up adds its leakage to PG whenever the macro runs, 0.057 nA at fast_hot (pullup_leak_na of the injector bench, held by the row pullup_leak at 0.1 nA); the released injector's own 0.5 nA budget counts neither
- ``kit_deck_rules``: tool: the kit's DRC deck that signoff runs flags LU.b only for an N+ area that no substrate tie reaches at all, and checks wide-metal spacing with shielding on, which hides a pair of two wide lines (two 0.5 um Metal1 lines 0.20 um apart), as read in the deck's source; the project's tests do not run the deck on those cases, and the deck is not the project's file to change; powvane.rules stands in, measuring both rules on the drawn core, on the drawn amplifier and on the whole macro (rows latchup_*, latchup_distance_* and wide_space_* of pv_core, pv_amp and powvane_macro)
- ``powvane:spec:tc05_trimmed``: unmet on one mismatch seed of 120: sample 4 at fast_hot trims to 46.94 ppm/C at code -2, the end of the two-bit range, against 45 ppm/C, because its slope at code 00 is +32.7 uV/K (curvature 421 nV/K2); the 1.5 pF MIM capacitor on VA added a device with a mismatch draw of its own, so every fixed seed now draws other mismatch than before, while the nominal runs are unchanged (tc05 34.1, 31.2 and 57.5 ppm/C at tt, slow_cold and fast_hot); the procedure's parabola through the three reads of these 120 seeds finds no shift of code 00's slope that holds all three corners under 45 ppm/C (a shift of 0, -1.5 and -2.8 uV/K gives 48.5, 46.5 and 46.8 ppm/C at the worst corner), so the two bits fall short of the spread of fast_hot and slow_cold together
- ``powvane:faults:injector_wide``: listed miss: with the 1.5 pF capacitor on VA the macro starts with the injector 20 times wider too, so no settle run of the fault fails (every one completes, in at most 20.1 us at slow_cold, 10 us ramp, RSEL low); tests/faults/va_capacitor_small.patch in signoff/powvane_cold.toml plants the start-up fault that settle_cold refuses
