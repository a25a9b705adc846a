Design failures
===============

Each failure met during design is kept here with its cause and its fix, newest last.

Stacked diodes on long units had no CTAT slope
----------------------------------------------

A stack of four 2.5 um by 10 um NMOS units reached 0.42 V of VGS1 at 0.55 uA, but it sits near its
zero-TC point (-0.03 mV/K), and a single 1 um by 10 um device solved to VGS1 = 0.29 V in the
loop. The cause is the kit's reverse short-channel effect, which lowers the threshold of long
NMOS to about 0.2 V. M1 and the M2 units are therefore stacks of 0.3 um units, whose threshold
keeps VGS1 near 0.38 V in weak inversion with a clear negative slope.

Twenty short units left too much of the length draw
---------------------------------------------------

The kit draws 2 nm of length for each instance, whatever its area. A stack of twenty 0.13 um
units added 0.83% to the diode current, against the 0.2% allowed. The stack is 60 units of
5.67 um by 0.3 um (0.19%), and the netlist is typed out by ``spice/pv_core.py``.

Strong injector latched the loop on a slow ramp
-----------------------------------------------

With a 0.3 um by 2 um injector (2 to 7 uA), the 1 ms ramp at slow_cold drove PG to about 0 V
at a supply near 0.7 V. The core and amplifier then held a second state with PG at 0.09 V,
VB - VA at 201 mV and 39 uA drawn. ``settle`` at slow_cold showed it (``dvab_mv`` = 201). The
injector is now a thick-oxide device 10 um long, which sinks 0.2 to 0.7 uA, and every start
completes.

Long LV pull-up drew current after release
------------------------------------------

A stack of long LV PMOS as the pull-up of the sensing inverter drew 29 to 45 nA after release
at fast_hot, because VDD - VTOP leaves it 0.5 to 0.6 V of VSG. A single thick-oxide PMOS of
0.15 um by 10 um brings the start-up block to about 4 nA there (``istart_na``).

One short sense NMOS mismatched too much
----------------------------------------

A single 0.3 um by 0.13 um sense NMOS had about 20 mV of threshold sigma, which moved the
release point by several percent. Four 1.2 um by 0.13 um units in series keep the same W/L
with 16 times the gate area.

Plain folded cascode fell short of 60 dB
----------------------------------------

The first amplifier, a plain folded cascode, gave 60 to 62 dB at tt and 54 dB at fast_hot. The
kit's NMOS has an Early voltage of only 1.5 to 5 V at 0.2 to 0.8 V of VDS, almost whatever its
length. Each cascode now has a common-source booster on its folding node, which also sets the
folding-node level.

Gate leakage on PG lowered the gain
-----------------------------------

With the boosters the gain fell from about 80 dB to 69 dB at tt and 61 dB at fast_hot. Gate
tunnelling of the PMOS gates on PG (M10 to M12 and the tail) loads the output like 220 Mohm at
tt and 90 Mohm at fast_hot, which was confirmed by replacing those gates with ideal capacitors in
a scratch bench. The pair current was raised until the gain met 60 dB at fast_hot. The margin
there is only 1.1 dB.

Sink bias from PG latched the loop at slow_cold
-----------------------------------------------

With the folding sinks biased from a PG-mirror leg, the whole reference had a second DC state at
slow_cold with PG at 26 mV, 32 uA drawn and VB - VA at 141 mV. The high input level cut the
pair off, and the sinks, still biased, pulled the output low. It showed as VREF near VDD in the
0.8 V sweeps of ``tc`` and ``line`` at slow_cold. The sink bias now comes from the tail through
one finger on each input, so the sinks stop when the pair is cut off, and the state is gone at
the three corners.

Narrow bias legs broke the current ratios
-----------------------------------------

Bias legs 0.75 to 1 um wide drifted against the wider fingers they were ratioed to, and the
amplifier drew more than 2 uA. Every ratioed device now uses the same finger width.

M12 left saturation at ss and 105 C
-----------------------------------

