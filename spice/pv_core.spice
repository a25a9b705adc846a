* Powvane core
* Typed out by spice/pv_core.py, so change the sizes there and run 'make netlist'.

.subckt pv_core VDD VSS PG VA VB VAT VBT VTAP VTOP TRIM1 TRIM0

* branch and output mirror
XM10 VA PG VDD VDD sg13_lv_pmos w=32u l=10u ng=4 $ W/L of 3.2 keeps M12 out of triode at 1.08 V and ss, 105 C, where 1.6 lost 11 mV of line
XM11 VB PG VDD VDD sg13_lv_pmos w=32u l=10u ng=4 $ same as M10
XM12 VTOP PG VDD VDD sg13_lv_pmos w=32u l=10u ng=4 $ same as M10

* Short units are stacked because a long channel's threshold is too low to keep VGS1 above 0.37 V
* in weak inversion. The stack also averages the per-instance length draw of the mismatch model.
* reference diode
XM1_1 VA VA m1_1 VSS sg13_lv_nmos w=5.67u l=0.3u $ 60 units in series give 102 um2, the width centres the TC
XM1_2 m1_1 VA m1_2 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_3 m1_2 VA m1_3 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_4 m1_3 VA m1_4 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_5 m1_4 VA m1_5 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_6 m1_5 VA m1_6 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_7 m1_6 VA m1_7 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_8 m1_7 VA m1_8 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_9 m1_8 VA m1_9 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_10 m1_9 VA m1_10 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_11 m1_10 VA m1_11 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_12 m1_11 VA m1_12 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_13 m1_12 VA m1_13 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_14 m1_13 VA m1_14 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_15 m1_14 VA m1_15 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_16 m1_15 VA m1_16 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_17 m1_16 VA m1_17 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_18 m1_17 VA m1_18 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_19 m1_18 VA m1_19 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_20 m1_19 VA m1_20 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_21 m1_20 VA m1_21 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_22 m1_21 VA m1_22 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_23 m1_22 VA m1_23 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_24 m1_23 VA m1_24 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_25 m1_24 VA m1_25 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_26 m1_25 VA m1_26 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_27 m1_26 VA m1_27 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_28 m1_27 VA m1_28 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_29 m1_28 VA m1_29 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_30 m1_29 VA m1_30 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_31 m1_30 VA m1_31 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_32 m1_31 VA m1_32 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_33 m1_32 VA m1_33 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_34 m1_33 VA m1_34 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_35 m1_34 VA m1_35 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_36 m1_35 VA m1_36 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_37 m1_36 VA m1_37 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_38 m1_37 VA m1_38 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_39 m1_38 VA m1_39 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_40 m1_39 VA m1_40 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_41 m1_40 VA m1_41 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_42 m1_41 VA m1_42 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_43 m1_42 VA m1_43 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_44 m1_43 VA m1_44 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_45 m1_44 VA m1_45 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_46 m1_45 VA m1_46 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_47 m1_46 VA m1_47 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_48 m1_47 VA m1_48 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_49 m1_48 VA m1_49 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_50 m1_49 VA m1_50 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_51 m1_50 VA m1_51 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_52 m1_51 VA m1_52 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_53 m1_52 VA m1_53 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_54 m1_53 VA m1_54 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_55 m1_54 VA m1_55 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_56 m1_55 VA m1_56 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_57 m1_56 VA m1_57 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_58 m1_57 VA m1_58 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_59 m1_58 VA m1_59 VSS sg13_lv_nmos w=5.67u l=0.3u
XM1_60 m1_59 VA VSS VSS sg13_lv_nmos w=5.67u l=0.3u

