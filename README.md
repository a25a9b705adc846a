# Powvane

Powvane is an all-CMOS voltage reference macro for IHP SG13G2. It delivers 0.5 V or 0.8 V on VREF, chosen by the static pin RSEL, from a 1.08 V to 1.32 V supply over -40 C to 105 C, and draws 5.6 uA at typical. Its level is untrimmed, and a two-bit curvature trim on TRIM1 and TRIM0 lets a production test centre the temperature curve of each part. It is meant to feed the reference buffer of an ADC in a sensor-interface chip.

The core is a current-summing reference built on weak-inversion NMOS diodes. M1 and an array M2 of eight units of M1's size carry equal currents, and an amplifier holds their branch nodes VA and VB at the same voltage. R1 then carries the PTAT current n·VT·ln(8)/R1, and two equal resistors R2A and R2B carry the CTAT current VGS1/R2. A long-channel PMOS mirror copies the branch current into R3, so that

    VREF = (VGS1/R2 + n·VT·ln(8)/R1) · R3tap

Every resistor is the same rppd unit, so the sheet resistance and its temperature coefficient cancel in the ratios. R3 is eight equal groups tapped after the fifth, so the ratio of the two ranges is 1.6 by construction. The core follows "Design of Bandgap Core and Startup Circuits for All CMOS Bandgap Voltage Reference" (S. Hongprasit, W. Sa-Ngiamvibool, A. Aurasopon), section "Bandgap core circuit design", with a second R2 on VA so that M1 and M2 carry exactly equal currents.

```
            VDD ─────┬──────────────┬─────────────────┬───────────────
                     │              │                 │
  EN ──────────►┌────┴──────┐  ┌────┴───────┐    ┌────┴───────┐◄── TRIM1 TRIM0
                │ pv_startup│  │  pv_amp    │    │  pv_core   │
                │ sense inv │  │ folded amp │ PG │ M10 M11 M12│
                │ injector  ├─►│ OUT ───────┼───►│ M1, M2 x8  │
                │ PG pull-up│  │ INP ◄─VBT──┼────┤ R1 + trim  │
                └─────▲─────┘  │ INN ◄─VAT──┼────┤ R2A R2B R3 │
                      │  PG    └────────────┘    └──┬─────┬───┘
                      └─────────── VTOP ────────────┼─────┤
                                                VTAP│     │VTOP
                                               ┌────┴─────┴───┐
                              RSEL ───────────►│  pv_select   │──► VREF (2 pF)
                                               └──────────────┘
            VSS ──────────────────────────────────────────────────────
```

## Pins

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | |
| EN | static CMOS input | 1 runs the reference, 0 powers it down with VREF at VSS |
| RSEL | static CMOS input | 0 selects 0.5 V, 1 selects 0.8 V |
| TRIM1, TRIM0 | static CMOS inputs | curvature trim code k, two's complement from -2 to +1, 00 untrimmed |
| VREF | output | to a capacitor or a thick-oxide MOS gate, 2 pF at most, no DC load |

The macro holds no logic. EN, RSEL, TRIM1 and TRIM0 are static pins that drive transistor-level
gates (RSEL and TRIM1 through an inverter each, EN directly), and the host chip holds the trim code in fuses or
a register, so the project has no SystemVerilog and no logic flow.

## Results

