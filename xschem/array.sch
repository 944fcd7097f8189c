v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -170 0 0 {name=p2 lab=DEC}
C {ipin.sym} -600 -140 0 0 {name=p3 lab=EN}
C {iopin.sym} -500 -200 0 0 {name=p4 lab=VIN}
C {iopin.sym} -500 -170 0 0 {name=p5 lab=VOUT}
C {iopin.sym} -500 -140 0 0 {name=p6 lab=VSS}
C {sky130_stdcells/clkinv_4.sym} -300 0 0 0 {name=XCI VGND=VSS VNB=VSS VPB=VIN VPWR=VIN prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -340 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -260 0 0 1 {name=l2 lab=CLKB}
C {sky130_stdcells/clkbuf_4.sym} -100 0 0 0 {name=XCB[3:0] VGND=VSS VNB=VSS VPB=VIN VPWR=VIN prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 0 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} -60 0 0 1 {name=l4 lab=CK3,CK2,CK1,CK0}
C {ctrl_slice.sym} 200 0 0 0 {name=XS[63:48]}
C {lab_pin.sym} 120 -60 0 0 {name=l5 lab=VIN,Q[63:49]}
C {lab_pin.sym} 120 -30 0 0 {name=l6 lab=Q[62:47]}
C {lab_pin.sym} 120 0 0 0 {name=l7 lab=DEC}
C {lab_pin.sym} 120 30 0 0 {name=l8 lab=CK3}
C {lab_pin.sym} 120 60 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 280 -60 0 1 {name=l10 lab=Q[63:48]}
C {lab_pin.sym} 200 -100 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 280 60 0 1 {name=l12 lab=VOUT}
C {lab_pin.sym} 200 100 0 1 {name=l13 lab=VSS}
C {ctrl_slice.sym} 500 0 0 0 {name=XS[47:32]}
C {lab_pin.sym} 420 -60 0 0 {name=l14 lab=Q[48:33]}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=Q[46:31]}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=DEC}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=CK2}
C {lab_pin.sym} 420 60 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 580 -60 0 1 {name=l19 lab=Q[47:32]}
C {lab_pin.sym} 500 -100 0 1 {name=l20 lab=VIN}
C {lab_pin.sym} 580 60 0 1 {name=l21 lab=VOUT}
C {lab_pin.sym} 500 100 0 1 {name=l22 lab=VSS}
C {ctrl_slice.sym} 800 0 0 0 {name=XS[31:16]}
C {lab_pin.sym} 720 -60 0 0 {name=l23 lab=Q[32:17]}
C {lab_pin.sym} 720 -30 0 0 {name=l24 lab=Q[30:15]}
C {lab_pin.sym} 720 0 0 0 {name=l25 lab=DEC}
C {lab_pin.sym} 720 30 0 0 {name=l26 lab=CK1}
C {lab_pin.sym} 720 60 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 880 -60 0 1 {name=l28 lab=Q[31:16]}
C {lab_pin.sym} 800 -100 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 880 60 0 1 {name=l30 lab=VOUT}
C {lab_pin.sym} 800 100 0 1 {name=l31 lab=VSS}
C {ctrl_slice.sym} 1100 0 0 0 {name=XS[15:0]}
C {lab_pin.sym} 1020 -60 0 0 {name=l32 lab=Q[16:1]}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=Q[14:0],VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l34 lab=DEC}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=CK0}
C {lab_pin.sym} 1020 60 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 1180 -60 0 1 {name=l37 lab=Q[15:0]}
C {lab_pin.sym} 1100 -100 0 1 {name=l38 lab=VIN}
C {lab_pin.sym} 1180 60 0 1 {name=l39 lab=VOUT}
C {lab_pin.sym} 1100 100 0 1 {name=l40 lab=VSS}