* diode array, unit A
XM2A_1 N2 N2 m2a_1 VSS sg13_lv_nmos w=5.67u l=0.3u $ same stack as M1
XM2A_2 m2a_1 N2 m2a_2 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_3 m2a_2 N2 m2a_3 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_4 m2a_3 N2 m2a_4 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_5 m2a_4 N2 m2a_5 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_6 m2a_5 N2 m2a_6 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_7 m2a_6 N2 m2a_7 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_8 m2a_7 N2 m2a_8 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_9 m2a_8 N2 m2a_9 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_10 m2a_9 N2 m2a_10 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_11 m2a_10 N2 m2a_11 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_12 m2a_11 N2 m2a_12 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_13 m2a_12 N2 m2a_13 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_14 m2a_13 N2 m2a_14 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_15 m2a_14 N2 m2a_15 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_16 m2a_15 N2 m2a_16 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_17 m2a_16 N2 m2a_17 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_18 m2a_17 N2 m2a_18 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_19 m2a_18 N2 m2a_19 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_20 m2a_19 N2 m2a_20 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_21 m2a_20 N2 m2a_21 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_22 m2a_21 N2 m2a_22 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_23 m2a_22 N2 m2a_23 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_24 m2a_23 N2 m2a_24 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_25 m2a_24 N2 m2a_25 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_26 m2a_25 N2 m2a_26 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_27 m2a_26 N2 m2a_27 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_28 m2a_27 N2 m2a_28 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_29 m2a_28 N2 m2a_29 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_30 m2a_29 N2 m2a_30 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_31 m2a_30 N2 m2a_31 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_32 m2a_31 N2 m2a_32 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_33 m2a_32 N2 m2a_33 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_34 m2a_33 N2 m2a_34 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_35 m2a_34 N2 m2a_35 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_36 m2a_35 N2 m2a_36 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_37 m2a_36 N2 m2a_37 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_38 m2a_37 N2 m2a_38 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_39 m2a_38 N2 m2a_39 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_40 m2a_39 N2 m2a_40 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_41 m2a_40 N2 m2a_41 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_42 m2a_41 N2 m2a_42 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_43 m2a_42 N2 m2a_43 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_44 m2a_43 N2 m2a_44 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_45 m2a_44 N2 m2a_45 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_46 m2a_45 N2 m2a_46 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_47 m2a_46 N2 m2a_47 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_48 m2a_47 N2 m2a_48 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_49 m2a_48 N2 m2a_49 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_50 m2a_49 N2 m2a_50 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_51 m2a_50 N2 m2a_51 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_52 m2a_51 N2 m2a_52 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_53 m2a_52 N2 m2a_53 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_54 m2a_53 N2 m2a_54 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_55 m2a_54 N2 m2a_55 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_56 m2a_55 N2 m2a_56 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_57 m2a_56 N2 m2a_57 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_58 m2a_57 N2 m2a_58 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_59 m2a_58 N2 m2a_59 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2A_60 m2a_59 N2 VSS VSS sg13_lv_nmos w=5.67u l=0.3u

* diode array, unit B
XM2B_1 N2 N2 m2b_1 VSS sg13_lv_nmos w=5.67u l=0.3u $ same stack as M1
XM2B_2 m2b_1 N2 m2b_2 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_3 m2b_2 N2 m2b_3 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_4 m2b_3 N2 m2b_4 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_5 m2b_4 N2 m2b_5 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_6 m2b_5 N2 m2b_6 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_7 m2b_6 N2 m2b_7 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_8 m2b_7 N2 m2b_8 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_9 m2b_8 N2 m2b_9 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_10 m2b_9 N2 m2b_10 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_11 m2b_10 N2 m2b_11 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_12 m2b_11 N2 m2b_12 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_13 m2b_12 N2 m2b_13 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_14 m2b_13 N2 m2b_14 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_15 m2b_14 N2 m2b_15 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_16 m2b_15 N2 m2b_16 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_17 m2b_16 N2 m2b_17 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_18 m2b_17 N2 m2b_18 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_19 m2b_18 N2 m2b_19 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_20 m2b_19 N2 m2b_20 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_21 m2b_20 N2 m2b_21 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_22 m2b_21 N2 m2b_22 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_23 m2b_22 N2 m2b_23 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_24 m2b_23 N2 m2b_24 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_25 m2b_24 N2 m2b_25 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_26 m2b_25 N2 m2b_26 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_27 m2b_26 N2 m2b_27 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_28 m2b_27 N2 m2b_28 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_29 m2b_28 N2 m2b_29 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_30 m2b_29 N2 m2b_30 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_31 m2b_30 N2 m2b_31 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_32 m2b_31 N2 m2b_32 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_33 m2b_32 N2 m2b_33 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_34 m2b_33 N2 m2b_34 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_35 m2b_34 N2 m2b_35 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_36 m2b_35 N2 m2b_36 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_37 m2b_36 N2 m2b_37 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_38 m2b_37 N2 m2b_38 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_39 m2b_38 N2 m2b_39 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_40 m2b_39 N2 m2b_40 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_41 m2b_40 N2 m2b_41 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_42 m2b_41 N2 m2b_42 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_43 m2b_42 N2 m2b_43 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_44 m2b_43 N2 m2b_44 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_45 m2b_44 N2 m2b_45 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_46 m2b_45 N2 m2b_46 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_47 m2b_46 N2 m2b_47 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_48 m2b_47 N2 m2b_48 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_49 m2b_48 N2 m2b_49 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_50 m2b_49 N2 m2b_50 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_51 m2b_50 N2 m2b_51 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_52 m2b_51 N2 m2b_52 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_53 m2b_52 N2 m2b_53 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_54 m2b_53 N2 m2b_54 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_55 m2b_54 N2 m2b_55 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_56 m2b_55 N2 m2b_56 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_57 m2b_56 N2 m2b_57 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_58 m2b_57 N2 m2b_58 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_59 m2b_58 N2 m2b_59 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2B_60 m2b_59 N2 VSS VSS sg13_lv_nmos w=5.67u l=0.3u

