* two fingers of one device, one drawn flipped, a third on another gate, and a wiring capacitor
.subckt cell VDD VSS A B G H
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.5p ps=3u w=1.5u l=10u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.4p pd=2u as=0.3p ps=1.5u w=1.5u l=10u pre_layout=0
X2 A H B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1.5u l=10u pre_layout=0
C0 A VSS 1.5f
.ends cell