At the ss, 105 C crossing and 1.08 V, VTOP is 0.87 V and M12 (then 16 um by 10 um in two
fingers) kept only 12 mV of VSD above its Vdsat of 0.19 V. Its current fell by 1.4% between
1.08 V and 1.14 V of supply, and ``line08`` came to 10.85 mV against the limit of 10 mV. The
mirror is now 32 um by 10 um in four fingers for each of M10 to M12, which halves the current
density and lowers Vdsat, and ``line08`` there is 6.56 mV. The amplifier's tail and booster
legs on PG were doubled with it, so that their currents did not halve.

Folding sinks at the edge of saturation at fast_hot
---------------------------------------------------

The operating-point bench showed the folding sinks only 31 mV above their Vdsat at fast_hot
and 1.08 V, because the boosters held the folding nodes near 0.22 V there. The boosters are
now 0.25 um wide instead of 0.5 um, which raises their VGS and the folding nodes, and the sinks
keep 70 mV.

DC sweeps restarted in a wrong state
------------------------------------

The DC sweeps of ``line`` and ``tc`` solve their first point from nothing. At slow_cold
``line`` found VREF at 0.585 V on the 0.5 V range at 1.08 V, at sf and -40 C VREF08 came out
30 mV low at 1.08 V, and with R2 one unit longer ``tc`` started at 0.674 V on the 0.8 V range
at -40 C. A transient from a supply ramp reached the right state in each case. ``line`` now
runs as a slow supply ramp in a transient (1.08 V to 1.32 V over 1 ms on the 0.5 V range and
back on the 0.8 V range), and ``tc`` sweeps outwards from a solved point at 25 C on each range.

Start-up released before the loop could hold the start
------------------------------------------------------

The start-up's sense stack of short thin-oxide NMOS released the injector at 44.6% of the
corner's own VTOP at slow_cold, while the open loop's own drive (VBT - VAT) passed 2 mV only
near 54%. Stacks of 30 to 60 short thin-oxide units still released at only 53% there, since the
trip moves only about 2% for each doubling of the stack. The stack is now six thick-oxide
``sg13_hv_nmos`` units of 0.6 um by 0.45 um, whose higher threshold moves the release near 61%
of VTOP at slow_cold, and ``startup_idle`` stays met.

Late release pulled the loop through zero
-----------------------------------------

With the later release, a 10 um long injector overshot at slow_cold after a 10 us supply ramp
with RSEL high, and the core and amplifier then collapsed to zero current and restarted without
end. The injector is now 12 um long, which lowers its current near the release, and ``settle``
completes at every corner on both ramps and both ranges.

Metal1 notch in the substrate ring
----------------------------------

The first drawing of the substrate tie ring left a notch of Metal1 where the ring met a tap
strip, which the kit's deck flagged under M1.b. The ring is now drawn as four whole tie strips
that overlap at the corners, and DRC of ``signoff/pv_core.toml`` has no errors.

Longer step lost the settle run at tt
-------------------------------------

To shorten CI, the settle bench was tried with its largest step at 1/200 of the ramp (5 us on the
1 ms ramp). At tt ngspice then stopped with "timestep too small" on node vdd near 630 us into
the ramp, on both ranges. At 2 us the three corners completed, but seed 19 of 40 at fast_hot
stopped the same way near 296 us, and 2 us saved little time, because most steps fall where the
start-up acts. The largest step is back at 1 us, and the bench ends 250 us after the ramp, 50 us
past the settling limit. The vref bench now switches RSEL at 200 us and ends at 400 us. Both
benches solve with KLU in place of Sparse, which gave the same waveforms to eight digits on a
settle run at slow_cold in half the time.

A fixed specific current left 5 mV of error in VGS1
---------------------------------------------------

The first fit of the model wrote VGS1 as a linear threshold plus n·VT·ln(I1/ispec) with a
fixed ispec. VA of the transistors is linear in temperature within 0.12 mV at tt, while that
log term bends, so the fitted VGS1 missed by up to 5.2 mV at every corner (DC sweeps of the
extracted core at 1.2 V, tt, every 5 C). A temperature exponent xti on the specific current,
fitted with the threshold from the three runs, brings VGS1 within 0.5 mV. It comes out near 6,
because it also takes up the bend of the stacks' threshold.

One slope factor over temperature missed 2.5 mV of VREF08
---------------------------------------------------------