* diode array, unit C
XM2C_1 N2 N2 m2c_1 VSS sg13_lv_nmos w=5.67u l=0.3u $ same stack as M1
XM2C_2 m2c_1 N2 m2c_2 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_3 m2c_2 N2 m2c_3 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_4 m2c_3 N2 m2c_4 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_5 m2c_4 N2 m2c_5 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_6 m2c_5 N2 m2c_6 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_7 m2c_6 N2 m2c_7 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_8 m2c_7 N2 m2c_8 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_9 m2c_8 N2 m2c_9 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_10 m2c_9 N2 m2c_10 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_11 m2c_10 N2 m2c_11 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_12 m2c_11 N2 m2c_12 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_13 m2c_12 N2 m2c_13 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_14 m2c_13 N2 m2c_14 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_15 m2c_14 N2 m2c_15 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_16 m2c_15 N2 m2c_16 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_17 m2c_16 N2 m2c_17 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_18 m2c_17 N2 m2c_18 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_19 m2c_18 N2 m2c_19 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_20 m2c_19 N2 m2c_20 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_21 m2c_20 N2 m2c_21 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_22 m2c_21 N2 m2c_22 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_23 m2c_22 N2 m2c_23 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_24 m2c_23 N2 m2c_24 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_25 m2c_24 N2 m2c_25 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_26 m2c_25 N2 m2c_26 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_27 m2c_26 N2 m2c_27 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_28 m2c_27 N2 m2c_28 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_29 m2c_28 N2 m2c_29 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_30 m2c_29 N2 m2c_30 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_31 m2c_30 N2 m2c_31 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_32 m2c_31 N2 m2c_32 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_33 m2c_32 N2 m2c_33 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_34 m2c_33 N2 m2c_34 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_35 m2c_34 N2 m2c_35 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_36 m2c_35 N2 m2c_36 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_37 m2c_36 N2 m2c_37 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_38 m2c_37 N2 m2c_38 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_39 m2c_38 N2 m2c_39 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_40 m2c_39 N2 m2c_40 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_41 m2c_40 N2 m2c_41 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_42 m2c_41 N2 m2c_42 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_43 m2c_42 N2 m2c_43 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_44 m2c_43 N2 m2c_44 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_45 m2c_44 N2 m2c_45 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_46 m2c_45 N2 m2c_46 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_47 m2c_46 N2 m2c_47 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_48 m2c_47 N2 m2c_48 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_49 m2c_48 N2 m2c_49 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_50 m2c_49 N2 m2c_50 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_51 m2c_50 N2 m2c_51 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_52 m2c_51 N2 m2c_52 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_53 m2c_52 N2 m2c_53 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_54 m2c_53 N2 m2c_54 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_55 m2c_54 N2 m2c_55 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_56 m2c_55 N2 m2c_56 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_57 m2c_56 N2 m2c_57 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_58 m2c_57 N2 m2c_58 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_59 m2c_58 N2 m2c_59 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2C_60 m2c_59 N2 VSS VSS sg13_lv_nmos w=5.67u l=0.3u

* diode array, unit D
XM2D_1 N2 N2 m2d_1 VSS sg13_lv_nmos w=5.67u l=0.3u $ same stack as M1
XM2D_2 m2d_1 N2 m2d_2 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_3 m2d_2 N2 m2d_3 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_4 m2d_3 N2 m2d_4 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_5 m2d_4 N2 m2d_5 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_6 m2d_5 N2 m2d_6 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_7 m2d_6 N2 m2d_7 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_8 m2d_7 N2 m2d_8 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_9 m2d_8 N2 m2d_9 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_10 m2d_9 N2 m2d_10 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_11 m2d_10 N2 m2d_11 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_12 m2d_11 N2 m2d_12 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_13 m2d_12 N2 m2d_13 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_14 m2d_13 N2 m2d_14 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_15 m2d_14 N2 m2d_15 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_16 m2d_15 N2 m2d_16 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_17 m2d_16 N2 m2d_17 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_18 m2d_17 N2 m2d_18 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_19 m2d_18 N2 m2d_19 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_20 m2d_19 N2 m2d_20 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_21 m2d_20 N2 m2d_21 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_22 m2d_21 N2 m2d_22 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_23 m2d_22 N2 m2d_23 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_24 m2d_23 N2 m2d_24 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_25 m2d_24 N2 m2d_25 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_26 m2d_25 N2 m2d_26 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_27 m2d_26 N2 m2d_27 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_28 m2d_27 N2 m2d_28 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_29 m2d_28 N2 m2d_29 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_30 m2d_29 N2 m2d_30 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_31 m2d_30 N2 m2d_31 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_32 m2d_31 N2 m2d_32 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_33 m2d_32 N2 m2d_33 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_34 m2d_33 N2 m2d_34 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_35 m2d_34 N2 m2d_35 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_36 m2d_35 N2 m2d_36 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_37 m2d_36 N2 m2d_37 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_38 m2d_37 N2 m2d_38 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_39 m2d_38 N2 m2d_39 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_40 m2d_39 N2 m2d_40 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_41 m2d_40 N2 m2d_41 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_42 m2d_41 N2 m2d_42 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_43 m2d_42 N2 m2d_43 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_44 m2d_43 N2 m2d_44 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_45 m2d_44 N2 m2d_45 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_46 m2d_45 N2 m2d_46 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_47 m2d_46 N2 m2d_47 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_48 m2d_47 N2 m2d_48 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_49 m2d_48 N2 m2d_49 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_50 m2d_49 N2 m2d_50 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_51 m2d_50 N2 m2d_51 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_52 m2d_51 N2 m2d_52 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_53 m2d_52 N2 m2d_53 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_54 m2d_53 N2 m2d_54 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_55 m2d_54 N2 m2d_55 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_56 m2d_55 N2 m2d_56 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_57 m2d_56 N2 m2d_57 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_58 m2d_57 N2 m2d_58 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_59 m2d_58 N2 m2d_59 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2D_60 m2d_59 N2 VSS VSS sg13_lv_nmos w=5.67u l=0.3u

