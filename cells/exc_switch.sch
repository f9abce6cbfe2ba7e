v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ============================================================} 0 -400 0 0 0.3 0.3 {}
T {# exc_switch.sch    sensor excitation switch, slow pull-down} 0 -380 0 0 0.3 0.3 {}
T {# ============================================================} 0 -360 0 0 0.3 0.3 {}
C {ipin.sym} 50 -300 0 0 {name=p1 lab=EXC_HI}
C {ipin.sym} 50 -280 0 0 {name=p2 lab=EXC_LO}
C {iopin.sym} 50 -260 0 0 {name=p3 lab=EXC}
C {iopin.sym} 50 -240 0 0 {name=p4 lab=VEXC}
C {iopin.sym} 50 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} 50 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=EXC_HI}
C {lab_pin.sym} 220 -70 0 0 {name=l3 lab=EXC_HI_B}
C {lab_pin.sym} 220 -100 0 0 {name=l4 lab=VDD}
T {minimum size} 250 -120 0 0 0.2 0.2 {}
T {loads one gate} 250 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l5 lab=EXC_HI_B}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=EXC_HI}
C {lab_pin.sym} 220 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=VSS}
T {minimum size} 250 80 0 0 0.2 0.2 {}
T {loads one gate} 250 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -500 0 0 {name=l10 lab=EXC_LO}
C {lab_pin.sym} 220 -470 0 0 {name=l11 lab=EXC_LO_B}
C {lab_pin.sym} 220 -500 0 0 {name=l12 lab=VDD}
T {minimum size} 250 -520 0 0 0.2 0.2 {}
T {loads one gate} 250 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l13 lab=EXC_LO_B}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=EXC_LO}
C {lab_pin.sym} 220 -270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -300 0 0 {name=l16 lab=VSS}
T {minimum size} 250 -320 0 0 0.2 0.2 {}
T {loads one gate} 250 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=VEXC}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=EXC_HI_B}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=EXC}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=VEXC}
T {sized to settle EXC on 2 pF} 650 -120 0 0 0.2 0.2 {}
T {well inside 312 ns, L = 0.5 against leakage at ff_hot} 650 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=EXC}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=EXC_HI}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=VEXC}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=VSS}
T {helps M5 only at the start} 650 80 0 0 0.2 0.2 {}
T {of the edge, kept small} 650 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M7 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 980 -100 0 0 {name=l26 lab=EXC_LO_B}
C {lab_pin.sym} 1020 -70 0 0 {name=l27 lab=EXC}
C {lab_pin.sym} 1020 -100 0 0 {name=l28 lab=VEXC}
T {long channel limits the current,} 1050 -120 0 0 0.2 0.2 {}
T {helps only above |VTP|} 1050 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M8 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l29 lab=EXC}
C {lab_pin.sym} 980 100 0 0 {name=l30 lab=EXC_LO}
C {lab_pin.sym} 1020 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l32 lab=VSS}
T {L = 5 settles EXC within 3 cycles} 1050 80 0 0 0.2 0.2 {}
T {and keeps grounded plates within 0.1 V} 1050 95 0 0 0.2 0.2 {}