In the same DC sweeps, Delta VGS of the stacks gives n = 1.816 at -40 C, 1.753 at 25 C and 1.768
at 105 C at tt. A
constant n, or one linear in temperature, misses Delta VGS by 1.5 to 1.7 mV, which is 2.5 mV of
VREF on the 0.8 V range. n is now a parabola through the three runs, and the mirror's gain has
a linear temperature term (it moves from 0.9913 to 0.9934 over the range at tt). The largest
VREF difference of the model bench is then 1.3 to 1.7 mV at the three corners (``signoff sim
signoff/powvane.toml model`` at tt, slow_cold and fast_hot, against the extracted core with
schematic blocks).

The model's output resistance took the wrong part of R3
-------------------------------------------------------

The first model gave VREF on the 0.5 V range the two parts of R3 in parallel (150 kohm), as if
VTOP were held. M12 feeds VTOP as a current source, so the tap sees the 400 kohm below it, and
the zout bench gives 398.6 kohm at tt (``signoff sim tb/datasheet.toml zout --corner tt``, extracted
core with schematic blocks). The model now takes R3 below the chosen node plus the gate's own
resistance.

VSD across M12 stays below 0.28 V at slow_cold
----------------------------------------------

VSD12 is VDD - VTOP, so at slow_cold (1.08 V) it is 0.218 V, because the untrimmed spread puts
VTOP at 0.862 V there. Three changes were run with the vref bench at slow_cold and tt on the
schematic core (``signoff sim -D step=NAME tb/steps.toml vref --corner slow_cold,tt --samples 0``).

.. list-table::
   :header-rows: 1

   * - Change
     - VSD12 at slow_cold (V)
     - VREF05 at tt (V)
     - Supply current at tt (uA)
   * - none (base)
     - 0.218
     - 0.4998
     - 5.59
   * - R2A and R2B one unit longer (r2_21, ``make steps``)
     - 0.250
     - 0.4823
     - 5.39
   * - M1 and M2 units 6.3 um wide (width_6.3, ``make widths``)
     - 0.234
     - 0.4869
     - 5.44
   * - M10 to M12 twice as wide, 64 um by 10 um in eight fingers (mirror_wide, a copy of the
       core netlist)
     - 0.217
     - 0.4999
     - 4.68

Only a lower VTOP gives headroom, and it takes VREF05 out of ``vref_typ`` long before VSD12
reaches 0.28 V. That needs VTOP at most 0.80 V at slow_cold, so VREF08 about 0.742 V and VREF05
about 0.464 V at tt. A wider mirror leaves the node voltages where they are. The row stays
listed with the design's 0.218 V.

The tc bench fell back to a transient at its first point
--------------------------------------------------------

At fast_hot (ff, 1.32 V, bcs passives) the tc sweep starts at 25 C, and there gmin stepping and
source stepping both failed, so ngspice took the operating point from its transient fallback in
about one minute (``signoff sim signoff/powvane.toml tc --corner fast_hot``). The sweep then went
on from a point that had not quite settled, and tc05 read 62.20 ppm/C. The deck now gives
``.nodeset`` values near the running state (VA and VB 0.35 V, VTOP 0.78 V, PG 0.4 V below VDD),
and the first point converges by gmin stepping at the three corners and at the ten crossings.
tc05 at fast_hot is 61.96 ppm/C from that point.

Wide trim switches leaked into the M2 branch
--------------------------------------------

The first trim switches were 10 um by 0.13 um NMOS, sized for a low on resistance. At code 00
the TRIM1 switch is closed, and at fast_hot its gate passed 1.5 nA of tunnelling current into R1
and so into M2. That current lowers M2's share of the density ratio, and VREF05 fell by 0.42 mV
against the core without a trim (the vref bench at the three corners on the schematic, once
with the core netlist of the revision before the trim and once with the trim at code 00). The switches are now 1.5 um wide. Each shunts its segment
through a branch four times longer, so its on resistance reaches R1 scaled by 0.04, and at code
00 VREF05 moves by at most 0.08 mV at any corner.

KLU lost a mismatch seed of the trim bench
------------------------------------------

The first trim bench solved with KLU, as the vref and settle benches do. Over 40 seeds at the
three corners on the schematic (``signoff sim signoff/powvane.toml trim --samples 40
--schematic``), most runs took the first point of a sweep from ngspice's transient fallback, and
at fast_hot seed 26 the sweep at code -2 failed there with "timestep too small", so the run gave
no figure. With the default solver the same deck converged by gmin stepping with no fallback,
took 5 s in place of 31 s, and moved the trimmed TC at fast_hot from 37.2 to 35.2 ppm/C, which
shows that the fallback had left the sweep unsettled. The trim bench keeps the default solver.