* diode array, unit E
XM2E_1 N2 N2 m2e_1 VSS sg13_lv_nmos w=5.67u l=0.3u $ same stack as M1
XM2E_2 m2e_1 N2 m2e_2 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_3 m2e_2 N2 m2e_3 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_4 m2e_3 N2 m2e_4 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_5 m2e_4 N2 m2e_5 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_6 m2e_5 N2 m2e_6 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_7 m2e_6 N2 m2e_7 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_8 m2e_7 N2 m2e_8 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_9 m2e_8 N2 m2e_9 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_10 m2e_9 N2 m2e_10 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_11 m2e_10 N2 m2e_11 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_12 m2e_11 N2 m2e_12 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_13 m2e_12 N2 m2e_13 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_14 m2e_13 N2 m2e_14 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_15 m2e_14 N2 m2e_15 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_16 m2e_15 N2 m2e_16 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_17 m2e_16 N2 m2e_17 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_18 m2e_17 N2 m2e_18 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_19 m2e_18 N2 m2e_19 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_20 m2e_19 N2 m2e_20 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_21 m2e_20 N2 m2e_21 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_22 m2e_21 N2 m2e_22 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_23 m2e_22 N2 m2e_23 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_24 m2e_23 N2 m2e_24 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_25 m2e_24 N2 m2e_25 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_26 m2e_25 N2 m2e_26 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_27 m2e_26 N2 m2e_27 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_28 m2e_27 N2 m2e_28 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_29 m2e_28 N2 m2e_29 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_30 m2e_29 N2 m2e_30 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_31 m2e_30 N2 m2e_31 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_32 m2e_31 N2 m2e_32 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_33 m2e_32 N2 m2e_33 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_34 m2e_33 N2 m2e_34 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_35 m2e_34 N2 m2e_35 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_36 m2e_35 N2 m2e_36 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_37 m2e_36 N2 m2e_37 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_38 m2e_37 N2 m2e_38 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_39 m2e_38 N2 m2e_39 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_40 m2e_39 N2 m2e_40 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_41 m2e_40 N2 m2e_41 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_42 m2e_41 N2 m2e_42 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_43 m2e_42 N2 m2e_43 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_44 m2e_43 N2 m2e_44 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_45 m2e_44 N2 m2e_45 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_46 m2e_45 N2 m2e_46 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_47 m2e_46 N2 m2e_47 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_48 m2e_47 N2 m2e_48 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_49 m2e_48 N2 m2e_49 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_50 m2e_49 N2 m2e_50 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_51 m2e_50 N2 m2e_51 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_52 m2e_51 N2 m2e_52 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_53 m2e_52 N2 m2e_53 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_54 m2e_53 N2 m2e_54 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_55 m2e_54 N2 m2e_55 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_56 m2e_55 N2 m2e_56 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_57 m2e_56 N2 m2e_57 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_58 m2e_57 N2 m2e_58 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_59 m2e_58 N2 m2e_59 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2E_60 m2e_59 N2 VSS VSS sg13_lv_nmos w=5.67u l=0.3u

