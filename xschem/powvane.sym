v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 -10 -120 -10 {}
L 7 -140 20 -120 20 {}
L 7 -140 50 -120 50 {}
L 7 120 0 140 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=EN dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=RSEL dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM1 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=TRIM0 dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=VREF dir=out}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 58 0 0 0.2 0.2 {}
T {EN} -113 -47 0 0 0.2 0.2 {}
T {RSEL} -113 -17 0 0 0.2 0.2 {}
T {TRIM1} -113 13 0 0 0.2 0.2 {}
T {TRIM0} -113 43 0 0 0.2 0.2 {}
T {VREF} 113 -7 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 125 -95 0 0 0.2 0.2 {}
