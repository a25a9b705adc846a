* pair, extracted
.subckt pair VDD VSS INP INN OUT
X0 fold_p INP common common sg13_lv_pmos w=5u l=3u
X1 fold_n INN common common sg13_lv_pmos w=5u l=3u
Cw0 INN INP 0.25e-15
Cw1 INP VSS 1e-15
Cw2 INP fold_p 0.5q
Cw3 INN VSS 1.2e-15
Cw4 OUT VSS
+ 3e-15
.ends pair
* another cell whose nets share the names
.subckt other INP INN
Cw0 INP INN 9e-15
.ends other
