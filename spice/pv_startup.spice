* Start-up
.subckt pv_startup VDD VSS PG VTOP

* sense inverter on VTOP
XSP SENSE VTOP VDD VDD sg13_hv_pmos w=0.15u l=10u $ thick oxide at W/L 1/67 holds the released leg near 4 nA at fast_hot
XSN1 SENSE VTOP SN1 VSS sg13_lv_nmos w=1.2u l=0.13u $ short units have the highest threshold and set the release near 0.38 V of VTOP at slow_cold
XSN2 SN1 VTOP SN2 VSS sg13_lv_nmos w=1.2u l=0.13u $ four in series act as 0.3u/0.13u with 16 times the gate area for matching
XSN3 SN2 VTOP SN3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same unit
XSN4 SN3 VTOP VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same unit

* injector
* Keep the injector weak. A 2 um long one drives PG to VSS during a 1 ms ramp at slow_cold, and the core and amplifier then latch at full current.
XINJ PG SENSE VSS VSS sg13_hv_nmos w=0.15u l=10u $ 0.2 to 0.7 uA when on, and well below 1 pA from PG at fast_hot once released
.ends