* diode array, unit F
XM2F_1 N2 N2 m2f_1 VSS sg13_lv_nmos w=5.67u l=0.3u $ same stack as M1
XM2F_2 m2f_1 N2 m2f_2 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_3 m2f_2 N2 m2f_3 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_4 m2f_3 N2 m2f_4 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_5 m2f_4 N2 m2f_5 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_6 m2f_5 N2 m2f_6 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_7 m2f_6 N2 m2f_7 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_8 m2f_7 N2 m2f_8 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_9 m2f_8 N2 m2f_9 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_10 m2f_9 N2 m2f_10 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_11 m2f_10 N2 m2f_11 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_12 m2f_11 N2 m2f_12 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_13 m2f_12 N2 m2f_13 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_14 m2f_13 N2 m2f_14 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_15 m2f_14 N2 m2f_15 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_16 m2f_15 N2 m2f_16 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_17 m2f_16 N2 m2f_17 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_18 m2f_17 N2 m2f_18 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_19 m2f_18 N2 m2f_19 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_20 m2f_19 N2 m2f_20 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_21 m2f_20 N2 m2f_21 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_22 m2f_21 N2 m2f_22 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_23 m2f_22 N2 m2f_23 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_24 m2f_23 N2 m2f_24 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_25 m2f_24 N2 m2f_25 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_26 m2f_25 N2 m2f_26 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_27 m2f_26 N2 m2f_27 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_28 m2f_27 N2 m2f_28 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_29 m2f_28 N2 m2f_29 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_30 m2f_29 N2 m2f_30 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_31 m2f_30 N2 m2f_31 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_32 m2f_31 N2 m2f_32 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_33 m2f_32 N2 m2f_33 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_34 m2f_33 N2 m2f_34 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_35 m2f_34 N2 m2f_35 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_36 m2f_35 N2 m2f_36 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_37 m2f_36 N2 m2f_37 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_38 m2f_37 N2 m2f_38 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_39 m2f_38 N2 m2f_39 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_40 m2f_39 N2 m2f_40 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_41 m2f_40 N2 m2f_41 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_42 m2f_41 N2 m2f_42 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_43 m2f_42 N2 m2f_43 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_44 m2f_43 N2 m2f_44 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_45 m2f_44 N2 m2f_45 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_46 m2f_45 N2 m2f_46 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_47 m2f_46 N2 m2f_47 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_48 m2f_47 N2 m2f_48 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_49 m2f_48 N2 m2f_49 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_50 m2f_49 N2 m2f_50 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_51 m2f_50 N2 m2f_51 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_52 m2f_51 N2 m2f_52 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_53 m2f_52 N2 m2f_53 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_54 m2f_53 N2 m2f_54 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_55 m2f_54 N2 m2f_55 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_56 m2f_55 N2 m2f_56 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_57 m2f_56 N2 m2f_57 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_58 m2f_57 N2 m2f_58 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_59 m2f_58 N2 m2f_59 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2F_60 m2f_59 N2 VSS VSS sg13_lv_nmos w=5.67u l=0.3u

* diode array, unit G
XM2G_1 N2 N2 m2g_1 VSS sg13_lv_nmos w=5.67u l=0.3u $ same stack as M1
XM2G_2 m2g_1 N2 m2g_2 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_3 m2g_2 N2 m2g_3 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_4 m2g_3 N2 m2g_4 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_5 m2g_4 N2 m2g_5 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_6 m2g_5 N2 m2g_6 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_7 m2g_6 N2 m2g_7 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_8 m2g_7 N2 m2g_8 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_9 m2g_8 N2 m2g_9 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_10 m2g_9 N2 m2g_10 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_11 m2g_10 N2 m2g_11 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_12 m2g_11 N2 m2g_12 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_13 m2g_12 N2 m2g_13 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_14 m2g_13 N2 m2g_14 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_15 m2g_14 N2 m2g_15 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_16 m2g_15 N2 m2g_16 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_17 m2g_16 N2 m2g_17 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_18 m2g_17 N2 m2g_18 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_19 m2g_18 N2 m2g_19 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_20 m2g_19 N2 m2g_20 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_21 m2g_20 N2 m2g_21 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_22 m2g_21 N2 m2g_22 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_23 m2g_22 N2 m2g_23 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_24 m2g_23 N2 m2g_24 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_25 m2g_24 N2 m2g_25 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_26 m2g_25 N2 m2g_26 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_27 m2g_26 N2 m2g_27 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_28 m2g_27 N2 m2g_28 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_29 m2g_28 N2 m2g_29 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_30 m2g_29 N2 m2g_30 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_31 m2g_30 N2 m2g_31 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_32 m2g_31 N2 m2g_32 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_33 m2g_32 N2 m2g_33 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_34 m2g_33 N2 m2g_34 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_35 m2g_34 N2 m2g_35 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_36 m2g_35 N2 m2g_36 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_37 m2g_36 N2 m2g_37 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_38 m2g_37 N2 m2g_38 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_39 m2g_38 N2 m2g_39 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_40 m2g_39 N2 m2g_40 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_41 m2g_40 N2 m2g_41 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_42 m2g_41 N2 m2g_42 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_43 m2g_42 N2 m2g_43 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_44 m2g_43 N2 m2g_44 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_45 m2g_44 N2 m2g_45 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_46 m2g_45 N2 m2g_46 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_47 m2g_46 N2 m2g_47 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_48 m2g_47 N2 m2g_48 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_49 m2g_48 N2 m2g_49 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_50 m2g_49 N2 m2g_50 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_51 m2g_50 N2 m2g_51 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_52 m2g_51 N2 m2g_52 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_53 m2g_52 N2 m2g_53 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_54 m2g_53 N2 m2g_54 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_55 m2g_54 N2 m2g_55 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_56 m2g_55 N2 m2g_56 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_57 m2g_56 N2 m2g_57 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_58 m2g_57 N2 m2g_58 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_59 m2g_58 N2 m2g_59 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2G_60 m2g_59 N2 VSS VSS sg13_lv_nmos w=5.67u l=0.3u

