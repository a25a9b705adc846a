* Start-up
.subckt pv_startup VDD VSS PG VTOP EN

* sense inverter on VTOP
* Thick-oxide sense units are used because 30 to 60 short thin-oxide units release at only 53% of VTOP
* at slow_cold, below the loop's 2 mV point near 54%. The trip moves only about 2% for each doubling there.
XSP SENSE VTOP VDD VDD sg13_hv_pmos w=0.3u l=11u $ thick oxide at the kit's least width for it, 0.3 um, long enough to hold the released leg near 5 nA at fast_hot and 8 nA at ff, wcs, 105 C
XSN1 SENSE VTOP SN1 VSS sg13_hv_nmos w=0.76u l=0.45u $ thick-oxide threshold sets the release near 58% of VTOP at slow_cold and 76% at ff, -40 C, 1.32 V
XSN2 SN1 VTOP SN2 VSS sg13_hv_nmos w=0.76u l=0.45u $ six in series act as 0.76u/2.7u with 2.1 um2 of gate for about 5 mV of threshold sigma, wide enough to slew SENSE at slow_cold
XSN3 SN2 VTOP SN3 VSS sg13_hv_nmos w=0.76u l=0.45u $ same unit
XSN4 SN3 VTOP SN4 VSS sg13_hv_nmos w=0.76u l=0.45u $ same unit
XSN5 SN4 VTOP SN5 VSS sg13_hv_nmos w=0.76u l=0.45u $ same unit
XSN6 SN5 VTOP VSS VSS sg13_hv_nmos w=0.76u l=0.45u $ same unit

* injector
* Keep the injector weak. Drawn 0.15 um wide, one 2 um long drives PG to VSS during a 1 ms ramp at slow_cold, and the core and amplifier then latch at full current.
* Split the injector's length between a short device on SENSE and a long one on EN. A single
* 0.3 um by 14 um device loads SENSE with 4.2 um2 of gate, which the weak sense stack slews so
* slowly that the assembled macro restarted without end at slow_cold with RSEL high.
XINJ PG SENSE MID VSS sg13_hv_nmos w=0.3u l=3u $ the kit's least width for thick oxide, 0.9 um2 of gate on SENSE, well below 1 pA from PG at fast_hot once released
XDEG MID EN FOOT VSS sg13_hv_nmos w=0.3u l=13u $ on whenever EN is, sets the injector's current together with XINJ; at 14 um the operating points of the startup and output-impedance benches failed to converge at slow_cold and at ss, bcs, -40 C

* power-down
XFOOT FOOT EN VSS VSS sg13_hv_nmos w=0.76u l=0.45u $ thick oxide for pA of leakage when off, over 60 times the W/L of the injector's pair so it drops a few mV, as wide as the sense units that share its strip
XOFF PG EN VDD VDD sg13_lv_pmos w=0.15u l=2u $ pulls PG up with about 2 uA at slow_cold against the amplifier's sinks, and leaks under 0.1 nA into PG at fast_hot
.ends
