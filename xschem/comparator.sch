v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamplifier} -1820 -560 0 0 0.6 0.6 {}
T {StrongARM latch} 160 -620 0 0 0.6 0.6 {}
T {SR latch and DEC buffer} 1100 -520 0 0 0.6 0.6 {}
N -2100 -300 -2000 -300 {lab=VREF}
N -2000 -300 -2000 -270 {lab=VREF}
N -2000 -210 -2000 -180 {lab=VSS}
N -1780 -140 -1760 -140 {lab=VSS}
N -1780 -220 -1780 -170 {lab=pon}
N -1780 -110 -1780 -60 {lab=ptail}
N -1600 -140 -1580 -140 {lab=VSS}
N -1600 -220 -1600 -170 {lab=pon}
N -1600 -110 -1600 -60 {lab=ptail}
N -1420 -140 -1400 -140 {lab=VSS}
N -1420 -220 -1420 -170 {lab=pon}
N -1420 -110 -1420 -60 {lab=ptail}
N -1240 -140 -1220 -140 {lab=VSS}
N -1240 -220 -1240 -170 {lab=pon}
N -1240 -110 -1240 -60 {lab=ptail}
N -1490 -300 -1470 -300 {lab=VSS}
N -1510 -380 -1510 -330 {lab=VIN}
N -1510 -270 -1510 -220 {lab=pon}
N -1780 -220 -1600 -220 {lab=pon}
N -1600 -220 -1510 -220 {lab=pon}
N -1510 -220 -1420 -220 {lab=pon}
N -1420 -220 -1240 -220 {lab=pon}
N -960 -140 -940 -140 {lab=VSS}
N -960 -220 -960 -170 {lab=pop}
N -960 -110 -960 -60 {lab=ptail}
N -780 -140 -760 -140 {lab=VSS}
N -780 -220 -780 -170 {lab=pop}
N -780 -110 -780 -60 {lab=ptail}
N -600 -140 -580 -140 {lab=VSS}
N -600 -220 -600 -170 {lab=pop}
N -600 -110 -600 -60 {lab=ptail}
N -420 -140 -400 -140 {lab=VSS}
N -420 -220 -420 -170 {lab=pop}
N -420 -110 -420 -60 {lab=ptail}
N -670 -300 -650 -300 {lab=VSS}
N -690 -380 -690 -330 {lab=VIN}
N -690 -270 -690 -220 {lab=pop}
N -960 -220 -780 -220 {lab=pop}
N -780 -220 -690 -220 {lab=pop}
N -690 -220 -600 -220 {lab=pop}
N -600 -220 -420 -220 {lab=pop}
N -1820 -380 -1510 -380 {lab=VIN}
N -1510 -380 -690 -380 {lab=VIN}
N -1820 -220 -1780 -220 {lab=pon}
N -420 -220 -380 -220 {lab=pop}
N -1080 0 -1060 0 {lab=VSS}
N -1780 -60 -1600 -60 {lab=ptail}
N -1600 -60 -1420 -60 {lab=ptail}
N -1420 -60 -1240 -60 {lab=ptail}
N -1240 -60 -1100 -60 {lab=ptail}
N -1100 -60 -960 -60 {lab=ptail}
N -960 -60 -780 -60 {lab=ptail}
N -780 -60 -600 -60 {lab=ptail}
N -600 -60 -420 -60 {lab=ptail}
N -1100 -60 -1100 -30 {lab=ptail}
N -1100 30 -1100 60 {lab=VSS}
N 220 -390 220 -370 {lab=outn}
N 220 -370 220 -350 {lab=outn}
N 220 -290 220 -230 {lab=dip}
N 220 -420 240 -420 {lab=VIN}
N 220 -320 240 -320 {lab=VSS}
N 220 -200 240 -200 {lab=VSS}
N 180 -420 180 -370 {lab=outp}
N 180 -370 180 -320 {lab=outp}
N 140 -370 180 -370 {lab=outp}
N 480 -390 480 -370 {lab=outp}
N 480 -370 480 -350 {lab=outp}
N 480 -290 480 -230 {lab=din}
N 460 -420 480 -420 {lab=VIN}
N 460 -320 480 -320 {lab=VSS}
N 460 -200 480 -200 {lab=VSS}
N 520 -420 520 -370 {lab=outn}
N 520 -370 520 -320 {lab=outn}
N 520 -370 560 -370 {lab=outn}
N 220 -170 220 -120 {lab=tail}
N 220 -120 350 -120 {lab=tail}
N 350 -120 480 -120 {lab=tail}
N 480 -170 480 -120 {lab=tail}
N 350 -120 350 -90 {lab=tail}
N 350 -60 370 -60 {lab=VSS}
N 350 -30 350 0 {lab=VSS}
N -20 -420 0 -420 {lab=VIN}
N -20 -390 -20 -360 {lab=outn}
N -200 -420 -180 -420 {lab=VIN}
N -200 -390 -200 -360 {lab=dip}
N 700 -420 720 -420 {lab=VIN}
N 720 -390 720 -360 {lab=outp}
N 880 -420 900 -420 {lab=VIN}
N 900 -390 900 -360 {lab=din}
N -240 -480 -200 -480 {lab=VIN}
N -200 -480 -20 -480 {lab=VIN}
N -20 -480 220 -480 {lab=VIN}
N 220 -480 480 -480 {lab=VIN}
N 480 -480 720 -480 {lab=VIN}
N 720 -480 900 -480 {lab=VIN}
N -200 -480 -200 -450 {lab=VIN}
N -20 -480 -20 -450 {lab=VIN}
N 220 -480 220 -450 {lab=VIN}
N 480 -480 480 -450 {lab=VIN}
N 720 -480 720 -450 {lab=VIN}
N 900 -480 900 -450 {lab=VIN}
N 1200 -380 1250 -380 {lab=sn}
N 1250 -380 1300 -380 {lab=sn}
N 1200 -220 1250 -220 {lab=sp}
N 1250 -220 1300 -220 {lab=sp}
N 1420 -360 1460 -360 {lab=q}
N 1460 -360 1500 -360 {lab=q}
N 1420 -200 1460 -200 {lab=qb}
N 1580 -360 1660 -360 {lab=DEC}
C {iopin.sym} -2100 -680 0 1 {name=p1 lab=VIN}
C {iopin.sym} -2100 -640 0 1 {name=p2 lab=VSS}
C {ipin.sym} -2100 -580 0 0 {name=p3 lab=CLK}
C {ipin.sym} -2100 -540 0 0 {name=p4 lab=VOUT}
C {ipin.sym} -2100 -300 0 0 {name=p5 lab=VREF}
C {opin.sym} 1660 -360 0 0 {name=p6 lab=DEC}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2000 -240 0 0 {name=C1 model=cap_mim_m3_1 W="tcleval($sizes(comparator.cap_side_um))" L="tcleval($sizes(comparator.cap_side_um))" MF=1 spiceprefix=X}
C {lab_pin.sym} -2000 -180 3 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1800 -140 0 0 {name=PA1
L="tcleval($sizes(comparator.pair_length_um))"
W="tcleval($sizes(comparator.vout_finger_width_um))"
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
C {lab_pin.sym} -1820 -140 0 0 {name=l2 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -1760 -140 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1620 -140 0 0 {name=PA2
L="tcleval($sizes(comparator.pair_length_um))"
W="tcleval($sizes(comparator.vout_finger_width_um))"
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
C {lab_pin.sym} -1640 -140 0 0 {name=l4 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -1580 -140 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1440 -140 0 0 {name=PA3
L="tcleval($sizes(comparator.pair_length_um))"
W="tcleval($sizes(comparator.vout_finger_width_um))"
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
C {lab_pin.sym} -1460 -140 0 0 {name=l6 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -1400 -140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1260 -140 0 0 {name=PA4
L="tcleval($sizes(comparator.pair_length_um))"
W="tcleval($sizes(comparator.vout_finger_width_um))"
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
C {lab_pin.sym} -1280 -140 0 0 {name=l8 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -1220 -140 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -1510 -300 2 0 {name=RA
L="tcleval([expr $sizes(comparator.load_segments) * $sizes(comparator.segment_length_um)])"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -1470 -300 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -980 -140 0 0 {name=PB1
L="tcleval($sizes(comparator.pair_length_um))"
W="tcleval($sizes(comparator.vref_finger_width_um))"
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
C {lab_pin.sym} -1000 -140 0 0 {name=l11 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -940 -140 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -800 -140 0 0 {name=PB2
L="tcleval($sizes(comparator.pair_length_um))"
W="tcleval($sizes(comparator.vref_finger_width_um))"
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
C {lab_pin.sym} -820 -140 0 0 {name=l13 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -760 -140 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -620 -140 0 0 {name=PB3
L="tcleval($sizes(comparator.pair_length_um))"
W="tcleval($sizes(comparator.vref_finger_width_um))"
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
C {lab_pin.sym} -640 -140 0 0 {name=l15 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -580 -140 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -440 -140 0 0 {name=PB4
L="tcleval($sizes(comparator.pair_length_um))"
W="tcleval($sizes(comparator.vref_finger_width_um))"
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
C {lab_pin.sym} -460 -140 0 0 {name=l17 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -400 -140 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -690 -300 2 0 {name=RB
L="tcleval([expr $sizes(comparator.load_segments) * $sizes(comparator.segment_length_um)])"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -650 -300 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1820 -380 0 0 {name=l20 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -1820 -220 0 0 {name=l21 sig_type=std_logic lab=pon}
C {lab_pin.sym} -380 -220 0 1 {name=l22 sig_type=std_logic lab=pop}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -1100 0 2 0 {name=RT
L="tcleval([expr $sizes(comparator.tail_segments) * $sizes(comparator.segment_length_um)])"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -1060 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1780 -60 0 0 {name=l24 sig_type=std_logic lab=ptail}
C {lab_pin.sym} -1100 60 3 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=PPA
L="tcleval($sizes(comparator.platch_length_um))"
W="tcleval($sizes(comparator.platch_width_um))"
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -420 0 1 {name=PPB
L="tcleval($sizes(comparator.platch_length_um))"
W="tcleval($sizes(comparator.platch_width_um))"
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -320 0 0 {name=NA
L="tcleval($sizes(comparator.nlatch_length_um))"
W="tcleval($sizes(comparator.nlatch_width_um))"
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -320 0 1 {name=NB
L="tcleval($sizes(comparator.nlatch_length_um))"
W="tcleval($sizes(comparator.nlatch_width_um))"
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MA
L="tcleval($sizes(comparator.input_length_um))"
W="tcleval($sizes(comparator.input_width_um))"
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 1 {name=MB
L="tcleval($sizes(comparator.input_length_um))"
W="tcleval($sizes(comparator.input_width_um))"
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
C {sky130_fd_pr/nfet_01v8.sym} 330 -60 0 0 {name=MT
L="tcleval($sizes(comparator.tail_length_um))"
W="tcleval($sizes(comparator.tail_width_um))"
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
C {lab_pin.sym} 220 -370 0 1 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 -260 0 1 {name=l27 sig_type=std_logic lab=dip}
C {lab_pin.sym} 240 -420 0 1 {name=l28 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 240 -320 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -200 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 -370 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 -370 0 0 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 -260 0 0 {name=l33 sig_type=std_logic lab=din}
C {lab_pin.sym} 460 -420 0 0 {name=l34 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 460 -320 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -200 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -370 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 -200 0 0 {name=l38 sig_type=std_logic lab=pop}
C {lab_pin.sym} 520 -200 0 1 {name=l39 sig_type=std_logic lab=pon}
C {lab_pin.sym} 350 -100 0 1 {name=l40 sig_type=std_logic lab=tail}
C {lab_pin.sym} 310 -60 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 370 -60 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 0 3 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -40 -420 0 0 {name=R1
L="tcleval($sizes(comparator.reset_length_um))"
W="tcleval($sizes(comparator.reset_width_um))"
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
C {lab_pin.sym} 0 -420 0 1 {name=l44 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -60 -420 0 0 {name=l45 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -20 -360 0 1 {name=l46 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} -220 -420 0 0 {name=R3
L="tcleval($sizes(comparator.reset_length_um))"
W="tcleval($sizes(comparator.reset_width_um))"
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
C {lab_pin.sym} -180 -420 0 1 {name=l47 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -240 -420 0 0 {name=l48 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -200 -360 0 1 {name=l49 sig_type=std_logic lab=dip}
C {sky130_fd_pr/pfet_01v8.sym} 740 -420 0 1 {name=R2
L="tcleval($sizes(comparator.reset_length_um))"
W="tcleval($sizes(comparator.reset_width_um))"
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
C {lab_pin.sym} 700 -420 0 0 {name=l50 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 760 -420 0 1 {name=l51 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 -360 0 0 {name=l52 sig_type=std_logic lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 920 -420 0 1 {name=R4
L="tcleval($sizes(comparator.reset_length_um))"
W="tcleval($sizes(comparator.reset_width_um))"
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
C {lab_pin.sym} 880 -420 0 0 {name=l53 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 940 -420 0 1 {name=l54 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 900 -360 0 0 {name=l55 sig_type=std_logic lab=din}
C {lab_pin.sym} -240 -480 0 0 {name=l56 sig_type=std_logic lab=VIN}
C {sky130_stdcells/buf_1.sym} 1160 -380 0 0 {name=XD1 VGND=VSS VNB=VSS VPB=VIN VPWR=VIN prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/buf_1.sym} 1160 -220 0 0 {name=XD2 VGND=VSS VNB=VSS VPB=VIN VPWR=VIN prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 1360 -360 0 0 {name=XS1 VGND=VSS VNB=VSS VPB=VIN VPWR=VIN prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 1360 -200 0 0 {name=XS2 VGND=VSS VNB=VSS VPB=VIN VPWR=VIN prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/buf_4.sym} 1540 -360 0 0 {name=XB1 VGND=VSS VNB=VSS VPB=VIN VPWR=VIN prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1120 -380 0 0 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 -220 0 0 {name=l58 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1250 -380 0 0 {name=l59 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1250 -220 0 0 {name=l60 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1300 -340 0 0 {name=l61 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1300 -180 0 0 {name=l62 sig_type=std_logic lab=q}
C {lab_pin.sym} 1460 -360 0 0 {name=l63 sig_type=std_logic lab=q}
C {lab_pin.sym} 1460 -200 0 1 {name=l64 sig_type=std_logic lab=qb}