The model bench had used KLU too. With the tc bench's node sets its sweeps converged at the three
corners with no fallback, but on the schematic at tt the sweep of code -1 on the 0.8 V range
settled at -40 C in a state with the injector on (VREF 0.208 V, VB - VA 130 mV, 316 nA), and
the bench refused it (``signoff sim signoff/powvane.toml model --corner tt --schematic``). The
model bench now also keeps the default solver with the node sets, which costs about three
minutes a corner on the extracted core in place of one.

At one mismatch seed at tt the node sets themselves led the first point of the trim bench into
the transient fallback, where the same deck without them converged in 8 s. The trim bench
therefore runs a deck once more without node sets when ngspice falls back to a transient, fails,
or ends in a state that is not a complete start, and fails when both starts go wrong.

A stuck start stopped the settle measurement
--------------------------------------------

With the trim in the core, the planted fault of a 20 times wider injector left the injector
conducting at the end of the 10 us ramp at slow_cold with RSEL low (1544 nA, VB - VA 56 mV), and
the settle measurement stopped with "the injector never released", because it looked for a
release before it judged the start. signoff counts a stopped measurement as an error and not as a
refused start, so the fault was no longer caught (``signoff run signoff/powvane.toml``, faults).
The measurement now treats an injector that still conducts at the end as a stuck start. It prints
the state, withholds the release figure and the settling time, and the row fails there.

A supply dip stopped ngspice at cold crossings
----------------------------------------------

The first brown-out bench gave the dip four corners of a PWL source (VDD from its level to 0.5 V
in 2 us, 18 us there, back in 2 us) and let ngspice take steps of up to 1 us, as the settle bench
does. At the three corners and ten crossings on both ranges (``signoff sim tb/crossings.toml
dip``, extracted core, schematic blocks), 3 of 26 runs stopped with "timestep too small" at node
vdd: at ff_cold_low and ff_cold_high during the fall, and at ss_bcs_cold during the return. An
earlier form of the same deck, with the dip's start as a parameter, had stopped at fs_cold. Moving the dip's start in eight steps of about 0.13 us at ff_cold_low, ff_cold_high, ss_bcs_cold
and fs_cold, on both ranges, stopped 14 of those 64 runs. Those runs were made by hand from the
bench's deck and are not kept. The node that ngspice names is only the first free node that it
checks: with VDD tied straight to the source it named RSEL instead.

No node of the macro floats there, and no device model breaks on its own:

- 1 pS from every node to VSS (ngspice's rshunt) still stopped 11 of the 64 runs, and 1 Gohm,
  20 fF or 100 fF on the start-up's sense node still stopped 12 to 16 of them.
- The start-up alone, driven by the VDD, VTOP and PG of a stopped run, ran through.
- With the start-up removed, none of the 64 stopped. Within it, the runs stopped only while the
  loop from VTOP through the sense PMOS, the sense node and the injector into PG was closed:
  with the sense PMOS's gate on VDD, the injector's gate on VSS, or its drain on VSS or on a node
  of its own, none of the 64 stopped, even with ngspice's trtol raised to 50, at which the bench
  as built stopped all 64. A thin-oxide PMOS in place of the sense PMOS still stopped 6 of them.
  The kit's thick-oxide PMOS card carries a negative gate-bulk overlap capacitance (cgbovl of
  -0.47 fF), which the sense PMOS alone uses, but removing it from the loop does not remove the
  failure.
- A larger iteration limit (itl4 of 100), other gmin and abstol, second-order gear and the
  default solver in place of KLU left 13 to 17 of the 64 stopped.
- With steps of at most 2 ns a stopped run ran through, and with each edge written as 20 pieces
  of 0.1 us none of the 64 stopped, nor 64 more at tt, slow_cold, fast_hot and ff_cold_low.