The full table of every row, with the worst value of each and where it was, is in
doc/datasheet.rst, which `make datasheet` writes from the last sign-off runs. The figures below
follow it. They come from `signoff run` of every configuration on the revision with the 1.5 pF
capacitor on VA, as the test command of CI runs it: signoff/powvane.toml (SIGNOFF OPEN, with
`mirror_headroom`, `tc05_trimmed` and the planted fault `injector_wide` listed),
signoff/powvane_cold.toml and the runs of pv_core, pv_amp, pv_startup, pv_select and
powvane_macro (each SIGNOFF PASS), whose benches print more figures than their rows judge
(VREF08, the unity-gain frequency, the loop gain at DC, the supply current at every corner).
signoff/powvane.toml took 1439 s on 8 cores, with other runs sharing the machine. Every row but the trim's is taken at trim code 00. The last four lines
come from the benches of tb/datasheet.toml, run by `make datasheet`.
Every block is simulated from its extraction by Magic, with wiring capacitance and the drawn
junction areas, and the amplifier's fingers merged into multi-finger devices. The model row
compares the Verilog-A model with those transistors. The corners are tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 105 C, bcs passives). The
figures at the ten crossings of process, supply, temperature and passives are in
doc/crossings.rst, from the revision that added EN, with the core extracted and the other blocks
from their schematics, except the trim over mismatch seeds (with XDEG at 14 um), and the start-up,
loop and settle runs at the five cold crossings and ff_wcs_hot, which ran on this revision.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| VREF, 0.5 V range | 0.495 to 0.505 V at tt, 0.45 to 0.55 V | 0.4991 V | 0.5384 V | 0.4641 V |
| VREF, 0.8 V range | | 0.7986 V | 0.8615 V | 0.7425 V |
| Ratio of the ranges | 1.584 to 1.616 | 1.6000 | 1.6000 | 1.5999 |
| Box TC, 0.5 V range, -40 to 105 C, code 00 | 175 ppm/C (60 at tt, stretch) | 34.1 ppm/C | 31.2 ppm/C | 57.5 ppm/C |
| Trim code that the procedure chooses | | 0 | +1 | -2 |
| Box TC at that code | | 34.1 ppm/C | 21.1 ppm/C | 37.3 ppm/C |
| Box TC at the chosen code, 40 seeds, worst | 45 ppm/C (project's own) | 42.5 ppm/C | 42.5 ppm/C | 46.9 ppm/C (unmet, listed) |
| Slope step of one trim code | 7.5 to 12.5 uV/K at tt (project's own) | 9.80 uV/K | 8.88 uV/K | 10.09 uV/K |
| Smallest step between neighbouring codes | above 0 (project's own) | 9.51 uV/K | 8.72 uV/K | 9.64 uV/K |
| VREF change, 1.08 to 1.32 V, 0.5 V range | 10 mV | 1.87 mV | 3.36 mV | 1.18 mV |
| VREF change, 1.08 to 1.32 V, 0.8 V range | 10 mV | 2.99 mV | 5.37 mV | 1.86 mV |
| Supply current | 12 uA at tt | 5.58 uA | 5.53 uA | 5.70 uA |
| Supply current at 105 C | 6 uA at tt (stretch) | 5.51 uA | | |
| Mismatch sigma over mean of VREF at tt, 40 seeds | 1.67% (3 sigma at most 5%) | 0.85% (3 sigma 2.6%) | | |
| Settling within 1% after a 10 us or 1 ms ramp, worst | 200 us | 7.4 us | 16.7 us | 5.9 us |
| Settling at -40 C, 10 us ramp, RSEL high, tt at 1.32 V and ss, wcs at 1.14 to 1.32 V | 200 us (project's own) | 9.7 us | 13.4 us | |
| Settling after a 1 ms ramp, 40 seeds, worst | 200 us | | 0 us (40 of 40 start) | 0 us (40 of 40 start) |
| Loop phase margin | 50 deg | 78.3 deg | 56.7 deg | 89.9 deg |
| Loop unity-gain frequency | | 487 kHz | 779 kHz | 283 kHz |
| Loop gain at DC | | 68.3 dB | 76.2 dB | 58.1 dB |
| VSD of M12 | 0.28 V (out of reach, see below) | 0.401 V | 0.218 V | 0.577 V |
| M12 above its Vdsat at 1.08 V | 50 mV | 148 mV | 107 mV | 177 mV |
| Input pair above its Vdsat at 1.08 V | 50 mV | 189 mV | 280 mV | 71 mV |
| Folding sinks above their Vdsat at 1.08 V | 50 mV | 186 mV | 292 mV | 70 mV |
| Start-up block current after release | 10 nA | 0.01 nA | 0.00 nA | 5.39 nA |
| Injector current at zero core current | at least 0.1 uA | 0.32 uA | 0.14 uA | 0.52 uA |
| Start-up release, share of VTOP | at most 0.85 | 0.660 | 0.581 | 0.648 |
| Loop's 2 mV point, share of VTOP | below the release | 0.320 | 0.540 | 0.078 |
| Model against transistors, largest VREF difference, code 00 | 3 mV | 1.43 mV | 1.33 mV | 1.69 mV |
| The same at codes -2, -1 and +1 | 3 mV (project's own) | 1.50 mV | 1.89 mV | 1.62 mV |
| Supply current over branch current, model's fit | 5 (project's own) | 4.44 | 4.41 | 4.48 |
| Supply current 100 us after EN falls, worst of 8 runs | 10 nA at tt, 100 nA (project's own) | 2.91 nA | 3.77 nA | 48.8 nA |
| VREF 100 us after EN falls, worst of 8 runs | 10 mV (project's own) | 0.039 mV | 0.004 mV | 1.85 mV |
| Settling within 1% after EN rises, four sequences, worst | 200 us (project's own) | 9.5 us | 19.5 us | 8.3 us |
| Back within 1% after 18 us at 0.5 V, worst | 200 us (project's own) | 2.6 us | 9.3 us | 3.1 us |
| Leakage of the PG pull-up into PG while running | 0.1 nA (project's own) | 0.0002 nA | 0.000002 nA | 0.056 nA |
| Off current of the model, settled (ioff) | | 0.91 nA | 0.031 nA | 48.8 nA |
| Output noise at 1 kHz, 0.5 / 0.8 V range | | 1.59 / 2.54 uV/√Hz | 1.61 / 2.58 uV/√Hz | 1.60 / 2.56 uV/√Hz |
| Output noise, 0.1 Hz to 10 Hz, 0.5 / 0.8 V range | | 83.9 / 134 uV rms | 88.5 / 142 uV rms | 81.1 / 130 uV rms |
| Supply rejection at 1 kHz / 100 kHz, 0.5 V range | | -42.8 / -35.6 dB | -31.6 / -32.6 dB | -50.4 / -34.0 dB |
| Output impedance at 1 Hz, 0.5 / 0.8 V range | | 399 / 629 kohm | 543 / 660 kohm | 365 / 580 kohm |

Settling is counted from the end of the supply ramp, so 0 us means that VREF was within 1% when
the ramp ended. The noise, supply-rejection and output-impedance lines leave out the top cell's
wiring, which couples the supply into VREF, so the drawn macro rejects less at 100 kHz than the
table gives. VREF is the resistor tap itself, so load it with a capacitor or a thick-oxide MOS
gate. The gate current of a thin-oxide gate is a DC load, and each nA of it lowers VREF by the
output impedance in the table. The rows of 50 mV above Vdsat and the start-up window are the project's own.
VSD12 of 0.28 V follows the specification's words on the mirror and is unmet at slow_cold,
because VSD12 is VDD - VTOP and the untrimmed spread lifts VTOP to 0.862 V at ss. It is locked as
out of reach, with its three attempts in doc/attempts/, and stays listed in signoff/pending with
its best figure. VREF05 also leaves 0.45 V to 0.55 V at three crossings (0.4382 V to 0.5547 V),
which is the untrimmed process spread of the level and is listed too.

Most of the output noise is flicker noise of the core's transistors, and the poly resistors make
5% to 8% of its power at 1 kHz, and the amplifier 13% to 27% (the share of each device group is in doc/datasheet.rst).

## Curvature trim

At code 00 VREF05 against temperature is a convex bow that the process tilts. TRIM1 and TRIM0
set a two's-complement code k from -2 to +1, and R1 becomes (15.044 - 0.2·k) rppd units, so each
code adds about 10 uV/K to the slope of VREF05 and moves its level by about 0.6%. R1 is the one rppd
unit in series and in parallel: twelve units, three branches of 1, 1 and 4 units that make 0.444
unit (0.044 unit more than 0.4 holds the slope at code 00 about 2 uV/K lower, so that code -2
reaches the steepest mismatch seeds at fast_hot), one unit that a
shunt of four units through the TRIM0 switch takes to 0.8 unit, and two units that a shunt of
eight units through the switch on TRIM1's complement takes to 1.6 units. At code 00 that second
switch is closed. The switches are 1.5 um NMOS at the N2 end of R1, small because their gate
current flows into the M2 branch, and each reaches R1 through a branch four times longer, so at
code 00 VREF05 moves by at most 0.08 mV from the core without a trim at any corner.

The production procedure reads VREF05 at code 00 at -40 C, 27 C and 105 C, fits the slope and
the curvature of each part exactly through the three reads, predicts the box TC of every code
with the step at tt (9.9 uV/K) and picks the smallest:

    python3 -m powvane.trim READS.csv --step-uvk 9.9

doc/datasheet.rst gives the procedure step by step for the test engineer, with the table of the
four codes. The trim bench (`trim` in signoff/powvane.toml, `python3 -m powvane.trim_bench`)
runs the procedure on the transistors: the three reads, the choice, then the sweep at the chosen
code, at every corner over 40 mismatch seeds, and at the nominal run of each corner every code
for the step. The two bits reach the tilt of the matched corners. At the crossings of fast
transistors with slow passives and the reverse the tilt is four to five codes beyond their reach
(52.4 and 96.1 ppm/C after trim, in doc/crossings.rst), which signoff/pending lists.

## Power-down and brown-out

EN is 1 to run. With EN at 0 a thin-oxide PMOS (0.15 um by 2 um) pulls PG to VDD, which turns
off the output mirror, the core's mirror and the amplifier, and a thick-oxide NMOS in series with
the injector opens, so the start-up draws nothing either, and VREF falls to VSS through the
selector and R3. When EN rises the pull-up lets go and the injector starts the loop from VTOP at
0 V as at power-up. The enable bench (tb/enable.sp) drives EN through 10 kohm with 100 ns edges
in four sequences on both ranges: EN raised with the supply steady, EN low through the supply
ramp and raised 100 us after it, EN toggled low three times for 20 us, and EN high before the
supply ramps. Each wake-up must be a complete start by the settle bench's test, and its settling
time counts from EN's rise, or from the end of the ramp where EN rose first. EN then falls, and
the bench averages the supply current and VREF from 100 us to 110 us after it, from the
transient. The dip bench (tb/dip.sp) lowers the supply of the running macro to 0.5 V in 2 us,
holds it there 18 us and raises it in 2 us, and VREF must be back within 1% of its level before
the dip within 200 us of the supply's return, after a complete restart. Each supply edge of that
deck is written as 20 pieces of 0.1 us, because with one piece ngspice stopped at some cold
crossings (doc/failures.rst); a transient of the macro in a host chip wants the same.

The figures in the table above come from `make test` (extracted blocks). The
off current is largest at fast_hot, where the mirror and the amplifier leak, and at tt 100 us
is not enough for PG to close on VDD through the weak pull-up: the model bench's transient from
an operating point with EN already low settles at 0.93 nA. The enable and dip benches at the ten
crossings are in doc/crossings.rst (``make crossings`` of the revision that added EN, with the
core extracted and the other blocks from their schematics): the off current reaches 49.0 nA at
ff_wcs_hot, the wake-up 18.3 us and the dip's recovery 12.7 us at ss_bcs_cold.

## Model

model/powvane.va is a Verilog-A model of VREF and the supply current against temperature,
supply, EN, RSEL and the trim code, built with OpenVAF and continuous in time. Its ports are
those of the top cell in the same order (VDD, VSS, EN, RSEL, TRIM1, TRIM0, VREF). It follows the
equation above, with VGS1 as a threshold falling linearly with temperature plus n·VT·ln of M1's
current density, ΔVGS = n·VT·ln 8, the resistor counts 15.044 - 0.2·k, 20 and 32 units, the tap at
5/8, a gain and line term of the output mirror, and the supply current as kdd times the branch
current. With EN low the model pulls VREF to 0 V through the same output resistance and draws
the off current ioff.
Two terms that are zero at code 00 (kdvgs on ΔVGS and kvgs on VGS1) carry the code's effect
beyond the change of R1, because the stacks are not deep in weak inversion. The model bench
(`model` in signoff/powvane.toml, `python3 -m powvane.model bench`) fits its parameters at each
corner from DC sweeps of the macro's transistors at -40 C, 27 C and 105 C, takes n from VA less
the top of the M2 stack rather than from the subthreshold slope, and then runs the model and the
transistors at every 5 C on both ranges at 1.08 V and 1.32 V. It also runs the transistors at
the other three codes at the corner's own supply, fits the two code terms from them and compares
every 5 C on both ranges there (row `model_codes`, the project's own). Last, the transistors and
the model run for 100 us with EN tied low through 10 kohm at the corner's supply and temperature.
ioff is the transistors' average supply current over the last 10 us, and the bench prints it
(`ioff_na`) with the difference of VREF between the model and the transistors there
(`vref_off_err_mv`, 0.03 mV at tt and 1.18 mV at fast_hot in `make test`, where the model's VREF
is 0 V and the transistors' 1.18 mV). The off current is taken from a transient, because ngspice
replaces an operating point that fails with a transient one without a message. It starts from an
operating point with EN already low, so ioff is the settled off current, below the enable
bench's figure 100 us after EN falls from the running state. The doc/datasheet.rst lists
the equations and the fitted parameters. `make model` writes the parameter sets of the three corners
to build/model/CORNER.params.

## Layout

![powvane](doc/powvane.png)

The macro is drawn block by block with gdstk and assembled by layout/powvane.py, which places
the four blocks as references and joins their pads with straight Metal2 and Metal3 wires. It
measures 264.35 um by 169.25 um (44741 um², within the 45000 um² allowed). The core lies across
the top. Under it, VSS and then VDD run as 2 um Metal3 rails from edge to edge, 1 um apart, and
a channel of five Metal3 tracks (PG, VTOP, VAT, VBT, VTAP) joins the core's pads on its bottom
edge to the start-up, the amplifier and the selector, which stand side by side under the
channel. Every pin is on Metal3 at the boundary: VDD and VSS at both ends of their rails, TRIM1
and TRIM0 on the left edge, EN, RSEL and VREF on the bottom edge. doc/datasheet.rst gives the
position of every block and pin. `make lef` writes build/lef/powvane.lef with Magic, and
xschem/powvane.sym is the symbol, whose pins follow the ports of the top subcircuit.

| Block | Script | Size | Contents |
|---|---|---|---|
| pv_core | layout/pv_core.py | 260.85 x 120.34 um | stack column with M1 at the centre of the eight M2 stacks, 105 rppd units in an order that mirrors about its centre unit, mirror M10 to M12 as A B C C B A twice in one n-well, trim row, pads for the top cell on its bottom edge |
| pv_amp | layout/pv_amp.py | 180.00 x 35.41 um | input pair as A B B A and B A A B in two rows with end dummies in an n-well ring, mirror load, folding sinks, sink diodes and cascodes as interdigitated pairs with dummies, all in substrate rings |
| pv_startup | layout/pv_startup.py | 22.82 x 14.54 um | sense stack and foot on one strip, the injector pair above, in a substrate ring, pull-ups in one n-well with its tie ring |
| pv_select | layout/pv_select.py | 8.12 x 11.86 um | RSEL inverter and the two transmission gates sharing their VREF diffusion, NMOS row in a substrate ring, PMOS row in an n-well ring |

layout/devices.py holds the primitives that the block scripts share: a MOS finger row with its
contacts, a gate strap, tie strips and rings, and the rppd unit. Every block is signed off on
its own by a configuration of kind analog (signoff/pv_core.toml, pv_amp.toml, pv_startup.toml
and pv_select.toml), with its locked row taken on its extraction and the other blocks from
their schematics, and the assembled macro by signoff/powvane_macro.toml, with its LEF and the
settling of the top cell's extraction on tb/macro.sp. signoff/powvane.toml lists the four leaf
blocks only, so that every one of its rows is taken with all four extracted, and the benches
carry no estimated wire load. The amplifier's extracted fingers are merged back into
multi-finger devices there (`make merged`, powvane/fingers.py), with their junction areas
summed and every wiring capacitor kept, because the macro's DC operating points do not converge
with the fingers apart (doc/failures.rst).

The project measures two of the kit's rules on the GDS itself (`python3 -m powvane.rules`, the
bench `rules` of signoff/pv_core.toml, pv_amp.toml and powvane_macro.toml): every part of an N+
area outside a well lies within 20 um of a substrate tie (LU.b), and the spacing beside wide
metal lines (M1.e, M1.f, Mn.e, Mn.f and TM2.bR). On the whole macro the farthest N+ part lies
17.37 um from a tie, with no violation of either rule.

## Blocks

| Block | File | Contents |
|---|---|---|
| Core | spice/pv_core.spice | M1 and eight M2 units as stacks of 60 short NMOS, R1 with its trim switches and TRIM1 inverter, R2A, R2B, R3 of one rppd unit, mirror M10 to M12, a 1.5 pF MIM capacitor on VA |
| Amplifier | spice/pv_amp.spice | PMOS input pair with its tail on PG, boosted NMOS cascodes over folding sinks, PMOS mirror load |
| Start-up | spice/pv_startup.spice | inverter sensing VTOP with six thick-oxide NMOS in series, thick-oxide NMOS injector on PG (a short device on SENSE in series with a long one on EN) with a foot switch on EN, PMOS pull-up of PG on EN |
| Output selector | spice/pv_select.spice | RSEL inverter and two CMOS transmission gates |
| Top | spice/powvane.spice | the four blocks, amplifier output tied to PG, ports VDD VSS EN RSEL TRIM1 TRIM0 VREF |

The core's netlist is typed out by spice/pv_core.py from its sizes (`make netlist`), because its stacks hold 540 transistors and R1 is a network of 31 units, and the other block files are hand-written. Each block is drawn by its own script under layout/ (`make gds`).

The amplifier senses taps at 0.8 of R2A and R2B (VAT and VBT), which lowers its input level to about 0.30 V at tt and keeps the input stack inside 1.08 V at slow_cold. The start-up senses VTOP, which is the branch current times R3, so its inverter is on at zero current. Its thick-oxide sense stack lets go at 0.56 to 0.76 of the corner's own VTOP, always after the point where the open loop's own drive (VAT - VBT) passes 2 mV, so the loop can finish the start against three sigma of amplifier offset. Once released, its thick-oxide pull-up sees only VDD - VTOP of gate drive and draws a few nA at most.

The M2 array puts eight times M1's gate area on N2, so after a fast change of the branch current VB would lag VA, and the amplifier would drive PG the wrong way for microseconds. After a late release at -40 C that was enough to cut the branch current and the amplifier's own tail, and the start-up fired again without end. A 1.5 pF MIM capacitor from VA to VSS, drawn over the stack column, slows VA to VB's pace, so the loop takes over from the injector without collapsing. It leaves the loop's phase margin at slow_cold about where it was without it, and raises it at tt and fast_hot. signoff/powvane_cold.toml holds the start at -40 C with the supply at 1.14 V to 1.32 V on the 0.8 V range (row `settle_cold`).

## Setting up

You need ngspice 45 and Magic with the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2), OpenVAF, Python 3 with pytest, gdstk, matplotlib and the klayout module, and `signoff`, the sign-off command that the project needs and does not contain. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending.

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
| `make gds` | draws the four blocks and the macro into build/gds/ |
| `make merged` | extracts the amplifier and merges its fingers into build/merged/pv_amp.spice, for signoff/powvane.toml |
| `make lef` | writes build/lef/powvane.lef from the drawn macro with Magic |
| `make png` | draws doc/powvane.png from the macro's GDS |
| `make layout` | draws and extracts the core, then runs vref and tc at tt on the extracted blocks |
| `make crossings JOBS=8` | the shortest benches, the trim bench and the power-down and brown-out benches at the ten crossings, with the tables of doc/crossings.rst (outside CI) |
| `make starts` | the settle bench over tt, ss with wcs passives and ff with bcs passives at -40 C, 27 C and 105 C and at 1.08 V, 1.2 V and 1.32 V, on both ranges, with 2 pF and with no load on VREF after the 10 us ramp, and on the 0.8 V range after the 1 ms ramp (tb/starts.toml, outside CI) |
| `make steps` | vref and tc at tt with R1 and then R2 one unit longer, and with R1 changed by -7.2, -4 and +8 kohm, on the schematic core |
| `make trim SEEDS=40` | the trim bench at the three corners over the given number of mismatch seeds |
| `make crossing-trim` | the trim bench over 20 mismatch seeds at sf_cold, sf_hot, fs_cold, fs_hot, ss_bcs_cold and ff_wcs_hot, with its table for doc/crossings.rst (outside CI) |
| `make widths` | vref and tc at tt with the width of the M1 and M2 units swept from 4.5 um to 7 um, on the schematic core |
| `make model` | fits the model at the three corners and writes build/model/CORNER.params (about 1 minute) |
| `make datasheet` | after `make test`, runs the noise, supply-rejection and output-impedance benches (tb/datasheet.toml) at the three corners and writes doc/datasheet.rst and its plots (about 5 minutes) |

The benches are plain ngspice decks in tb/. Each feeds VDD through 1 ohm, drives RSEL through 10 kohm, ties EN to VDD through 10 kohm unless it exercises the power-down, ties TRIM1 and TRIM0 to VSS through 10 kohm (code 00, at which every row of the specification is taken) and loads VREF with 2 pF. The decks vref and settle set no initial conditions, and take the supply current from a transient. Python in powvane/measure.py turns the waveform files of tc, line, settle and loop into figures, and settle prints its time only when the injector carries at most 0.5 nA, VB - VA is within 3 mV, the start-up block draws at most 10 nA and VREF is within 15% of nominal. It also prints how many times the injector passed 10 nA (`inj_pulses`) and, for a complete start, VTOP's peak over its final value (`vtop_over_pct`).

Four planted faults are patches under tests/faults/ that `signoff run` applies to a copy of
the project. In tests/faults/injector_wide.patch the start-up injector is 20 times wider in the
schematic and the drawn block alike, and the row `settle` must fail. In
tests/faults/amp_tail_wide.patch the amplifier's tail is ten times wider, drawn and in the
schematic, and the row `idd` must fail. In tests/faults/r3_tap_sixth.patch the drawn R3 is
tapped one group too high, and LVS of pv_core must fail. In
tests/faults/pair_finger_swapped.patch one finger of the drawn input pair is wired to the other
input, and LVS of pv_amp must fail.

The design review of the plan and of the design as built is kept in doc/design_review.rst, the failures met during design in doc/failures.rst, and the crossing record in doc/crossings.rst.
