v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ============================================================} 0 -400 0 0 0.3 0.3 {}
T {# latch.sch         regenerative latch with SR output} 0 -380 0 0 0.3 0.3 {}
T {# ============================================================} 0 -360 0 0 0.3 0.3 {}
C {ipin.sym} 50 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} 50 -280 0 0 {name=p2 lab=INN}
C {ipin.sym} 50 -260 0 0 {name=p3 lab=CLK}
C {opin.sym} 50 -240 0 0 {name=p4 lab=QP}
C {opin.sym} 50 -220 0 0 {name=p5 lab=QN}
C {iopin.sym} 50 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 50 -180 0 0 {name=p7 lab=VSS}
C {opin.sym} 50 -160 0 0 {name=p8 lab=DONEB}
T {Firing clock from a replica reservoir} 0 -100 0 0 0.3 0.3 {}
T {RTR is a small reservoir that droops through a scaled copy of the FIA input NMOS; CLKD rises when it has drooped} 0 -80 0 0 0.2 0.2 {}
T {to the detector threshold, so the window follows the FIA current over corners instead of a fixed gate delay} 0 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l102 lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l103 lab=RTR}
C {lab_pin.sym} 220 0 0 0 {name=l104 lab=VDD}
T {precharges RTR to VDD in reset} 250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MCR L=3 W=4.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l106 lab=RTR}
C {lab_pin.sym} 620 30 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l108 lab=VSS}
T {replica reservoir, gate-oxide capacitor of about 0.12 pF:} 650 -20 0 0 0.2 0.2 {}
T {it follows the transistors, not the MIM corner, so the window} 650 -5 0 0 0.2 0.2 {}
T {does not stretch at the slow corner with MIM high} 650 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MR2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l109 lab=RTR}
C {lab_pin.sym} 980 0 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l111 lab=SR}
C {lab_pin.sym} 1020 0 0 0 {name=l112 lab=VSS}
T {scaled copy of the FIA input NMOS (same L)} 1050 -20 0 0 0.2 0.2 {}
T {at full gate drive} 1050 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l113 lab=SR}
C {lab_pin.sym} 1380 0 0 0 {name=l114 lab=CLK}
C {lab_pin.sym} 1420 30 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l116 lab=VSS}
T {starts the droop with the FIA at the clock edge} 1450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MT1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 180 150 0 0 {name=l118 lab=RTR}
C {lab_pin.sym} 220 180 0 0 {name=l119 lab=D1}
C {lab_pin.sym} 220 150 0 0 {name=l120 lab=VDD}
T {detector: threshold of a 2:1 inverter} 250 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MT1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l121 lab=D1}
C {lab_pin.sym} 180 300 0 0 {name=l122 lab=RTR}
C {lab_pin.sym} 220 330 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l124 lab=VSS}
T {half the PMOS width} 250 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MT2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 580 150 0 0 {name=l126 lab=D1}
C {lab_pin.sym} 620 180 0 0 {name=l127 lab=D2}
C {lab_pin.sym} 620 150 0 0 {name=l128 lab=VDD}
T {same as MT1P} 650 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MT2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l129 lab=D2}
C {lab_pin.sym} 580 300 0 0 {name=l130 lab=D1}
C {lab_pin.sym} 620 330 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l132 lab=VSS}
T {same as MT1N} 650 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MT3P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 980 150 0 0 {name=l134 lab=D2}
C {lab_pin.sym} 1020 180 0 0 {name=l135 lab=CLKD}
C {lab_pin.sym} 1020 150 0 0 {name=l136 lab=VDD}
T {strong last stage: drives the tail M0} 1050 130 0 0 0.2 0.2 {}
T {and four precharge gates in a short edge} 1050 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MT3N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l137 lab=CLKD}
C {lab_pin.sym} 980 300 0 0 {name=l138 lab=D2}
C {lab_pin.sym} 1020 330 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l140 lab=VSS}
T {half the PMOS width} 1050 280 0 0 0.2 0.2 {}
T {Regenerative latch} 0 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M1 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=DI1}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=INP}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=T}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=VSS}
T {low-threshold NMOS, so the latch stays fast} 250 380 0 0 0.2 0.2 {}
T {with its inputs near 0.75 V at ss_cold} 250 395 0 0 0.2 0.2 {}
T {1.2 um2 gives about 5 mV, divided by the FIA gain} 250 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M2 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l53 lab=DI2}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 620 430 0 0 {name=l55 lab=T}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=VSS}
T {same as M1} 650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=M0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 520 0 0 {name=l57 lab=T}
C {lab_pin.sym} 380 550 0 0 {name=l58 lab=CLKD}
C {lab_pin.sym} 420 580 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 550 0 0 {name=l60 lab=VSS}
T {tail, minimum length for speed} 450 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l61 lab=LN}
C {lab_pin.sym} 980 400 0 0 {name=l62 lab=LP}
C {lab_pin.sym} 1020 430 0 0 {name=l63 lab=DI1}
C {lab_pin.sym} 1020 400 0 0 {name=l64 lab=VSS}
T {cross-coupled NMOS, minimum length, W=3:} 1050 380 0 0 0.2 0.2 {}
T {fast regeneration, and it halves the latch noise of W=1} 1050 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l65 lab=LP}
C {lab_pin.sym} 1380 400 0 0 {name=l66 lab=LN}
C {lab_pin.sym} 1420 430 0 0 {name=l67 lab=DI2}
C {lab_pin.sym} 1420 400 0 0 {name=l68 lab=VSS}
T {same as M3} 1450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 650 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 620 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 980 650 0 0 {name=l70 lab=LP}
C {lab_pin.sym} 1020 680 0 0 {name=l71 lab=LN}
C {lab_pin.sym} 1020 650 0 0 {name=l72 lab=VDD}
T {cross-coupled PMOS, minimum length} 1050 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 650 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 620 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1380 650 0 0 {name=l74 lab=LN}
C {lab_pin.sym} 1420 680 0 0 {name=l75 lab=LP}
C {lab_pin.sym} 1420 650 0 0 {name=l76 lab=VDD}
T {same as M5} 1450 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1780 400 0 0 {name=l78 lab=CLKD}
C {lab_pin.sym} 1820 430 0 0 {name=l79 lab=LN}
C {lab_pin.sym} 1820 400 0 0 {name=l80 lab=VDD}
T {precharge, minimum size} 1850 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2180 400 0 0 {name=l82 lab=CLKD}
C {lab_pin.sym} 2220 430 0 0 {name=l83 lab=LP}
C {lab_pin.sym} 2220 400 0 0 {name=l84 lab=VDD}
T {precharge, minimum size} 2250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 650 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 620 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1780 650 0 0 {name=l86 lab=CLKD}
C {lab_pin.sym} 1820 680 0 0 {name=l87 lab=DI1}
C {lab_pin.sym} 1820 650 0 0 {name=l88 lab=VDD}
T {precharge, minimum size} 1850 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 650 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 620 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2180 650 0 0 {name=l90 lab=CLKD}
C {lab_pin.sym} 2220 680 0 0 {name=l91 lab=DI2}
C {lab_pin.sym} 2220 650 0 0 {name=l92 lab=VDD}
T {precharge, minimum size} 2250 630 0 0 0.2 0.2 {}
T {Buffers} 0 770 0 0 0.3 0.3 {}
T {LN and LP each see one inverter whatever the SR state, so the} 0 790 0 0 0.2 0.2 {}
T {state cannot bias the next decision} 0 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MBN1 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 180 900 0 0 {name=l94 lab=LN}
C {lab_pin.sym} 220 930 0 0 {name=l95 lab=BN}
C {lab_pin.sym} 220 900 0 0 {name=l96 lab=VDD}
T {W=2.52, three times MBN2: trips early on a falling LN and drives the SR path sooner} 250 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1050 0 0 {name=MBN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1020 0 0 {name=l97 lab=BN}
C {lab_pin.sym} 180 1050 0 0 {name=l98 lab=LN}
C {lab_pin.sym} 220 1080 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 220 1050 0 0 {name=l100 lab=VSS}
T {a third of the PMOS width} 250 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MBN3 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l102 lab=BN}
C {lab_pin.sym} 620 930 0 0 {name=l103 lab=SN}
C {lab_pin.sym} 620 900 0 0 {name=l104 lab=VDD}
T {as wide as MBN1} 650 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=MBN4 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1020 0 0 {name=l105 lab=SN}
C {lab_pin.sym} 580 1050 0 0 {name=l106 lab=BN}
C {lab_pin.sym} 620 1080 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 620 1050 0 0 {name=l108 lab=VSS}
T {as wide as its PMOS: SN falls fast and opens MS1} 650 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MBP1 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 980 900 0 0 {name=l110 lab=LP}
C {lab_pin.sym} 1020 930 0 0 {name=l111 lab=BP}
C {lab_pin.sym} 1020 900 0 0 {name=l112 lab=VDD}
T {same as MBN1} 1050 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1050 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 0 {name=l113 lab=BP}
C {lab_pin.sym} 980 1050 0 0 {name=l114 lab=LP}
C {lab_pin.sym} 1020 1080 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1020 1050 0 0 {name=l116 lab=VSS}
T {same as MBN2} 1050 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MBP3 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1380 900 0 0 {name=l118 lab=BP}
C {lab_pin.sym} 1420 930 0 0 {name=l119 lab=SP}
C {lab_pin.sym} 1420 900 0 0 {name=l120 lab=VDD}
T {same as MBN3} 1450 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1050 0 0 {name=MBP4 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1020 0 0 {name=l121 lab=SP}
C {lab_pin.sym} 1380 1050 0 0 {name=l122 lab=BP}
C {lab_pin.sym} 1420 1080 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1420 1050 0 0 {name=l124 lab=VSS}
T {same as MBN4} 1450 1030 0 0 0.2 0.2 {}
T {NAND SR latch} 0 1170 0 0 0.3 0.3 {}
T {SN low sets QP high, SP low sets QN high, both high in reset hold the decision} 0 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MS1 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 180 1300 0 0 {name=l126 lab=SN}
C {lab_pin.sym} 220 1330 0 0 {name=l127 lab=QP}
C {lab_pin.sym} 220 1300 0 0 {name=l128 lab=VDD}
T {2.52 um: pulls QP up into the logic's input cell,} 250 1280 0 0 0.2 0.2 {}
T {the wire and the other NAND in about 0.07 ns at ss, 125 C, 1.62 V} 250 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MS2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 580 1300 0 0 {name=l130 lab=QN}
C {lab_pin.sym} 620 1330 0 0 {name=l131 lab=QP}
C {lab_pin.sym} 620 1300 0 0 {name=l132 lab=VDD}
T {1.26 um, holds QP high} 650 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1450 0 0 {name=MS3 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1420 0 0 {name=l133 lab=QP}
C {lab_pin.sym} 180 1450 0 0 {name=l134 lab=SN}
C {lab_pin.sym} 220 1480 0 0 {name=l135 lab=X1}
C {lab_pin.sym} 220 1450 0 0 {name=l136 lab=VSS}
T {1.26 um, pulls QP low after QN has risen} 250 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MS4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l137 lab=X1}
C {lab_pin.sym} 180 1600 0 0 {name=l138 lab=QN}
C {lab_pin.sym} 220 1630 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 220 1600 0 0 {name=l140 lab=VSS}
T {same as MS3} 250 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=MS5 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 980 1300 0 0 {name=l142 lab=SP}
C {lab_pin.sym} 1020 1330 0 0 {name=l143 lab=QN}
C {lab_pin.sym} 1020 1300 0 0 {name=l144 lab=VDD}
T {same as MS1} 1050 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MS6 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1380 1300 0 0 {name=l146 lab=QP}
C {lab_pin.sym} 1420 1330 0 0 {name=l147 lab=QN}
C {lab_pin.sym} 1420 1300 0 0 {name=l148 lab=VDD}
T {same as MS2} 1450 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1450 0 0 {name=MS7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1420 0 0 {name=l149 lab=QN}
C {lab_pin.sym} 980 1450 0 0 {name=l150 lab=SP}
C {lab_pin.sym} 1020 1480 0 0 {name=l151 lab=X2}
C {lab_pin.sym} 1020 1450 0 0 {name=l152 lab=VSS}
T {same as MS3} 1050 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MS8 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l153 lab=X2}
C {lab_pin.sym} 980 1600 0 0 {name=l154 lab=QP}
C {lab_pin.sym} 1020 1630 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1020 1600 0 0 {name=l156 lab=VSS}
T {same as MS3} 1050 1580 0 0 0.2 0.2 {}
T {Decision detector} 0 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1930 0 0 {name=MDN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1900 0 0 {name=lx1 lab=VDD}
C {lab_pin.sym} 180 1930 0 0 {name=lx2 lab=BN}
C {lab_pin.sym} 220 1960 0 0 {name=lx3 lab=DX1}
C {lab_pin.sym} 220 1930 0 0 {name=lx4 lab=VDD}
T {NOR of BN and BP: DONEB falls once either latch node has fallen,} 250 1910 0 0 0.2 0.2 {}
T {which opens the FIA series switches; minimum size, off the SR path} 250 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1930 0 0 {name=MDN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1900 0 0 {name=lx5 lab=DX1}
C {lab_pin.sym} 580 1930 0 0 {name=lx6 lab=BP}
C {lab_pin.sym} 620 1960 0 0 {name=lx7 lab=DONEB}
C {lab_pin.sym} 620 1930 0 0 {name=lx8 lab=VDD}
T {same as MDN1} 650 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2080 0 0 {name=MDN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=lx9 lab=DONEB}
C {lab_pin.sym} 180 2080 0 0 {name=lx10 lab=BN}
C {lab_pin.sym} 220 2110 0 0 {name=lx11 lab=VSS}
C {lab_pin.sym} 220 2080 0 0 {name=lx12 lab=VSS}
T {minimum width} 250 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2080 0 0 {name=MDN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2050 0 0 {name=lx13 lab=DONEB}
C {lab_pin.sym} 580 2080 0 0 {name=lx14 lab=BP}
C {lab_pin.sym} 620 2110 0 0 {name=lx15 lab=VSS}
C {lab_pin.sym} 620 2080 0 0 {name=lx16 lab=VSS}
T {same as MDN3} 650 2060 0 0 0.2 0.2 {}