So Newton's iteration fails when one step of 0.1 us to 1 us crosses a fast supply edge while the
start-up's sensing loop is closed, as it must be for the macro to restart. Fix: the dip bench
writes each edge as 20 pieces of 0.1 us, whose corners hold ngspice's step on the edges, and all
20 runs of ``make crossings`` and the six of ``make test`` then restart and print their recovery
time. The circuit is unchanged. The datasheet tells an integrator to write fast supply edges in
the same way in a transient of the macro.

Selector vias lacked their Metal1 endcap
----------------------------------------

The first selector layout put the vias that take RSELB onto Metal2 on the corner where the
inverter's drain strap meets its gate level. That left 0.035 um of Metal1 on two adjacent sides
of each via, so no pair of opposite sides had the 0.05 um endcap of V1.c1, and the kit's DRC
flagged both vias. Each gate level now runs 0.03 um past the strap on both sides.

The loop's operating point failed with the amplifier extracted
--------------------------------------------------------------

With each finger of the amplifier extracted as its own device, gmin stepping and source
stepping both failed at the loop bench's operating point, and ngspice's transient fallback of
10 us ended before the loop had settled. At slow_cold the loop gain then read -99.9 dB at DC.
The schematic with its fingers split by hand fails the same way, so the cause is numerical, not a
wiring fault, and node sets near the running state did not help at slow_cold either. The loop
bench now runs ngspice's fallback transient for 1 ms (``optran``), after which VA at slow_cold is
within 0.02 mV of an exact operating point.

The headroom probes lost the amplifier's devices
------------------------------------------------

The headroom bench read VDS and Vdsat of the amplifier's tail, pair, sink, cascode and load by
their instance names, which the extracted netlist renumbers. The bench now probes copies of
those devices at the same sizes, whose terminals follow the amplifier's nets through controlled
sources that load nothing. On the schematic the copies give the same figures as the old probes
at the three corners.

A finger row's Metal1 left its end contacts uncovered
-----------------------------------------------------

The first amplifier unit used the finger row's default Metal1 inset of 0.09 um. On a 5 um finger
the contact column starts 0.08 um from the end of the diffusion, so the end contacts stood
outside the Metal1 strap, and the kit's DRC flagged Cnt.h, M1.c and M1.c1. The 0.26 um by 0.3 um
contact pads of the narrow boosters also broke the Metal1 area rule M1.d. The amplifier's rows
now take an inset of 0, and its booster pads are 0.3 um by 0.4 um.

A tail fault in the schematic alone went unseen
-----------------------------------------------

The planted fault of a ten times wider amplifier tail widened the schematic only. With the
amplifier drawn, the macro's benches simulate the extracted layout, which kept the design's
tail, so the supply current stayed at 5.59 uA and the fault passed. The patch now widens the
drawn tail too and redraws the amplifier, and the supply current at tt reads 18.1 uA against
12 uA.

The start-up's thick-oxide devices were narrower than the kit draws
-------------------------------------------------------------------

The sense pull-up XSP and the injector XINJ were 0.15 um wide, but the kit's PCells raise a
thick-oxide width under 0.3 um to 0.3 um, and the process specification gives these devices
from 0.30 um only. The kit's DRC deck has no such width rule, so a 0.15 um device drawn with
gdstk would have passed DRC and LVS. At 0.3 um and the same W/L (0.3 um by 20 um and 24 um) the
injector gave 0.073 uA at zero core current at slow_cold, under the 0.1 uA of ``startup_on``,
and the startup bench stayed at zero, because a 0.15 um thick-oxide device carries more
current for its W/L than a 0.3 um one. Both devices were then sized by current from a DC sweep
of the start-up alone: XINJ is 0.3 um by 14 um (0.136, 0.331 and 0.557 uA at slow_cold, tt and
fast_hot).

The assembled macro restarted without end at slow_cold
------------------------------------------------------

