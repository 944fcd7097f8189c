v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down inverter} -1260 -460 0 0 0.4 0.4 {}
T {V-to-I and mirror} -980 -460 0 0 0.4 0.4 {}
T {minimum current} -740 -460 0 0 0.4 0.4 {}
T {nbias} -500 -460 0 0 0.4 0.4 {}
T {current-starved ring} 80 -460 0 0 0.4 0.4 {}
T {hold and output buffer} 1440 -460 0 0 0.4 0.4 {}
N -1140 -300 -1120 -300 {lab=VIN}
N -1140 -210 -1120 -210 {lab=VSS}
N -1140 -330 -1140 -350 {lab=VIN}
N -1140 -180 -1140 -160 {lab=VSS}
N -1140 -270 -1140 -255 {lab=pdb}
N -1140 -255 -1140 -240 {lab=pdb}
N -1140 -255 -1100 -255 {lab=pdb}
N -1180 -300 -1180 -255 {lab=PD}
N -1180 -255 -1180 -210 {lab=PD}
N -1220 -255 -1180 -255 {lab=PD}
N -880 -300 -860 -300 {lab=VIN}
N -880 -180 -860 -180 {lab=VSS}
N -880 -90 -860 -90 {lab=VSS}
N -860 0 -840 0 {lab=VSS}
N -880 -330 -880 -350 {lab=VIN}
N -880 -270 -880 -240 {lab=pbias}
N -880 -240 -880 -210 {lab=pbias}
N -920 -300 -920 -240 {lab=pbias}
N -920 -240 -880 -240 {lab=pbias}
N -960 -240 -920 -240 {lab=pbias}
N -920 -180 -940 -180 {lab=pdb}
N -880 -150 -880 -135 {lab=dvi}
N -880 -135 -880 -120 {lab=dvi}
N -1000 -90 -920 -90 {lab=VCTRL}
N -880 -60 -880 -45 {lab=svi}
N -880 -45 -880 -30 {lab=svi}
N -880 30 -880 50 {lab=VSS}
N -680 -330 -660 -330 {lab=VIN}
N -660 -210 -640 -210 {lab=VSS}
N -680 -120 -660 -120 {lab=VSS}
N -680 -360 -680 -380 {lab=VIN}
N -720 -330 -740 -330 {lab=pdb}
N -680 -300 -680 -270 {lab=pbias}
N -680 -270 -680 -240 {lab=pbias}
N -680 -270 -640 -270 {lab=pbias}
N -680 -180 -680 -165 {lab=rmin}
N -680 -165 -680 -150 {lab=rmin}
N -720 -120 -740 -120 {lab=pdb}
N -680 -90 -680 -70 {lab=VSS}
N -480 -300 -460 -300 {lab=VIN}
N -480 -180 -460 -180 {lab=VSS}
N -280 -180 -260 -180 {lab=VSS}
N -480 -330 -480 -350 {lab=VIN}
N -520 -300 -540 -300 {lab=pbias}
N -480 -270 -480 -240 {lab=nbias}
N -480 -240 -480 -210 {lab=nbias}
N -520 -180 -520 -240 {lab=nbias}
N -520 -240 -480 -240 {lab=nbias}
N -480 -240 -280 -240 {lab=nbias}
N -280 -240 -280 -210 {lab=nbias}
N -280 -240 -240 -240 {lab=nbias}
N -480 -150 -480 -130 {lab=VSS}
N -320 -180 -340 -180 {lab=PD}
N -280 -150 -280 -130 {lab=VSS}
N 120 -300 140 -300 {lab=VIN}
N 120 -210 140 -210 {lab=VIN}
N 120 -120 140 -120 {lab=VSS}
N 120 -30 140 -30 {lab=VSS}
N 120 -330 120 -360 {lab=VIN}
N 120 -270 120 -255 {lab=up0}
N 120 -255 120 -240 {lab=up0}
N 120 -180 120 -165 {lab=r1}
N 120 -165 120 -150 {lab=r1}
N 120 -90 120 -75 {lab=dn0}
N 120 -75 120 -60 {lab=dn0}
N 120 0 120 30 {lab=VSS}
N 80 -300 60 -300 {lab=pbias}
N 80 -30 60 -30 {lab=nbias}
N 80 -210 80 -165 {lab=r0}
N 80 -165 80 -120 {lab=r0}
N 120 -165 250 -165 {lab=r1}
N 250 -105 250 30 {lab=VSS}
N 250 -165 300 -165 {lab=r1}
N 300 -165 360 -165 {lab=r1}
N 400 -300 420 -300 {lab=VIN}
N 400 -210 420 -210 {lab=VIN}
N 400 -120 420 -120 {lab=VSS}
N 400 -30 420 -30 {lab=VSS}
N 400 -330 400 -360 {lab=VIN}
N 400 -270 400 -255 {lab=up1}
N 400 -255 400 -240 {lab=up1}
N 400 -180 400 -165 {lab=r2}
N 400 -165 400 -150 {lab=r2}
N 400 -90 400 -75 {lab=dn1}
N 400 -75 400 -60 {lab=dn1}
N 400 0 400 30 {lab=VSS}
N 360 -300 340 -300 {lab=pbias}
N 360 -30 340 -30 {lab=nbias}
N 360 -210 360 -165 {lab=r1}
N 360 -165 360 -120 {lab=r1}
N 400 -165 530 -165 {lab=r2}
N 530 -105 530 30 {lab=VSS}
N 530 -165 580 -165 {lab=r2}
N 580 -165 640 -165 {lab=r2}
N 680 -300 700 -300 {lab=VIN}
N 680 -210 700 -210 {lab=VIN}
N 680 -120 700 -120 {lab=VSS}
N 680 -30 700 -30 {lab=VSS}
N 680 -330 680 -360 {lab=VIN}
N 680 -270 680 -255 {lab=up2}
N 680 -255 680 -240 {lab=up2}
N 680 -180 680 -165 {lab=r3}
N 680 -165 680 -150 {lab=r3}
N 680 -90 680 -75 {lab=dn2}
N 680 -75 680 -60 {lab=dn2}
N 680 0 680 30 {lab=VSS}
N 640 -300 620 -300 {lab=pbias}
N 640 -30 620 -30 {lab=nbias}
N 640 -210 640 -165 {lab=r2}
N 640 -165 640 -120 {lab=r2}
N 680 -165 810 -165 {lab=r3}
N 810 -105 810 30 {lab=VSS}
N 810 -165 860 -165 {lab=r3}
N 860 -165 920 -165 {lab=r3}
N 960 -300 980 -300 {lab=VIN}
N 960 -210 980 -210 {lab=VIN}
N 960 -120 980 -120 {lab=VSS}
N 960 -30 980 -30 {lab=VSS}
N 960 -330 960 -360 {lab=VIN}
N 960 -270 960 -255 {lab=up3}
N 960 -255 960 -240 {lab=up3}
N 960 -180 960 -165 {lab=r4}
N 960 -165 960 -150 {lab=r4}
N 960 -90 960 -75 {lab=dn3}
N 960 -75 960 -60 {lab=dn3}
N 960 0 960 30 {lab=VSS}
N 920 -300 900 -300 {lab=pbias}
N 920 -30 900 -30 {lab=nbias}
N 920 -210 920 -165 {lab=r3}
N 920 -165 920 -120 {lab=r3}
N 960 -165 1090 -165 {lab=r4}
N 1090 -105 1090 30 {lab=VSS}
N 1090 -165 1140 -165 {lab=r4}
N 1140 -165 1200 -165 {lab=r4}
N 1240 -300 1260 -300 {lab=VIN}
N 1240 -210 1260 -210 {lab=VIN}
N 1240 -120 1260 -120 {lab=VSS}
N 1240 -30 1260 -30 {lab=VSS}
N 1240 -330 1240 -360 {lab=VIN}
N 1240 -270 1240 -255 {lab=up4}
N 1240 -255 1240 -240 {lab=up4}
N 1240 -180 1240 -165 {lab=r0}
N 1240 -165 1240 -150 {lab=r0}
N 1240 -90 1240 -75 {lab=dn4}
N 1240 -75 1240 -60 {lab=dn4}
N 1240 0 1240 30 {lab=VSS}
N 1200 -300 1180 -300 {lab=pbias}
N 1200 -30 1180 -30 {lab=nbias}
N 1200 -210 1200 -165 {lab=r4}
N 1200 -165 1200 -120 {lab=r4}
N 1240 -165 1370 -165 {lab=r0}
N 1370 -105 1370 30 {lab=VSS}
N 40 -165 80 -165 {lab=r0}
N 1480 -270 1500 -270 {lab=VIN}
N 1440 -270 1420 -270 {lab=pdb}
N 1480 -300 1480 -360 {lab=VIN}
N 1370 -165 1480 -165 {lab=r0}
N 1480 -240 1480 -165 {lab=r0}
N 1640 -210 1660 -210 {lab=VIN}
N 1640 -120 1660 -120 {lab=VSS}
N 1640 -240 1640 -360 {lab=VIN}
N 1640 -90 1640 30 {lab=VSS}
N 1600 -210 1600 -165 {lab=r0}
N 1600 -165 1600 -120 {lab=r0}
N 1640 -180 1640 -165 {lab=b1}
N 1640 -165 1640 -150 {lab=b1}
N 1480 -165 1600 -165 {lab=r0}
N 1840 -210 1860 -210 {lab=VIN}
N 1840 -120 1860 -120 {lab=VSS}
N 1840 -240 1840 -360 {lab=VIN}
N 1840 -90 1840 30 {lab=VSS}
N 1800 -210 1800 -165 {lab=b1}
N 1800 -165 1800 -120 {lab=b1}
N 1840 -180 1840 -165 {lab=b2}
N 1840 -165 1840 -150 {lab=b2}
N 1640 -165 1680 -165 {lab=b1}
N 1680 -165 1800 -165 {lab=b1}
N 2040 -210 2060 -210 {lab=VIN}
N 2040 -120 2060 -120 {lab=VSS}
N 2040 -240 2040 -360 {lab=VIN}
N 2040 -90 2040 30 {lab=VSS}
N 2000 -210 2000 -165 {lab=b2}
N 2000 -165 2000 -120 {lab=b2}
N 2040 -180 2040 -165 {lab=CLK}
N 2040 -165 2040 -150 {lab=CLK}
N 1840 -165 1880 -165 {lab=b2}
N 1880 -165 2000 -165 {lab=b2}
N 2040 -165 2120 -165 {lab=CLK}
N 60 -360 120 -360 {lab=VIN}
N 120 -360 400 -360 {lab=VIN}
N 400 -360 680 -360 {lab=VIN}
N 680 -360 960 -360 {lab=VIN}
N 960 -360 1240 -360 {lab=VIN}
N 1240 -360 1480 -360 {lab=VIN}
N 1480 -360 1640 -360 {lab=VIN}
N 1640 -360 1840 -360 {lab=VIN}
N 1840 -360 2040 -360 {lab=VIN}
N 60 30 120 30 {lab=VSS}
N 120 30 250 30 {lab=VSS}
N 250 30 400 30 {lab=VSS}
N 400 30 530 30 {lab=VSS}
N 530 30 680 30 {lab=VSS}
N 680 30 810 30 {lab=VSS}
N 810 30 960 30 {lab=VSS}
N 960 30 1090 30 {lab=VSS}
N 1090 30 1240 30 {lab=VSS}
N 1240 30 1370 30 {lab=VSS}
N 1370 30 1640 30 {lab=VSS}
N 1640 30 1840 30 {lab=VSS}
N 1840 30 2040 30 {lab=VSS}
C {iopin.sym} -1500 -560 0 1 {name=p1 lab=VIN}
C {iopin.sym} -1500 -520 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1500 -460 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -1500 -420 0 0 {name=p4 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} -1160 -300 0 0 {name=MPDP
L="tcleval($sizes(vco.logic_length_um))"
W="tcleval($sizes(vco.logic_p_width_um))"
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
C {lab_pin.sym} -1120 -300 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} -1160 -210 0 0 {name=MPDN
L="tcleval($sizes(vco.logic_length_um))"
W="tcleval($sizes(vco.logic_n_width_um))"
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
C {lab_pin.sym} -1120 -210 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1140 -350 1 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -1140 -160 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1100 -255 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -1220 -255 0 0 {name=l6 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} -900 -300 0 0 {name=MPM
L="tcleval($sizes(vco.mirror_p_length_um))"
W="tcleval([expr $sizes(vco.mirror_units) * $sizes(vco.mirror_p_width_um)])"
nf="tcleval($sizes(vco.mirror_units))"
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
C {lab_pin.sym} -860 -300 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} -900 -180 0 0 {name=MSV
L="tcleval($sizes(vco.logic_length_um))"
W="tcleval($sizes(vco.off_switch_width_um))"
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
C {lab_pin.sym} -860 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -900 -90 0 0 {name=MVI
L="tcleval($sizes(vco.vtoi_length_um))"
W="tcleval($sizes(vco.vtoi_width_um))"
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
C {lab_pin.sym} -860 -90 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -880 0 2 0 {name=RVI
L="tcleval($sizes(vco.vtoi_resistor_um))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -840 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 -350 1 0 {name=l11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -960 -240 0 0 {name=l12 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -940 -180 0 0 {name=l13 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -1000 -90 0 0 {name=l14 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -880 50 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 -135 0 1 {name=l16 sig_type=std_logic lab=dvi}
C {lab_pin.sym} -880 -45 0 1 {name=l17 sig_type=std_logic lab=svi}
C {sky130_fd_pr/pfet_01v8.sym} -700 -330 0 0 {name=MPU
L="tcleval($sizes(vco.logic_length_um))"
W="tcleval($sizes(vco.logic_p_width_um))"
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
C {lab_pin.sym} -660 -330 0 1 {name=l18 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} -680 -210 2 0 {name=RMIN
L="tcleval([expr $sizes(vco.minimum_segments) * $sizes(vco.segment_length_um)])"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -640 -210 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -700 -120 0 0 {name=MSM
L="tcleval($sizes(vco.logic_length_um))"
W="tcleval($sizes(vco.logic_n_width_um))"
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
C {lab_pin.sym} -660 -120 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 -380 1 0 {name=l21 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -740 -330 0 0 {name=l22 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -640 -270 0 1 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -680 -165 0 1 {name=l24 sig_type=std_logic lab=rmin}
C {lab_pin.sym} -740 -120 0 0 {name=l25 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -680 -70 3 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 -300 0 0 {name=MPN
L="tcleval($sizes(vco.mirror_p_length_um))"
W="tcleval($sizes(vco.mirror_p_width_um))"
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
C {lab_pin.sym} -460 -300 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} -500 -180 0 0 {name=MND
L="tcleval($sizes(vco.mirror_n_length_um))"
W="tcleval($sizes(vco.mirror_n_width_um))"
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
C {lab_pin.sym} -460 -180 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -180 0 0 {name=MNU
L="tcleval($sizes(vco.logic_length_um))"
W="tcleval($sizes(vco.logic_n_width_um))"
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
C {lab_pin.sym} -260 -180 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -350 1 0 {name=l30 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -540 -300 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -240 -240 0 1 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -480 -130 3 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 -180 0 0 {name=l34 sig_type=std_logic lab=PD}
C {lab_pin.sym} -280 -130 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MPS0
L="tcleval($sizes(vco.mirror_p_length_um))"
W="tcleval($sizes(vco.mirror_p_width_um))"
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
C {lab_pin.sym} 140 -300 0 1 {name=l36 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 100 -210 0 0 {name=MPW0
L="tcleval($sizes(vco.switch_p_length_um))"
W="tcleval($sizes(vco.switch_p_width_um))"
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
C {lab_pin.sym} 140 -210 0 1 {name=l37 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=MNW0
L="tcleval($sizes(vco.switch_n_length_um))"
W="tcleval($sizes(vco.switch_n_width_um))"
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
C {lab_pin.sym} 140 -120 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -30 0 0 {name=MNS0
L="tcleval($sizes(vco.mirror_n_length_um))"
W="tcleval($sizes(vco.mirror_n_width_um))"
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
C {lab_pin.sym} 140 -30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -135 0 0 {name=C0 model=cap_mim_m3_1 W="tcleval($sizes(vco.load_cap_side_um))" L="tcleval($sizes(vco.load_cap_side_um))" MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -255 0 1 {name=l40 sig_type=std_logic lab=up0}
C {lab_pin.sym} 120 -75 0 1 {name=l41 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 60 -300 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 60 -30 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 300 -165 0 1 {name=l44 sig_type=std_logic lab=r1}
C {sky130_fd_pr/pfet_01v8.sym} 380 -300 0 0 {name=MPS1
L="tcleval($sizes(vco.mirror_p_length_um))"
W="tcleval($sizes(vco.mirror_p_width_um))"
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
C {lab_pin.sym} 420 -300 0 1 {name=l45 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 380 -210 0 0 {name=MPW1
L="tcleval($sizes(vco.switch_p_length_um))"
W="tcleval($sizes(vco.switch_p_width_um))"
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
C {lab_pin.sym} 420 -210 0 1 {name=l46 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 380 -120 0 0 {name=MNW1
L="tcleval($sizes(vco.switch_n_length_um))"
W="tcleval($sizes(vco.switch_n_width_um))"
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
C {lab_pin.sym} 420 -120 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 -30 0 0 {name=MNS1
L="tcleval($sizes(vco.mirror_n_length_um))"
W="tcleval($sizes(vco.mirror_n_width_um))"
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
C {lab_pin.sym} 420 -30 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 530 -135 0 0 {name=C1 model=cap_mim_m3_1 W="tcleval($sizes(vco.load_cap_side_um))" L="tcleval($sizes(vco.load_cap_side_um))" MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -255 0 1 {name=l49 sig_type=std_logic lab=up1}
C {lab_pin.sym} 400 -75 0 1 {name=l50 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 340 -300 0 0 {name=l51 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 340 -30 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 -165 0 1 {name=l53 sig_type=std_logic lab=r2}
C {sky130_fd_pr/pfet_01v8.sym} 660 -300 0 0 {name=MPS2
L="tcleval($sizes(vco.mirror_p_length_um))"
W="tcleval($sizes(vco.mirror_p_width_um))"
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
C {lab_pin.sym} 700 -300 0 1 {name=l54 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 660 -210 0 0 {name=MPW2
L="tcleval($sizes(vco.switch_p_length_um))"
W="tcleval($sizes(vco.switch_p_width_um))"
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
C {lab_pin.sym} 700 -210 0 1 {name=l55 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 660 -120 0 0 {name=MNW2
L="tcleval($sizes(vco.switch_n_length_um))"
W="tcleval($sizes(vco.switch_n_width_um))"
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
C {lab_pin.sym} 700 -120 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 -30 0 0 {name=MNS2
L="tcleval($sizes(vco.mirror_n_length_um))"
W="tcleval($sizes(vco.mirror_n_width_um))"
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
C {lab_pin.sym} 700 -30 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 -135 0 0 {name=C2 model=cap_mim_m3_1 W="tcleval($sizes(vco.load_cap_side_um))" L="tcleval($sizes(vco.load_cap_side_um))" MF=1 spiceprefix=X}
C {lab_pin.sym} 680 -255 0 1 {name=l58 sig_type=std_logic lab=up2}
C {lab_pin.sym} 680 -75 0 1 {name=l59 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 620 -300 0 0 {name=l60 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -30 0 0 {name=l61 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 -165 0 1 {name=l62 sig_type=std_logic lab=r3}
C {sky130_fd_pr/pfet_01v8.sym} 940 -300 0 0 {name=MPS3
L="tcleval($sizes(vco.mirror_p_length_um))"
W="tcleval($sizes(vco.mirror_p_width_um))"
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
C {lab_pin.sym} 980 -300 0 1 {name=l63 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 940 -210 0 0 {name=MPW3
L="tcleval($sizes(vco.switch_p_length_um))"
W="tcleval($sizes(vco.switch_p_width_um))"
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
C {lab_pin.sym} 980 -210 0 1 {name=l64 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 940 -120 0 0 {name=MNW3
L="tcleval($sizes(vco.switch_n_length_um))"
W="tcleval($sizes(vco.switch_n_width_um))"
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
C {lab_pin.sym} 980 -120 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 -30 0 0 {name=MNS3
L="tcleval($sizes(vco.mirror_n_length_um))"
W="tcleval($sizes(vco.mirror_n_width_um))"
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
C {lab_pin.sym} 980 -30 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1090 -135 0 0 {name=C3 model=cap_mim_m3_1 W="tcleval($sizes(vco.load_cap_side_um))" L="tcleval($sizes(vco.load_cap_side_um))" MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -255 0 1 {name=l67 sig_type=std_logic lab=up3}
C {lab_pin.sym} 960 -75 0 1 {name=l68 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 900 -300 0 0 {name=l69 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 900 -30 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1140 -165 0 1 {name=l71 sig_type=std_logic lab=r4}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -300 0 0 {name=MPS4
L="tcleval($sizes(vco.mirror_p_length_um))"
W="tcleval($sizes(vco.mirror_p_width_um))"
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
C {lab_pin.sym} 1260 -300 0 1 {name=l72 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -210 0 0 {name=MPW4
L="tcleval($sizes(vco.switch_p_length_um))"
W="tcleval($sizes(vco.switch_p_width_um))"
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
C {lab_pin.sym} 1260 -210 0 1 {name=l73 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -120 0 0 {name=MNW4
L="tcleval($sizes(vco.switch_n_length_um))"
W="tcleval($sizes(vco.switch_n_width_um))"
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
C {lab_pin.sym} 1260 -120 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -30 0 0 {name=MNS4
L="tcleval($sizes(vco.mirror_n_length_um))"
W="tcleval($sizes(vco.mirror_n_width_um))"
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
C {lab_pin.sym} 1260 -30 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1370 -135 0 0 {name=C4 model=cap_mim_m3_1 W="tcleval($sizes(vco.load_cap_side_um))" L="tcleval($sizes(vco.load_cap_side_um))" MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -255 0 1 {name=l76 sig_type=std_logic lab=up4}
C {lab_pin.sym} 1240 -75 0 1 {name=l77 sig_type=std_logic lab=dn4}
C {lab_pin.sym} 1180 -300 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 -30 0 0 {name=l79 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 40 -165 0 0 {name=l80 sig_type=std_logic lab=r0}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -270 0 0 {name=MHD
L="tcleval($sizes(vco.logic_length_um))"
W="tcleval($sizes(vco.logic_p_width_um))"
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
C {lab_pin.sym} 1500 -270 0 1 {name=l81 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1420 -270 0 0 {name=l82 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1480 -165 0 1 {name=l83 sig_type=std_logic lab=r0}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -210 0 0 {name=MB1P
L="tcleval($sizes(vco.buffer_length_um))"
W="tcleval($sizes(vco.buffer_p_width_um))"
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
C {lab_pin.sym} 1660 -210 0 1 {name=l84 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -120 0 0 {name=MB1N
L="tcleval($sizes(vco.buffer_length_um))"
W="tcleval($sizes(vco.buffer_n_width_um))"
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
C {lab_pin.sym} 1660 -120 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -165 0 1 {name=l86 sig_type=std_logic lab=b1}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -210 0 0 {name=MB2P
L="tcleval($sizes(vco.logic_length_um))"
W="tcleval($sizes(vco.logic_p_width_um))"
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
C {lab_pin.sym} 1860 -210 0 1 {name=l87 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -120 0 0 {name=MB2N
L="tcleval($sizes(vco.logic_length_um))"
W="tcleval($sizes(vco.logic_n_width_um))"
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
C {lab_pin.sym} 1860 -120 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -165 0 1 {name=l89 sig_type=std_logic lab=b2}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -210 0 0 {name=MB3P
L="tcleval($sizes(vco.logic_length_um))"
W="tcleval([expr 2 * $sizes(vco.logic_p_width_um)])"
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
C {lab_pin.sym} 2060 -210 0 1 {name=l90 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -120 0 0 {name=MB3N
L="tcleval($sizes(vco.logic_length_um))"
W="tcleval([expr 2 * $sizes(vco.logic_n_width_um)])"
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
C {lab_pin.sym} 2060 -120 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {opin.sym} 2120 -165 0 0 {name=p5 lab=CLK}
C {lab_pin.sym} 60 -360 0 0 {name=l92 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 60 30 0 0 {name=l93 sig_type=std_logic lab=VSS}