* diode array, unit H
XM2H_1 N2 N2 m2h_1 VSS sg13_lv_nmos w=5.67u l=0.3u $ same stack as M1
XM2H_2 m2h_1 N2 m2h_2 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_3 m2h_2 N2 m2h_3 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_4 m2h_3 N2 m2h_4 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_5 m2h_4 N2 m2h_5 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_6 m2h_5 N2 m2h_6 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_7 m2h_6 N2 m2h_7 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_8 m2h_7 N2 m2h_8 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_9 m2h_8 N2 m2h_9 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_10 m2h_9 N2 m2h_10 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_11 m2h_10 N2 m2h_11 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_12 m2h_11 N2 m2h_12 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_13 m2h_12 N2 m2h_13 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_14 m2h_13 N2 m2h_14 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_15 m2h_14 N2 m2h_15 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_16 m2h_15 N2 m2h_16 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_17 m2h_16 N2 m2h_17 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_18 m2h_17 N2 m2h_18 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_19 m2h_18 N2 m2h_19 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_20 m2h_19 N2 m2h_20 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_21 m2h_20 N2 m2h_21 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_22 m2h_21 N2 m2h_22 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_23 m2h_22 N2 m2h_23 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_24 m2h_23 N2 m2h_24 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_25 m2h_24 N2 m2h_25 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_26 m2h_25 N2 m2h_26 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_27 m2h_26 N2 m2h_27 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_28 m2h_27 N2 m2h_28 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_29 m2h_28 N2 m2h_29 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_30 m2h_29 N2 m2h_30 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_31 m2h_30 N2 m2h_31 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_32 m2h_31 N2 m2h_32 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_33 m2h_32 N2 m2h_33 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_34 m2h_33 N2 m2h_34 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_35 m2h_34 N2 m2h_35 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_36 m2h_35 N2 m2h_36 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_37 m2h_36 N2 m2h_37 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_38 m2h_37 N2 m2h_38 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_39 m2h_38 N2 m2h_39 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_40 m2h_39 N2 m2h_40 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_41 m2h_40 N2 m2h_41 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_42 m2h_41 N2 m2h_42 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_43 m2h_42 N2 m2h_43 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_44 m2h_43 N2 m2h_44 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_45 m2h_44 N2 m2h_45 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_46 m2h_45 N2 m2h_46 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_47 m2h_46 N2 m2h_47 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_48 m2h_47 N2 m2h_48 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_49 m2h_48 N2 m2h_49 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_50 m2h_49 N2 m2h_50 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_51 m2h_50 N2 m2h_51 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_52 m2h_51 N2 m2h_52 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_53 m2h_52 N2 m2h_53 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_54 m2h_53 N2 m2h_54 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_55 m2h_54 N2 m2h_55 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_56 m2h_55 N2 m2h_56 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_57 m2h_56 N2 m2h_57 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_58 m2h_57 N2 m2h_58 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_59 m2h_58 N2 m2h_59 VSS sg13_lv_nmos w=5.67u l=0.3u
XM2H_60 m2h_59 N2 VSS VSS sg13_lv_nmos w=5.67u l=0.3u

* VA capacitor
* The M2 array's gate area holds N2, so after a fast change of the branch current VB lags VA,
* and the amplifier drives PG the wrong way for microseconds. A capacitor on VA slows VA to match.
XCA VA VSS cap_cmim w=31.6u l=31.6u $ 1.5 pF, because 1.2 pF restarted once on 12 of 40 mismatch seeds at ss, wcs, -40 C, 1.32 V, and 2 pF leaves 50 deg of phase margin at slow_cold

* PTAT resistor
* Every resistor is the same rppd unit of 20 kohm, so the ratios hold over process and temperature.
XR1_1 VB r1_1 VSS rppd w=1u l=77.6u b=0 $ 12 units of 20 kohm and the trim's 3.044 at code 00 set the PTAT share
XR1_2 r1_1 r1_2 VSS rppd w=1u l=77.6u b=0
XR1_3 r1_2 r1_3 VSS rppd w=1u l=77.6u b=0
XR1_4 r1_3 r1_4 VSS rppd w=1u l=77.6u b=0
XR1_5 r1_4 r1_5 VSS rppd w=1u l=77.6u b=0
XR1_6 r1_5 r1_6 VSS rppd w=1u l=77.6u b=0
XR1_7 r1_6 r1_7 VSS rppd w=1u l=77.6u b=0
XR1_8 r1_7 r1_8 VSS rppd w=1u l=77.6u b=0
XR1_9 r1_8 r1_9 VSS rppd w=1u l=77.6u b=0
XR1_10 r1_9 r1_10 VSS rppd w=1u l=77.6u b=0
XR1_11 r1_10 r1_11 VSS rppd w=1u l=77.6u b=0
XR1_12 r1_11 r1f VSS rppd w=1u l=77.6u b=0