With all four blocks extracted, the settle bench at slow_cold on the 10 us ramp with RSEL high
never settled: the injector lifted VREF to 0.90 V, the loop then drove PG high enough to turn
off the amplifier's own tail, the core collapsed to VREF near 0.1 V, and the start-up fired
again, with a period of about 12 us for the whole 250 us. The macro's bench with the top cell
showed the same. The schematic start-up at the 0.3 um sizes settled there in 35 us, and the
schematic amplifier with the extracted start-up in 18.7 us, so the case had little margin. The
cause is the sense node: the 0.3 um by 14 um injector put 4.2 um² of thick gate on SENSE, 2.3
times the 0.15 um by 12 um device, and the weak sense stack slewed it so slowly that the
injector stayed on until VTOP was past 0.8 V. With the injector of the earlier size, or the
earlier pull-up, the same run settled in 21 us, and a longer pull-up, longer sense units or a
shorter single injector each failed. A pull-up and sense units 1.75 times as strong settled in
21 us too, but the released leg then drew 11.5 nA at ff, wcs, 105 C, over the 10 nA of
``startup_idle``, and splitting the injector alone still restarted once extracted.

The injector is now two devices in series: XINJ, 0.3 um by 3 um on SENSE (0.9 um² of gate), and
XDEG, 0.3 um by 12 um on EN, which together give 0.150, 0.344 and 0.552 uA at zero core current
at slow_cold, tt and fast_hot. The pull-up is 0.3 um by 11 um and the sense units 0.76 um wide,
1.27 times as strong as before, which keeps the static release at 0.581 of VTOP at slow_cold.
Every settle run completes (21.0 us at worst, slow_cold, 10 us ramp, RSEL high), and the
released leg draws 5.30 nA at fast_hot and 8.29 nA at ff, wcs, 105 C. With the pull-up at
12 um the slow_cold run took 34.9 us, and at 14 um it restarted without end, so the pull-up's
length keeps two steps of 1 um from the failure. The foot is as wide as the sense units,
because it shares their strip.

The macro's operating points failed with the amplifier's fingers apart
----------------------------------------------------------------------

With the amplifier extracted, the DC operating points of the macro failed gmin and source
stepping, and ngspice fell back to a transient. The tc sweep at slow_cold then read 210 ppm/C
from states that had not settled, and the trim bench ran out of time. Splitting the schematic's
folding sinks into their nine fingers was enough to fail at tt, and at slow_cold splitting the
tail or the sink diodes alone failed too, so the operating point of the whole loop is fragile
and any change of the Newton path can lose it. Merging the extracted fingers back into one
multi-finger device each, with the junction areas and perimeters of the fingers summed and
every wiring capacitor kept, converged at every corner as the schematic does, with VA within
0.01 mV of the schematic's. ``make merged`` writes that netlist (powvane/fingers.py) from
signoff's extraction, and signoff/powvane.toml simulates it. The amplifier's own configuration
keeps signoff's extraction, whose loop bench runs ngspice's transient for its operating point.

A gate contact beyond the poly left a gate open
-----------------------------------------------

In the first unit cell of the narrow power-down pull-up, the gate contact sat 0.15 um beyond the
end of the poly, and the extraction showed an open gate. The contact is now taken from the end
of the poly, in the unit and in the block.

Two channel wires came too close after the start-up changed size
----------------------------------------------------------------

The top cell first placed the amplifier at a fixed space after the start-up. When the start-up
grew narrower, the amplifier moved left by 1.5 um, and its INN wire stood 0.11 um from the core's
VAT wire on Metal2, under the 0.21 um of M2.b. The top cell now places the amplifier so that INN
lies exactly under the core's VAT pad, where both are one net, and refuses a placement that
leaves less than 2 um to the start-up.

A slow ramp stopped ngspice with the start-up drawn
---------------------------------------------------

With the split injector drawn, the settle run of signoff/pv_startup.toml at tt on the 1 ms ramp
with RSEL high stopped with "timestep too small" at VDD 614 us into the ramp, and gave no figure;
the other eleven runs and the same case with every block extracted ran through. Sparse in place
of KLU stopped at the same time. A largest step of 0.75 us or a tighter truncation error
(trtol 1) each ran through, the second in the time of the others, so the settle and macro
benches now hold trtol at 1.

One mismatch seed at fast_hot trimmed past the limit
----------------------------------------------------

