# Powvane

Powvane is an untrimmed all-CMOS voltage reference macro for IHP SG13G2. It delivers 0.5 V or 0.8 V on VREF, chosen by the static pin RSEL, from a 1.08 V to 1.32 V supply over -40 C to 105 C, and draws 5.6 uA at typical. It is meant to feed the reference buffer of an ADC in a sensor-interface chip.

The core is a current-summing reference built on weak-inversion NMOS diodes. M1 and an array M2 of eight units of M1's size carry equal currents, and an amplifier holds their branch nodes VA and VB at the same voltage. R1 then carries the PTAT current n·VT·ln(8)/R1, and two equal resistors R2A and R2B carry the CTAT current VGS1/R2. A long-channel PMOS mirror copies the branch current into R3, so that

    VREF = (VGS1/R2 + n·VT·ln(8)/R1) · R3tap

Every resistor is the same rppd unit, so the sheet resistance and its temperature coefficient cancel in the ratios. R3 is eight equal groups tapped after the fifth, so the ratio of the two ranges is 1.6 by construction. The core follows "Design of Bandgap Core and Startup Circuits for All CMOS Bandgap Voltage Reference" (S. Hongprasit, W. Sa-Ngiamvibool, A. Aurasopon), section "Bandgap core circuit design", with a second R2 on VA so that M1 and M2 carry exactly equal currents.

```
            VDD ─────┬──────────────┬─────────────────┬───────────────
                     │              │                 │
               ┌─────┴─────┐  ┌─────┴──────┐    ┌─────┴──────┐
               │ pv_startup│  │  pv_amp    │    │  pv_core   │
               │ sense inv │  │ folded amp │ PG │ M10 M11 M12│
               │ + injector├─►│ OUT ───────┼───►│ M1, M2 x8  │
               └─────┬─────┘  │ INP ◄─VBT──┼────┤ R1 R2A R2B │
                     │  PG    │ INN ◄─VAT──┼────┤ R3 (8 grp) │
                     └─VTOP◄──┴────────────┘    └──┬─────┬───┘
                                               VTAP│     │VTOP
                                               ┌───┴─────┴────┐
                              RSEL ───────────►│  pv_select   │──► VREF (2 pF)
                                               └──────────────┘
            VSS ──────────────────────────────────────────────────────
```

## Pins

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | |
| RSEL | static CMOS input | 0 selects 0.5 V, 1 selects 0.8 V |
| VREF | output | to a MOS gate, 2 pF at most, no DC load |

## Results

Every figure below comes from the schematic, simulated with the kit's junction areas and estimated wire loads, in the run `signoff run signoff/powvane.toml` of this revision. None comes from an extracted layout or from the model yet. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 105 C, bcs passives).

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| VREF, 0.5 V range | 0.495 to 0.505 V at tt, 0.45 to 0.55 V | 0.4998 V | 0.5390 V | 0.4651 V |
| VREF, 0.8 V range | | 0.7997 V | 0.8624 V | 0.7440 V |
| Ratio of the ranges | 1.584 to 1.616 | 1.6000 | 1.6000 | 1.5999 |
| Box TC, 0.5 V range, -40 to 105 C | 175 ppm/C (60 at tt, stretch) | 34.8 ppm/C | | 60.6 ppm/C (worst) |
| VREF change, 1.08 to 1.32 V, 0.5 V range | 10 mV | | 3.57 mV (worst) | |
| VREF change, 1.08 to 1.32 V, 0.8 V range | 10 mV | | 5.71 mV (worst) | |
| Supply current | 12 uA at tt | 5.58 uA | 5.53 uA | 5.69 uA |
| Supply current at 105 C, typical | 6 uA (stretch) | 5.50 uA | | |
| Mismatch sigma over mean of VREF, 40 seeds | 1.67% (3 sigma at most 5%) | 0.78% | | |
| Settling within 1% after a 10 us or 1 ms ramp | 200 us | | 31.6 us (worst) | |
| Loop phase margin | 50 deg | 68.0 deg | 63.0 deg | 74.9 deg |
| Loop unity-gain frequency | | 412 kHz | 556 kHz | 302 kHz |
| VDS of M2 over VT at 105 C | | 6.9 | 8.4 | 5.5 |
| VSD of M12 | | 0.400 V | 0.218 V | 0.576 V |
| Start-up block current after release | 10 nA | 0.01 nA | 0.00 nA | 4.28 nA |
| Injector current at zero core current | at least 0.1 uA | 0.41 uA | 0.18 uA | 0.70 uA |

The Verilog-A model and the drawn core are not built yet, and every open item is listed in signoff/pending with its reason.

## Blocks

| Block | File | Contents |
|---|---|---|
| Core | spice/pv_core.spice | M1 and eight M2 units as stacks of 60 short NMOS, R1, R2A, R2B, R3 of one rppd unit, mirror M10 to M12 |
| Amplifier | spice/pv_amp.spice | PMOS input pair with its tail on PG, boosted NMOS cascodes over folding sinks, PMOS mirror load |
| Start-up | spice/pv_startup.spice | inverter sensing VTOP, thick-oxide NMOS injector on PG |
| Output selector | spice/pv_select.spice | RSEL inverter and two CMOS transmission gates |
| Top | spice/powvane.spice | the four blocks, amplifier output tied to PG |

The core's netlist is typed out by spice/pv_core.py from its sizes (`make netlist`), because its stacks hold 540 transistors. The other block files are hand-written.

The amplifier senses taps at 0.8 of R2A and R2B (VAT and VBT), which lowers its input level to about 0.30 V at tt and keeps the input stack inside 1.08 V at slow_cold. The start-up senses VTOP, which is the branch current times R3, so its inverter is on at zero current and lets go near 42% of the nominal current at tt. Once released, its thick-oxide pull-up sees only VDD - VTOP of gate drive and draws a few nA at most.

## Setting up

You need ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2), Python 3 with pytest, and `signoff`, the sign-off command that the project needs and does not contain. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending.

Run the whole reference at typical on one range (the settle bench on RSEL, then the vref bench):

    make typ RSEL=0

Run the unit tests and then `signoff run` on every configuration in signoff/ (the test command of CI):

    make test

| Target | What it does |
|---|---|
| `make tables` | writes gm/ID tables of sg13_lv_nmos and sg13_lv_pmos into build/tables |
| `python -m powvane.size --id 1.5u --gmid 24` | prints W and L from the tables (`--type pmos`, `--l 2u`) |
| `make netlist` | types out spice/pv_core.spice |
| `make corners` | every bench at tt, slow_cold and fast_hot, without mismatch |
| `make mc SEEDS=40` | the vref bench at tt over the given number of mismatch seeds |
| `make layout`, `make model`, `make datasheet` | not built yet, and stop with a message |

The benches are plain ngspice decks in tb/. Each feeds VDD through 1 ohm, drives RSEL through 10 kohm and loads VREF with 2 pF. The decks vref and settle set no initial conditions, and take the supply current from a transient. Python in powvane/measure.py turns the waveform files of tc, line, settle and loop into figures, and settle prints its time only when the injector carries at most 0.5 nA, VB - VA is within 3 mV, the start-up block draws at most 10 nA and VREF is within 15% of nominal.

The design review of the plan is kept in doc/design_review.rst and the failures met during design in doc/failures.rst.