* R1 trim, 3.044 units at code 00, in steps of 0.2 unit (4 kohm, about 10 uV/K at tt)
* Every branch is the rppd unit, so the trimmed R1 tracks R2 and R3. A closed switch only shunts
* a segment through a branch four times longer, so its on resistance reaches R1 scaled by 0.04.
XR1F_1 r1f r1x VSS rppd w=1u l=77.6u b=0 $ branches of 1, 1 and 4 units make 0.444 unit: 0.044 unit more than 0.4 holds code 00 2.2 uV/K lower, so code -2 reaches the steepest seeds at fast_hot
XR1F_2 r1f r1x VSS rppd w=1u l=77.6u b=0
XR1F3_1 r1f r1f3_1 VSS rppd w=1u l=77.6u b=0 $ four units in series, the third branch
XR1F3_2 r1f3_1 r1f3_2 VSS rppd w=1u l=77.6u b=0
XR1F3_3 r1f3_2 r1f3_3 VSS rppd w=1u l=77.6u b=0
XR1F3_4 r1f3_3 r1x VSS rppd w=1u l=77.6u b=0
XR1X_1 r1x r1y VSS rppd w=1u l=77.6u b=0 $ one unit, 0.8 unit with its shunt
XR1XS_1 r1x r1xs_1 VSS rppd w=1u l=77.6u b=0 $ 4 units take 0.2 unit off R1 with TRIM0 high
XR1XS_2 r1xs_1 r1xs_2 VSS rppd w=1u l=77.6u b=0
XR1XS_3 r1xs_2 r1xs_3 VSS rppd w=1u l=77.6u b=0
XR1XS_4 r1xs_3 r1xs VSS rppd w=1u l=77.6u b=0
XR1Y_1 r1y r1y_1 VSS rppd w=1u l=77.6u b=0 $ two units, 1.6 units with their shunt
XR1Y_2 r1y_1 N2 VSS rppd w=1u l=77.6u b=0
XR1YS_1 r1y r1ys_1 VSS rppd w=1u l=77.6u b=0 $ 8 units take 0.4 unit off R1 with TRIM1 low
XR1YS_2 r1ys_1 r1ys_2 VSS rppd w=1u l=77.6u b=0
XR1YS_3 r1ys_2 r1ys_3 VSS rppd w=1u l=77.6u b=0
XR1YS_4 r1ys_3 r1ys_4 VSS rppd w=1u l=77.6u b=0
XR1YS_5 r1ys_4 r1ys_5 VSS rppd w=1u l=77.6u b=0
XR1YS_6 r1ys_5 r1ys_6 VSS rppd w=1u l=77.6u b=0
XR1YS_7 r1ys_6 r1ys_7 VSS rppd w=1u l=77.6u b=0
XR1YS_8 r1ys_7 r1ys VSS rppd w=1u l=77.6u b=0

* Trim switches sit at the N2 end, where the gate drive is largest. Keep them small, because
* the gate leaks into the M2 branch: 10 um of width cost 0.4 mV of VREF05 at fast_hot.
XSX r1xs TRIM0 r1y VSS sg13_lv_nmos w=1.5u l=0.13u $ 2.2 kohm at slow_cold is 86 ohm of R1, and 0.25 nA of gate current at fast_hot
XSY r1ys trim1_b N2 VSS sg13_lv_nmos w=1.5u l=0.13u $ same as XSX, closed at code 00
XTRIMN trim1_b TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ shortest length leaks least when hot
XTRIMP trim1_b TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ long channel leaks a tenth of a minimum PMOS at 105 C

* CTAT resistor on VA
XR2A_1 VA r2a_1 VSS rppd w=1u l=77.6u b=0 $ 20 units, VAT at 16 units from VSS
XR2A_2 r2a_1 r2a_2 VSS rppd w=1u l=77.6u b=0
XR2A_3 r2a_2 r2a_3 VSS rppd w=1u l=77.6u b=0
XR2A_4 r2a_3 VAT VSS rppd w=1u l=77.6u b=0
XR2A_5 VAT r2a_5 VSS rppd w=1u l=77.6u b=0
XR2A_6 r2a_5 r2a_6 VSS rppd w=1u l=77.6u b=0
XR2A_7 r2a_6 r2a_7 VSS rppd w=1u l=77.6u b=0
XR2A_8 r2a_7 r2a_8 VSS rppd w=1u l=77.6u b=0
XR2A_9 r2a_8 r2a_9 VSS rppd w=1u l=77.6u b=0
XR2A_10 r2a_9 r2a_10 VSS rppd w=1u l=77.6u b=0
XR2A_11 r2a_10 r2a_11 VSS rppd w=1u l=77.6u b=0
XR2A_12 r2a_11 r2a_12 VSS rppd w=1u l=77.6u b=0
XR2A_13 r2a_12 r2a_13 VSS rppd w=1u l=77.6u b=0
XR2A_14 r2a_13 r2a_14 VSS rppd w=1u l=77.6u b=0
XR2A_15 r2a_14 r2a_15 VSS rppd w=1u l=77.6u b=0
XR2A_16 r2a_15 r2a_16 VSS rppd w=1u l=77.6u b=0
XR2A_17 r2a_16 r2a_17 VSS rppd w=1u l=77.6u b=0
XR2A_18 r2a_17 r2a_18 VSS rppd w=1u l=77.6u b=0
XR2A_19 r2a_18 r2a_19 VSS rppd w=1u l=77.6u b=0
XR2A_20 r2a_19 VSS VSS rppd w=1u l=77.6u b=0