With every block drawn, the netlist holds other devices than before, so each fixed seed draws
another mismatch, and sample 3 of 40 at fast_hot trimmed to 45.42 ppm/C against the 45 ppm/C of
``tc05_trimmed`` in ``make test``. Its slope at code 00 was +30.2 uV/K, and code -2, the end of
the two-bit range, left about +10 uV/K, which a curvature of 454 nV/K² at fast_hot turns into
that box TC. The slopes at code 00 spread from -26 uV/K (slow_cold) to +30 uV/K (fast_hot) over
the 120 seeds, and fast_hot bows the most, so the fast_hot seeds need the reach. Three changes of
R1's trim were run on the extracted core with its netlist edited to match, with the trim bench
over 40 seeds at fast_hot (signoff sim of the trim bench): steps of 0.25 unit (a shunt of three
units on TRIM0 and of six on TRIM1, 12.3 uV/K at tt) trimmed the worst seed to 47.49 ppm/C, and
steps of 0.222 unit (3.5 and 7 units, 10.9 uV/K) to 46.13 ppm/C, because each netlist draws other
seeds and the steepest reached +38.9 and +34.9 uV/K. A third branch of four units in place of two
makes the fixed part of R1's trim 0.444 unit, 0.044 unit more at every code, and moves the slope
at code 00 2.2 uV/K lower at tt, so the range reaches further into the fast_hot seeds while
slow_cold, which bows about half as much, takes the larger residue. On the edited netlist the
worst of 40 seeds was 43.56 ppm/C at fast_hot, 39.73 at tt and 38.52 at slow_cold. The two new
units stand on either side of R1X, so every centroid stays at the centre, and the array is 107
units long; the tracks beside it are at 0.8 um in place of 0.9 um, which keeps the macro under
0.045 mm². Drawn and extracted with every other block, and with XDEG at 13 um (below), the worst
of 40 seeds in CI's ``signoff run signoff/powvane.toml`` is 43.43 ppm/C at fast_hot (sample 16,
+29.9 uV/K at code 00, code -2), 39.56 ppm/C at tt and 39.03 ppm/C at slow_cold, and the step at
tt is 9.80 uV/K.

The changed core restarted the macro without end at slow_cold
-------------------------------------------------------------

