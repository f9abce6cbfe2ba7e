v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ============================================================} 0 -400 0 0 0.3 0.3 {}
T {# top_switch.sch    top plate and bridge reset switches} 0 -380 0 0 0.3 0.3 {}
T {# ============================================================} 0 -360 0 0 0.3 0.3 {}
C {ipin.sym} 50 -300 0 0 {name=p1 lab=RST}
C {iopin.sym} 50 -280 0 0 {name=p2 lab=TOP}
C {iopin.sym} 50 -260 0 0 {name=p3 lab=BRIDGE}
C {iopin.sym} 50 -240 0 0 {name=p4 lab=BREF}
C {iopin.sym} 50 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} 50 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 220 -70 0 0 {name=l3 lab=RST_B}
C {lab_pin.sym} 220 -100 0 0 {name=l4 lab=VDD}
T {minimum size} 250 -120 0 0 0.2 0.2 {}
T {loads two gates only} 250 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l5 lab=RST_B}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 220 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=VSS}
T {minimum size} 250 80 0 0 0.2 0.2 {}
T {loads two gates only} 250 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 580 -100 0 0 {name=l10 lab=RST_B}
C {lab_pin.sym} 620 -70 0 0 {name=l11 lab=TOP}
C {lab_pin.sym} 620 -100 0 0 {name=l12 lab=VDD}
T {long channel against leakage,} 650 -120 0 0 0.2 0.2 {}
T {matches M4 so its junction leak} 650 -105 0 0 0.2 0.2 {}
T {half cancels that of M4} 650 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=RST}
C {lab_pin.sym} 620 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l16 lab=VSS}
T {long channel against leakage at ff_hot,} 650 80 0 0 0.2 0.2 {}
T {wide so a falling EXC dips the plates little} 650 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M5 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l17 lab=BREF}
C {lab_pin.sym} 980 -100 0 0 {name=l18 lab=RST_B}
C {lab_pin.sym} 1020 -70 0 0 {name=l19 lab=BRIDGE}
C {lab_pin.sym} 1020 -100 0 0 {name=l20 lab=VDD}
T {passes VEXC on the P side,} 1050 -120 0 0 0.2 0.2 {}
T {long channel against leakage} 1050 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M6 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l21 lab=BRIDGE}
C {lab_pin.sym} 980 100 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 1020 130 0 0 {name=l23 lab=BREF}
C {lab_pin.sym} 1020 100 0 0 {name=l24 lab=VSS}
T {passes VSS on the N side,} 1050 80 0 0 0.2 0.2 {}
T {long channel against leakage} 1050 95 0 0 0.2 0.2 {}
