v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=NEXT}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=PREV}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=DEC}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=CLKB}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=EN}
C {opin.sym} -300 -200 0 0 {name=p6 lab=Q}
C {iopin.sym} -300 -170 0 0 {name=p7 lab=VIN}
C {iopin.sym} -300 -140 0 0 {name=p8 lab=VOUT}
C {iopin.sym} -300 -110 0 0 {name=p9 lab=VSS}
C {sky130_stdcells/mux2_1.sym} 0 0 0 0 {name=XM VGND=VSS VNB=VSS VPB=VIN VPWR=VIN prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -20 0 0 {name=l1 lab=PREV}
C {lab_pin.sym} -40 20 0 0 {name=l2 lab=NEXT}
C {lab_pin.sym} -40 60 0 0 {name=l3 lab=DEC}
C {lab_pin.sym} 40 0 0 1 {name=l4 lab=D}
C {sky130_stdcells/dfstp_1.sym} 250 0 0 0 {name=XF VGND=VSS VNB=VSS VPB=VIN VPWR=VIN prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -20 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} 160 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 160 20 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 340 -20 0 1 {name=l8 lab=Q}
C {pass_unit.sym} 550 0 0 0 {name=XU}
C {lab_pin.sym} 470 0 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 550 -60 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 550 60 0 1 {name=l11 lab=VOUT}
C {sky130_stdcells/tapvpwrvgnd_1.sym} 250 200 0 0 {name=XT VGND=VSS VPWR=VIN prefix=sky130_fd_sc_hd__ }
