v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=G}
C {iopin.sym} -200 -80 0 1 {name=p2 lab=VIN}
C {iopin.sym} -200 -40 0 1 {name=p3 lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP
L="tcleval($sizes(pass_unit.length_um))"
W="tcleval($sizes(pass_unit.width_um))"
nf="tcleval($sizes(pass_unit.fingers))"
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
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=VOUT}
