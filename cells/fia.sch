v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ============================================================} 0 -400 0 0 0.3 0.3 {}
T {# fia.sch           floating inverter amplifier} 0 -380 0 0 0.3 0.3 {}
T {# ============================================================} 0 -360 0 0 0.3 0.3 {}
C {ipin.sym} 50 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} 50 -280 0 0 {name=p2 lab=INN}
C {ipin.sym} 50 -260 0 0 {name=p3 lab=CLK}
C {opin.sym} 50 -240 0 0 {name=p4 lab=OUTP}
C {opin.sym} 50 -220 0 0 {name=p5 lab=OUTN}
C {iopin.sym} 50 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 50 -180 0 0 {name=p7 lab=VSS}
C {iopin.sym} 50 -160 0 0 {name=p8 lab=RT}
C {iopin.sym} 50 -140 0 0 {name=p9 lab=RB}
C {ipin.sym} 50 -120 0 0 {name=p10 lab=DONEB}
T {Clock phases} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {W=3 for a short CLKB edge into the 4 um M7} 250 -20 0 0 0.2 0.2 {}
T {drives M6, M7, M13, M14 and the CLK2 driver;} 250 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} 180 150 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 220 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l8 lab=VSS}
T {half the PMOS width} 250 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=CLK2}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {CLK2 drives only the gate of M8} 650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l13 lab=CLK2}
C {lab_pin.sym} 580 150 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 620 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l16 lab=VSS}
T {CLK2 and G7 fall and rise together, so M7 and M8 start and stop integration at one edge} 200 230 0 0 0.2 0.2 {}
T {Both are opened again once the latch has decided (DONEB low), so the FIA stops there and the reservoir droops no further} 200 245 0 0 0.2 0.2 {}
T {Reservoir} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 450 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 420 0 0 {name=l17 lab=RT}
C {lab_pin.sym} 200 480 0 0 {name=l18 lab=RB}
T {C_RES about 1.2 pF: the plates droop about 0.1 V by the firing} 250 430 0 0 0.2 0.2 {}
T {at tt (decision bench droop_mv), so the pair keeps its current} 250 445 0 0 0.2 0.2 {}
T {and the pair stays in saturation at ss_cold} 250 460 0 0 0.2 0.2 {}
T {metal-3 plate on RB, no FIA signal under it} 250 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 580 450 0 0 {name=l20 lab=CLK}
C {lab_pin.sym} 620 480 0 0 {name=l21 lab=RT}
C {lab_pin.sym} 620 450 0 0 {name=l22 lab=RT}
T {recharges 1.2 pF within the reset half-cycle} 650 430 0 0 0.2 0.2 {}
T {well on RT, because RT floats above VDD} 650 445 0 0 0.2 0.2 {}
T {at high input common mode} 650 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l23 lab=RB}
C {lab_pin.sym} 580 600 0 0 {name=l24 lab=CLKB}
C {lab_pin.sym} 620 630 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l26 lab=VSS}
T {recharges RB within the reset half-cycle} 650 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 450 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l27 lab=RT}
C {lab_pin.sym} 980 450 0 0 {name=l28 lab=G7}
C {lab_pin.sym} 1020 480 0 0 {name=l29 lab=SP}
C {lab_pin.sym} 1020 450 0 0 {name=l30 lab=RT}
T {series switch on the shared source SP, gate G7: it carries both PMOS currents,} 1050 430 0 0 0.2 0.2 {}
T {so its drop (about 40 mV at the firing at tt, decision bench m7_drop_mv) lowers only the headroom, not the differential gain} 1050 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l31 lab=SN}
C {lab_pin.sym} 980 600 0 0 {name=l32 lab=CLK2}
C {lab_pin.sym} 1020 630 0 0 {name=l33 lab=RB}
C {lab_pin.sym} 1020 600 0 0 {name=l34 lab=VSS}
T {series switch, gate CLK2, starts integration with M7;} 1050 580 0 0 0.2 0.2 {}
T {on the shared source SN, drop about 25 mV at the firing at tt (m8_drop_mv)} 1050 595 0 0 0.2 0.2 {}
T {Input inverters} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 850 0 0 {name=M9 L=1.0 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 820 0 0 {name=l39 lab=SP}
C {lab_pin.sym} 180 850 0 0 {name=l40 lab=INP}
C {lab_pin.sym} 220 880 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 220 850 0 0 {name=l42 lab=RT}
T {low-threshold PMOS, about 0.64 V at ss_cold,} 250 830 0 0 0.2 0.2 {}
T {because a standard PMOS leaves no headroom there} 250 845 0 0 0.2 0.2 {}
T {W=2.4, L=1.0: a weak PMOS takes a small share of the offset at 0.7 V,} 250 860 0 0 0.2 0.2 {}
T {so the offset moves less over common mode (2.4 um2 of gate, as before)} 250 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1050 0 0 {name=M10 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1020 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 180 1050 0 0 {name=l44 lab=INP}
C {lab_pin.sym} 220 1080 0 0 {name=l45 lab=SN}
C {lab_pin.sym} 220 1050 0 0 {name=l46 lab=VSS}
T {low-threshold NMOS: well on at 0.7 V at ss_cold, which took the} 250 1030 0 0 0.2 0.2 {}
T {worst offset shift there from 3.16 mV to 1.37 mV; body on VSS in the substrate:} 250 1045 0 0 0.2 0.2 {}
T {no p-well junction loads RB, so the reservoir floats with common mode on less charge} 250 1060 0 0 0.2 0.2 {}
T {W=8, L=0.5: 4 um2, the main gm, and its channel charge at the start of integration balances the PMOS pair's (kickback bench)} 250 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 850 0 0 {name=M11 L=1.0 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 820 0 0 {name=l47 lab=SP}
C {lab_pin.sym} 880 850 0 0 {name=l48 lab=INN}
C {lab_pin.sym} 920 880 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 920 850 0 0 {name=l50 lab=RT}
T {same as M9} 950 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1050 0 0 {name=M12 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1020 0 0 {name=l51 lab=OUTP}
C {lab_pin.sym} 880 1050 0 0 {name=l52 lab=INN}
C {lab_pin.sym} 920 1080 0 0 {name=l53 lab=SN}
C {lab_pin.sym} 920 1050 0 0 {name=l54 lab=VSS}
T {same as M10} 950 1030 0 0 0.2 0.2 {}
T {Integration nodes} 0 1170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l55 lab=OUTP}
C {lab_pin.sym} 180 1300 0 0 {name=l56 lab=R}
C {lab_pin.sym} 220 1330 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 220 1300 0 0 {name=l58 lab=VSS}
T {resets OUTP to VSS during the R pulse; W=1 holds it near VSS while KICK falls} 250 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 580 1300 0 0 {name=l60 lab=R}
C {lab_pin.sym} 620 1330 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 620 1300 0 0 {name=l62 lab=VSS}
T {same as M13} 650 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1300 0 0 {name=C2 model=cap_mim_m3_1 W=5.2 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 0 {name=l63 lab=OUTP}
C {lab_pin.sym} 1000 1330 0 0 {name=l64 lab=KICK}
T {MIM kick from KICK lifts OUTP towards VDD/2 in reset, before integration; the level is} 1050 1280 0 0 0.2 0.2 {}
T {the ratio C2 to C2 + C4 + the node, capacitors of one kind} 1050 1295 0 0 0.2 0.2 {}
T {5.2 x 7.4: the drawn node carries about 18 fF of wiring, which at 5.2 x 5.2 left the latch inputs} 1050 1310 0 0 0.2 0.2 {}
T {at 0.70 V at ss_cold and 1.1 V, and the extracted decision at 5.5 ns} 1050 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1300 0 0 {name=C3 model=cap_mim_m3_1 W=5.2 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 0 {name=l65 lab=OUTN}
C {lab_pin.sym} 1400 1330 0 0 {name=l66 lab=KICK}
T {same as C2} 1450 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1500 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l67 lab=OUTP}
C {lab_pin.sym} 1000 1530 0 0 {name=l68 lab=VSS}
T {8 fF MIM, sets the kick ratio with C2 and} 1050 1480 0 0 0.2 0.2 {}
T {limits the common-mode swing of OUTP} 1050 1495 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1500 0 0 {name=C5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l69 lab=OUTN}
C {lab_pin.sym} 1400 1530 0 0 {name=l70 lab=VSS}
T {same as C4} 1450 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=lq1 lab=OUTP}
C {lab_pin.sym} 180 1500 0 0 {name=lq2 lab=CLK}
C {lab_pin.sym} 220 1530 0 0 {name=lq3 lab=OUTN}
C {lab_pin.sym} 220 1500 0 0 {name=lq4 lab=VDD}
T {equaliser: joins OUTP and OUTN for the whole reset, after the kick,} 250 1480 0 0 0.2 0.2 {}
T {so neither the last decision nor the input of the reset is left on them;} 250 1495 0 0 0.2 0.2 {}
T {PMOS because the nodes sit near 1.2 V in reset; gate on CLK, so it opens} 250 1510 0 0 0.2 0.2 {}
T {before M7 and M8 close; minimum size: 300 ns to settle, and little charge} 250 1525 0 0 0.2 0.2 {}

T {Gates of the series switches} 0 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1830 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1800 0 0 {name=lx1 lab=VDD}
C {lab_pin.sym} 180 1830 0 0 {name=lx2 lab=CLK}
C {lab_pin.sym} 220 1860 0 0 {name=lx3 lab=ENB}
C {lab_pin.sym} 220 1830 0 0 {name=lx4 lab=VDD}
T {NAND of CLK and DONEB: ENB low while} 250 1810 0 0 0.2 0.2 {}
T {the comparator decides; minimum size} 250 1825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1830 0 0 {name=ME2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1800 0 0 {name=lx5 lab=VDD}
C {lab_pin.sym} 580 1830 0 0 {name=lx6 lab=DONEB}
C {lab_pin.sym} 620 1860 0 0 {name=lx7 lab=ENB}
C {lab_pin.sym} 620 1830 0 0 {name=lx8 lab=VDD}
T {same as ME1} 650 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1980 0 0 {name=ME3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1950 0 0 {name=lx9 lab=ENB}
C {lab_pin.sym} 180 1980 0 0 {name=lx10 lab=CLK}
C {lab_pin.sym} 220 2010 0 0 {name=lx11 lab=EX1}
C {lab_pin.sym} 220 1980 0 0 {name=lx12 lab=VSS}
T {stack of the NAND} 250 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1980 0 0 {name=ME4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1950 0 0 {name=lx13 lab=EX1}
C {lab_pin.sym} 580 1980 0 0 {name=lx14 lab=DONEB}
C {lab_pin.sym} 620 2010 0 0 {name=lx15 lab=VSS}
C {lab_pin.sym} 620 1980 0 0 {name=lx16 lab=VSS}
T {same as ME3} 650 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1830 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1800 0 0 {name=lx17 lab=VDD}
C {lab_pin.sym} 980 1830 0 0 {name=lx18 lab=CLK}
C {lab_pin.sym} 1020 1860 0 0 {name=lx19 lab=G7}
C {lab_pin.sym} 1020 1830 0 0 {name=lx20 lab=VDD}
T {second NAND of CLK and DONEB for the gate of M7,} 1050 1810 0 0 0.2 0.2 {}
T {so CLK2 and G7 switch at the same edge} 1050 1825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1830 0 0 {name=MG2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1800 0 0 {name=lx21 lab=VDD}
C {lab_pin.sym} 1380 1830 0 0 {name=lx22 lab=DONEB}
C {lab_pin.sym} 1420 1860 0 0 {name=lx23 lab=G7}
C {lab_pin.sym} 1420 1830 0 0 {name=lx24 lab=VDD}
T {same as MG1} 1450 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1980 0 0 {name=MG3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1950 0 0 {name=lx25 lab=G7}
C {lab_pin.sym} 980 1980 0 0 {name=lx26 lab=CLK}
C {lab_pin.sym} 1020 2010 0 0 {name=lx27 lab=GX1}
C {lab_pin.sym} 1020 1980 0 0 {name=lx28 lab=VSS}
T {same as ME3} 1050 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1980 0 0 {name=MG4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1950 0 0 {name=lx29 lab=GX1}
C {lab_pin.sym} 1380 1980 0 0 {name=lx30 lab=DONEB}
C {lab_pin.sym} 1420 2010 0 0 {name=lx31 lab=VSS}
C {lab_pin.sym} 1420 1980 0 0 {name=lx32 lab=VSS}
T {same as ME3} 1450 1960 0 0 0.2 0.2 {}
T {Output reset pulse and kick} 0 2150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2280 0 0 {name=MD1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2250 0 0 {name=lx33 lab=VDD}
C {lab_pin.sym} 180 2280 0 0 {name=lx34 lab=CLKB}
C {lab_pin.sym} 220 2310 0 0 {name=lx35 lab=DB1}
C {lab_pin.sym} 220 2280 0 0 {name=lx36 lab=VDD}
T {slow inverters, L=1: XB follows CLKB} 250 2260 0 0 0.2 0.2 {}
T {about 1.5 ns late at tt, which sets the width of R} 250 2275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2430 0 0 {name=MD2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2400 0 0 {name=lx37 lab=DB1}
C {lab_pin.sym} 180 2430 0 0 {name=lx38 lab=CLKB}
C {lab_pin.sym} 220 2460 0 0 {name=lx39 lab=VSS}
C {lab_pin.sym} 220 2430 0 0 {name=lx40 lab=VSS}
T {same as MD1} 250 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2280 0 0 {name=MD3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2250 0 0 {name=lx41 lab=VDD}
C {lab_pin.sym} 580 2280 0 0 {name=lx42 lab=DB1}
C {lab_pin.sym} 620 2310 0 0 {name=lx43 lab=XB}
C {lab_pin.sym} 620 2280 0 0 {name=lx44 lab=VDD}
T {same as MD1} 650 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2430 0 0 {name=MD4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2400 0 0 {name=lx45 lab=XB}
C {lab_pin.sym} 580 2430 0 0 {name=lx46 lab=DB1}
C {lab_pin.sym} 620 2460 0 0 {name=lx47 lab=VSS}
C {lab_pin.sym} 620 2430 0 0 {name=lx48 lab=VSS}
T {same as MD1} 650 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2280 0 0 {name=MR1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2250 0 0 {name=lx49 lab=VDD}
C {lab_pin.sym} 980 2280 0 0 {name=lx50 lab=CLK}
C {lab_pin.sym} 1020 2310 0 0 {name=lx51 lab=RN1}
C {lab_pin.sym} 1020 2280 0 0 {name=lx52 lab=VDD}
T {NOR of CLK and XB: R is a short pulse after} 1050 2260 0 0 0.2 0.2 {}
T {CLK falls, which resets OUTP and OUTN to VSS} 1050 2275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2280 0 0 {name=MR2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2250 0 0 {name=lx53 lab=RN1}
C {lab_pin.sym} 1380 2280 0 0 {name=lx54 lab=XB}
C {lab_pin.sym} 1420 2310 0 0 {name=lx55 lab=R}
C {lab_pin.sym} 1420 2280 0 0 {name=lx56 lab=VDD}
T {same as MR1; W=2 for the series pair} 1450 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2430 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2400 0 0 {name=lx57 lab=R}
C {lab_pin.sym} 980 2430 0 0 {name=lx58 lab=CLK}
C {lab_pin.sym} 1020 2460 0 0 {name=lx59 lab=VSS}
C {lab_pin.sym} 1020 2430 0 0 {name=lx60 lab=VSS}
T {pull-down of the NOR} 1050 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2430 0 0 {name=MR4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2400 0 0 {name=lx61 lab=R}
C {lab_pin.sym} 1380 2430 0 0 {name=lx62 lab=XB}
C {lab_pin.sym} 1420 2460 0 0 {name=lx63 lab=VSS}
C {lab_pin.sym} 1420 2430 0 0 {name=lx64 lab=VSS}
T {same as MR3} 1450 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2280 0 0 {name=MK1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2250 0 0 {name=lx65 lab=VDD}
C {lab_pin.sym} 1780 2280 0 0 {name=lx66 lab=R}
C {lab_pin.sym} 1820 2310 0 0 {name=lx67 lab=KICK}
C {lab_pin.sym} 1820 2280 0 0 {name=lx68 lab=VDD}
T {KICK rises as R ends and lifts OUTP and OUTN} 1850 2260 0 0 0.2 0.2 {}
T {to their integration level in reset, so neither steps when the} 1850 2275 0 0 0.2 0.2 {}
T {input pair turns on and the plates see only the pair's channel} 1850 2290 0 0 0.2 0.2 {}
T {charges, which cancel; W=8 for the 100 fF of C2 and C3} 1850 2305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2430 0 0 {name=MK2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2400 0 0 {name=lx69 lab=KICK}
C {lab_pin.sym} 1780 2430 0 0 {name=lx70 lab=R}
C {lab_pin.sym} 1820 2460 0 0 {name=lx71 lab=VSS}
C {lab_pin.sym} 1820 2430 0 0 {name=lx72 lab=VSS}
T {W=1: KICK falls slowly while R holds the outputs,} 1850 2410 0 0 0.2 0.2 {}
T {so C2 and C3 do not pull them below VSS} 1850 2425 0 0 0.2 0.2 {}
