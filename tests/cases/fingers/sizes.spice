* fingers on the same nets with another width or another length
.subckt cell VDD VSS A B G
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1.5u l=10u pre_layout=0
X1 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=3u l=10u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1.5u l=5u pre_layout=0
.ends cell