With R1's third branch of four units drawn, ``settle_macro`` at slow_cold on the 10 us ramp with
RSEL high never settled: VREF swung between 0.13 V and 0.88 V for the whole 250 us, as in the
failure of the assembled macro above, and the settle bench with the leaf blocks extracted did the
same (150 nA of injector at the end). The same drawing with the tracks at 0.9 um failed too, so
the trigger is the core's own change, and the run at 12 um of XDEG had been close to the edge
(34.4 us in the macro bench before the change). With the start-up's sizes changed one at a time
and the core as drawn, a pull-up of 9 um or 10 um settled in 47.6 us and 63.3 us in the settle
bench (the macro's bench restarted without end at 10 um) and one of 12 um restarted, while XDEG at 13, 14, 15 and 17 um settled in 20.3, 20.7, 21.2 and 22.8 us,
because the weaker injector lifts VTOP less past its release. At 14 um, though, the DC operating
points of the startup bench at ss, bcs, -40 C and of the output-impedance bench at slow_cold on
the 0.8 V range failed gmin and source stepping, and ngspice's transient fallback ended with VREF
near 0.15 V and the injector still on, so ``make datasheet`` stopped. XDEG is now 13 um, between
the two edges. There the settle bench and the macro's bench at slow_cold settle in 20.3 us and
20.6 us on the 10 us ramp with RSEL high, and the operating points of the startup bench at
slow_cold and ss, bcs, -40 C and of the output-impedance bench at slow_cold converge to the
running state. The window from 12 um to 14 um is narrow, so a later change of the core or the
amplifier must run these cases again.

The macro restarted without end at -40 C above 1.08 V on the 0.8 V range
-------------------------------------------------------------------------

On the 10 us ramp with RSEL high and every block extracted, the macro never settled at tt,
-40 C, 1.32 V (VREF swinging between 0.07 V and 0.93 V every 6.5 us) nor at ss, wcs, -40 C at
1.2 V and 1.32 V. The locked corners pair ss only with 1.08 V, and the cold crossing at 1.32 V
uses ff transistors, so no bench had run these cases. signoff/powvane_cold.toml now holds them
as the row ``settle_cold``.

The waveforms of the internal nodes show the cause. The M2 array puts about eight times M1's
gate area on N2, so when the branch current falls, VA follows at once while N2 holds its
charge and keeps VB up through R1. After the injector let go with VTOP at 0.93 V,
VA fell from 0.5 V to near 0 V while VB stayed about 0.1 V above it, so the amplifier went on
raising PG for 3 us after the current had passed its final value. PG also biases the
amplifier's tail and its booster legs, so the amplifier lost the current to pull PG back, VTOP
fell below the release, and the injector fired again. A higher supply lifts the sense
inverter's release, and the 2 pF on VTOP delays it further, which is why the 0.8 V range above
1.08 V failed first.

Three changes were run in scratch decks of the extracted blocks with the settle bench's solver
settings, at tt, -40 C, 1.32 V and at ss, wcs, -40 C, 1.32 V:

- A tail floor for the amplifier of 0.1 uA or 0.3 uA from an ideal source still restarted, and
  drove PG up harder after the release.
- An ideal capacitor from PG to VDD slows every move of PG. 3 pF settled at tt and restarted at ss,
  5 pF settled at both, but it slows every start and wake-up in proportion.
- An ideal capacitor from VA to VSS slows VA to VB's pace. 0.5 pF still restarted at ss, 1 pF settled
  with VTOP 9% over its final value, and 2 pF settled with no overshoot. The loop's phase margin
  at slow_cold (``loop``) was 67.7, 59.1, 52.5 and 44.4 deg with 1, 1.5, 2 and 3 pF, against
  57.7 deg without, because a large capacitor leaves VB's whole signal at high frequency.

A MIM capacitor of 28.2 um square (1.2 pF) was drawn over the stack column of the core, centred
on M1 so that it covers the M2 units evenly, and extracted with the core. The settle bench ran
over 40 mismatch seeds at ss, wcs, -40 C, 1.32 V on the 10 us ramp with RSEL high, with that
extraction and with the capacitor's size changed in it. At 1.2 pF every seed settled, in at most
17.5 us, but 12 of them fired the injector a second time after VTOP fell back, to as low as
0.47 V (55% of its final value). At 31.6 um square (1.5 pF) every seed fired
it once, with VTOP at most 1.5% over its final value, and at 36.5 um square (2 pF) with no
overshoot. The phase margin at slow_cold is 62.0, 56.7 and 50.3 deg at the three sizes.

The core now holds the 1.5 pF capacitor from VA to VSS. Its plate reaches the VSS channel wire
along its lower edge and its top plate the VA wire along its upper edge. As drawn and extracted,
over 40 mismatch seeds on the 10 us ramp with RSEL high, every seed starts with a single
injector pulse, in 10.7 us to 11.8 us at ss, wcs, -40 C, 1.32 V (VTOP at most 1.0% over its final
value) and in 15.5 us to 17.6 us at slow_cold (3.7%). The pulses were counted from the injector
current in each run's waveform, and the slowest run of each case was read as a plot. The settle
bench now prints that count (``inj_pulses``) and VTOP's peak over its final value. At ff, -40 C,
1.32 V with typical passives, where the sense inverter lets go latest, VTOP still falls back to
72% of its final value after its first rise on the 10 us ramp with RSEL high, the injector fires
briefly a second time, and the start completes in 9.5 us (doc/crossings.rst). ``settle_cold``
settles in 9.7 us at tt, -40 C, 1.32 V and in 13.4, 12.4 and 11.2 us at ss, wcs, -40 C at 1.14,
1.2 and 1.32 V.

The capacitor is a device with a mismatch draw of its own, so every fixed seed of
``signoff run`` now draws other mismatch for the devices after it. The nominal runs are
unchanged, but on the new draw sample 4 at fast_hot reads +32.7 uV/K at code 00 and trims to
46.94 ppm/C at code -2, over the 45 ppm/C of ``tc05_trimmed``, which signoff/pending lists.

The operating point on the 0.8 V range failed at slow_cold with the VA capacitor
--------------------------------------------------------------------------------

With the capacitor on VA extracted, the second operating point of the supply-rejection and
output-impedance benches (RSEL moved to VDD) failed gmin and source stepping at slow_cold, and
ngspice's transient fallback of 10 us ended in a partial start with VREF at 0.194 V, so
``make datasheet`` stopped. The noise bench, which solves the same two operating points, still
converged, so the Newton path is what changed. Both benches now run the fallback for 1 ms, as
the loop bench does, and give VREF08 as 0.8616 V at slow_cold, the level of the other benches.
