v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 0 -80 0 -60 {}
L 4 60 0 80 0 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=CLK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=DEC dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=EN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VOUT dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {CLK} -55 -36 0 0 0.2 0.2 {}
T {DEC} -55 -6 0 0 0.2 0.2 {}
T {EN} -55 24 0 0 0.2 0.2 {}
T {VIN} 5 -55 0 0 0.2 0.2 {}
T {VOUT} 25 -6 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