* CTAT resistor on VB
XR2B_1 VB r2b_1 VSS rppd w=1u l=77.6u b=0 $ same as R2A
XR2B_2 r2b_1 r2b_2 VSS rppd w=1u l=77.6u b=0
XR2B_3 r2b_2 r2b_3 VSS rppd w=1u l=77.6u b=0
XR2B_4 r2b_3 VBT VSS rppd w=1u l=77.6u b=0
XR2B_5 VBT r2b_5 VSS rppd w=1u l=77.6u b=0
XR2B_6 r2b_5 r2b_6 VSS rppd w=1u l=77.6u b=0
XR2B_7 r2b_6 r2b_7 VSS rppd w=1u l=77.6u b=0
XR2B_8 r2b_7 r2b_8 VSS rppd w=1u l=77.6u b=0
XR2B_9 r2b_8 r2b_9 VSS rppd w=1u l=77.6u b=0
XR2B_10 r2b_9 r2b_10 VSS rppd w=1u l=77.6u b=0
XR2B_11 r2b_10 r2b_11 VSS rppd w=1u l=77.6u b=0
XR2B_12 r2b_11 r2b_12 VSS rppd w=1u l=77.6u b=0
XR2B_13 r2b_12 r2b_13 VSS rppd w=1u l=77.6u b=0
XR2B_14 r2b_13 r2b_14 VSS rppd w=1u l=77.6u b=0
XR2B_15 r2b_14 r2b_15 VSS rppd w=1u l=77.6u b=0
XR2B_16 r2b_15 r2b_16 VSS rppd w=1u l=77.6u b=0
XR2B_17 r2b_16 r2b_17 VSS rppd w=1u l=77.6u b=0
XR2B_18 r2b_17 r2b_18 VSS rppd w=1u l=77.6u b=0
XR2B_19 r2b_18 r2b_19 VSS rppd w=1u l=77.6u b=0
XR2B_20 r2b_19 VSS VSS rppd w=1u l=77.6u b=0

* output resistor
* VTAP is taken after the fifth of eight equal groups from VSS, so VTOP over VTAP is 1.6 by construction.
XR3_1 VTOP r3_1 VSS rppd w=1u l=77.6u b=0 $ 8 groups of 4 units, 400 kohm below VTAP for 0.5 V at 1.25 uA
XR3_2 r3_1 r3_2 VSS rppd w=1u l=77.6u b=0
XR3_3 r3_2 r3_3 VSS rppd w=1u l=77.6u b=0
XR3_4 r3_3 r3_4 VSS rppd w=1u l=77.6u b=0
XR3_5 r3_4 r3_5 VSS rppd w=1u l=77.6u b=0
XR3_6 r3_5 r3_6 VSS rppd w=1u l=77.6u b=0
XR3_7 r3_6 r3_7 VSS rppd w=1u l=77.6u b=0
XR3_8 r3_7 r3_8 VSS rppd w=1u l=77.6u b=0
XR3_9 r3_8 r3_9 VSS rppd w=1u l=77.6u b=0
XR3_10 r3_9 r3_10 VSS rppd w=1u l=77.6u b=0
XR3_11 r3_10 r3_11 VSS rppd w=1u l=77.6u b=0
XR3_12 r3_11 VTAP VSS rppd w=1u l=77.6u b=0
XR3_13 VTAP r3_13 VSS rppd w=1u l=77.6u b=0
XR3_14 r3_13 r3_14 VSS rppd w=1u l=77.6u b=0
XR3_15 r3_14 r3_15 VSS rppd w=1u l=77.6u b=0
XR3_16 r3_15 r3_16 VSS rppd w=1u l=77.6u b=0
XR3_17 r3_16 r3_17 VSS rppd w=1u l=77.6u b=0
XR3_18 r3_17 r3_18 VSS rppd w=1u l=77.6u b=0
XR3_19 r3_18 r3_19 VSS rppd w=1u l=77.6u b=0
XR3_20 r3_19 r3_20 VSS rppd w=1u l=77.6u b=0
XR3_21 r3_20 r3_21 VSS rppd w=1u l=77.6u b=0
XR3_22 r3_21 r3_22 VSS rppd w=1u l=77.6u b=0
XR3_23 r3_22 r3_23 VSS rppd w=1u l=77.6u b=0
XR3_24 r3_23 r3_24 VSS rppd w=1u l=77.6u b=0
XR3_25 r3_24 r3_25 VSS rppd w=1u l=77.6u b=0
XR3_26 r3_25 r3_26 VSS rppd w=1u l=77.6u b=0
XR3_27 r3_26 r3_27 VSS rppd w=1u l=77.6u b=0
XR3_28 r3_27 r3_28 VSS rppd w=1u l=77.6u b=0
XR3_29 r3_28 r3_29 VSS rppd w=1u l=77.6u b=0
XR3_30 r3_29 r3_30 VSS rppd w=1u l=77.6u b=0
XR3_31 r3_30 r3_31 VSS rppd w=1u l=77.6u b=0
XR3_32 r3_31 VSS VSS rppd w=1u l=77.6u b=0

.ends
