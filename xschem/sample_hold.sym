v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VIN dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {IN} -55 -26 0 0 0.2 0.2 {}
T {CLK} -55 14 0 0 0.2 0.2 {}
T {OUT} 30 -6 0 0 0.2 0.2 {}
T {VIN} 5 -35 0 0 0.2 0.2 {}
T {VSS} 5 20 0 0 0.2 0.2 {}
