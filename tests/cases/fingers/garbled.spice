* a finger whose drain area is not a number
.subckt cell VDD VSS A B G
X0 A G B VSS sg13_lv_nmos ad=0.2q pd=1u as=0.2p ps=1u w=1.5u l=10u pre_layout=0
.ends cell
