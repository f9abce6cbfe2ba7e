v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ============================================================} 0 -400 0 0 0.3 0.3 {}
T {# dac_driver.sch    DAC bottom-plate driver from VEXC} 0 -380 0 0 0.3 0.3 {}
T {# ============================================================} 0 -360 0 0 0.3 0.3 {}
C {ipin.sym} 50 -300 0 0 {name=p1 lab=IN}
C {opin.sym} 50 -280 0 0 {name=p2 lab=OUT}
C {iopin.sym} 50 -260 0 0 {name=p3 lab=VEXC}
C {iopin.sym} 50 -240 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l1 lab=VEXC}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 220 -70 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 220 -100 0 0 {name=l4 lab=VEXC}
T {settles 16 units in a few ns,} 250 -120 0 0 0.2 0.2 {}
T {twice M2 for equal edges} 250 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=VSS}
T {minimum size settles} 250 80 0 0 0.2 0.2 {}
T {16 units in a few ns} 250 95 0 0 0.2 0.2 {}
