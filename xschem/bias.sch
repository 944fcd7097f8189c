v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=EN}
C {opin.sym} -600 -270 0 0 {name=p2 lab=IOUT}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=VIN}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1
L="tcleval($sizes(bias.p_length_um))"
W="tcleval($sizes(bias.p_width_um))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP2
L="tcleval($sizes(bias.p_length_um))"
W="tcleval($sizes(bias.p_width_um))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 -270 0 1 {name=l7 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -300 0 1 {name=l8 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP3
L="tcleval($sizes(bias.p_length_um))"
W="tcleval($sizes(bias.p_width_um))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -330 0 1 {name=l9 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 380 -300 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 -270 0 1 {name=l11 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 420 -300 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN2
L="tcleval($sizes(bias.n_length_um))"
W="tcleval([expr $sizes(bias.ratio) * $sizes(bias.n_width_um)])"
nf=tcleval($sizes(bias.ratio))
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 -100 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -70 0 1 {name=l15 sig_type=std_logic lab=RS}
C {lab_pin.sym} 20 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN1
L="tcleval($sizes(bias.n_length_um))"
W="tcleval($sizes(bias.n_width_um))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 -100 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -70 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 50 0 0 {name=R1
L="tcleval($sizes(bias.resistor_um))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 20 0 1 {name=l21 sig_type=std_logic lab=RS}
C {lab_pin.sym} 0 80 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 50 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MSP
L="tcleval($sizes(bias.startup_p_length_um))"
W="tcleval($sizes(bias.startup_p_width_um))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l24 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 580 -300 0 0 {name=l25 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 -270 0 1 {name=l26 sig_type=std_logic lab=SU}
C {lab_pin.sym} 620 -300 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MSS
L="tcleval($sizes(bias.startup_sense_length_um))"
W="tcleval($sizes(bias.startup_sense_width_um))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 1 {name=l28 sig_type=std_logic lab=SU}
C {lab_pin.sym} 580 -100 0 0 {name=l29 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 -70 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MSK
L="tcleval($sizes(bias.startup_kick_length_um))"
W="tcleval($sizes(bias.startup_kick_width_um))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 1 {name=l32 sig_type=std_logic lab=PB}
C {lab_pin.sym} 780 -100 0 0 {name=l33 sig_type=std_logic lab=SU}
C {lab_pin.sym} 820 -70 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MEP
L="tcleval($sizes(bias.logic_length_um))"
W="tcleval($sizes(bias.logic_p_width_um))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -330 0 1 {name=l36 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 980 -300 0 0 {name=l37 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 -270 0 1 {name=l38 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 -300 0 1 {name=l39 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MEN
L="tcleval($sizes(bias.logic_length_um))"
W="tcleval($sizes(bias.logic_n_width_um))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 1 {name=l40 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 980 -100 0 0 {name=l41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 -70 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MDP
L="tcleval($sizes(bias.logic_length_um))"
W="tcleval($sizes(bias.logic_p_width_um))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 1 {name=l44 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1180 -300 0 0 {name=l45 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 -270 0 1 {name=l46 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 -300 0 1 {name=l47 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MDN
L="tcleval($sizes(bias.logic_length_um))"
W="tcleval($sizes(bias.logic_n_width_um))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 0 1 {name=l48 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1180 -100 0 0 {name=l49 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 -70 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MDS
L="tcleval($sizes(bias.logic_length_um))"
W="tcleval($sizes(bias.logic_n_width_um))"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 0 1 {name=l52 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1380 -100 0 0 {name=l53 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1420 -70 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -100 0 1 {name=l55 sig_type=std_logic lab=VSS}
