* Powvane voltage reference
.include pv_core.spice
.include pv_amp.spice
.include pv_startup.spice
.include pv_select.spice

.subckt powvane VDD VSS EN RSEL TRIM1 TRIM0 VREF

* core and output mirror
Xcore VDD VSS PG VA VB VAT VBT VTAP VTOP TRIM1 TRIM0 pv_core

* error amplifier, INP on the VB tap
Xamp VDD VSS VBT VAT PG PG pv_amp

* start-up and power-down
Xstart VDD VSS PG VTOP EN pv_startup

* range selector
Xselect VDD VSS RSEL VTAP VTOP VREF pv_select
.ends
