v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -10 120 -10 {}
L 4 0 150 120 150 {}
L 4 0 -10 0 150 {}
L 4 120 -10 120 150 {}
L 4 -20 0 0 0 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=CLK dir=in}
T {CLK} 5 -6 0 0 0.2 0.2 {}
L 4 -20 20 0 20 {}
B 5 -22.5 17.5 -17.5 22.5 {name=D dir=in}
T {D} 5 14 0 0 0.2 0.2 {}
L 4 -20 40 0 40 {}
B 5 -22.5 37.5 -17.5 42.5 {name=RST dir=in}
T {RST} 5 34 0 0 0.2 0.2 {}
L 4 -20 60 0 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=RSTB dir=in}
T {RSTB} 5 54 0 0 0.2 0.2 {}
L 4 -20 140 0 140 {}
B 5 -22.5 137.5 -17.5 142.5 {name=PARKB dir=in}
T {PARKB} 5 134 0 0 0.2 0.2 {}
L 4 -20 80 0 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=Q dir=out}
T {Q} 5 74 0 0 0.2 0.2 {}
L 4 -20 100 0 100 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VDD dir=inout}
T {VDD} 5 94 0 0 0.2 0.2 {}
L 4 -20 120 0 120 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VSS dir=inout}
T {VSS} 5 114 0 0 0.2 0.2 {}
T {@symname} 10 160 0 0 0.25 0.25 {}
T {@name} 10 -30 0 0 0.25 0.25 {}
