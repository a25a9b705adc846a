* Output selector
.subckt pv_select VDD VSS RSEL VTAP VTOP VREF

* select inverter
XMIN RSELB RSEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ shortest length, because this kit's NMOS leaks about 7 times more at l=0.5u than at 0.13u when hot
XMIP RSELB RSEL VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ longer channel leaks a tenth of a minimum PMOS at 105 C

* tap gate, on at RSEL low
XMTN VTAP RSELB VREF VSS sg13_lv_nmos w=1u l=0.13u $ about 120 kohm at 0.5 V and slow_cold, where the PMOS is near threshold, which VREF's gate load does not notice
XMTP VTAP RSEL VREF VDD sg13_lv_pmos w=2u l=0.13u $ twice the NMOS width for its lower mobility

* top gate, on at RSEL high
XMBN VTOP RSEL VREF VSS sg13_lv_nmos w=1u l=0.13u $ same as the tap gate
XMBP VTOP RSELB VREF VDD sg13_lv_pmos w=2u l=0.13u $ same as the tap gate
.ends
