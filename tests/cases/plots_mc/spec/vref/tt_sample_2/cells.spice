* The cells of bench vref
* pv_core, extracted by Magic
.subckt pv_core VDD VSS PG VA VB VAT VBT VTAP VTOP
.ends pv_core
* pv_amp
.subckt pv_amp VDD VSS INP INN OUT PG
.ends pv_amp
* pv_startup
.subckt pv_startup VDD VSS PG VTOP
.ends pv_startup
* pv_select
.subckt pv_select VDD VSS RSEL VTAP VTOP VREF
.ends pv_select
