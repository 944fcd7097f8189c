v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=CLK}
C {opin.sym} -600 -240 0 0 {name=p3 lab=OUT}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=VIN}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN
L="tcleval($sizes(sample_hold.switch_length_um))"
W="tcleval($sizes(sample_hold.switch_n_width_um))"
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
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP
L="tcleval($sizes(sample_hold.switch_length_um))"
W="tcleval($sizes(sample_hold.switch_p_width_um))"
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
C {lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MIP
L="tcleval($sizes(sample_hold.logic_length_um))"
W="tcleval($sizes(sample_hold.logic_p_width_um))"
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
C {lab_pin.sym} 320 -330 0 1 {name=l9 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 -270 0 1 {name=l11 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 320 -300 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MIN
L="tcleval($sizes(sample_hold.logic_length_um))"
W="tcleval($sizes(sample_hold.logic_n_width_um))"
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
C {lab_pin.sym} 320 -130 0 1 {name=l13 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 280 -100 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 -70 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C0 model=cap_mim_m3_1 W="tcleval($sizes(sample_hold.cap_side_um))" L="tcleval($sizes(sample_hold.cap_side_um))" MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 -170 0 1 {name=l18 sig_type=std_logic lab=VSS}
