v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 -80 60 -60 60 {}
L 4 60 -60 80 -60 {}
L 4 0 -100 0 -80 {}
L 4 60 60 80 60 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=NEXT dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=PREV dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=DEC dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=CLKB dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=EN dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=Q dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VIN dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VOUT dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
T {NEXT} -55 -66 0 0 0.2 0.2 {}
T {PREV} -55 -36 0 0 0.2 0.2 {}
T {DEC} -55 -6 0 0 0.2 0.2 {}
T {CLKB} -55 24 0 0 0.2 0.2 {}
T {EN} -55 54 0 0 0.2 0.2 {}
T {Q} 45 -66 0 0 0.2 0.2 {}
T {VIN} 5 -75 0 0 0.2 0.2 {}
T {VOUT} 25 54 0 0 0.2 0.2 {}
T {VSS} 5 65 0 0 0.2 0.2 {}
