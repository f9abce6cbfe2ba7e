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
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=CLK2}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {drives the two kick capacitors C2 and C3} 650 -20 0 0 0.2 0.2 {}
T {(about 60 fF each) and the gate of M8} 650 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l13 lab=CLK2}
C {lab_pin.sym} 580 150 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 620 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 150 0 0 {name=l16 lab=VSS}
T {W=1: CLK2 falls slowly at reset, so the kick} 650 130 0 0 0.2 0.2 {}
T {capacitors do not pull OUTP and OUTN below VSS through the reset switches.} 200 230 0 0 0.2 0.2 {}
T {CLK2 rises one gate after CLKB falls, so the output resets are open before the outputs are kicked up and integration starts} 200 245 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 980 450 0 0 {name=l28 lab=CLKB}
C {lab_pin.sym} 1020 480 0 0 {name=l29 lab=SP}
C {lab_pin.sym} 1020 450 0 0 {name=l30 lab=RT}
T {series switch on the shared source SP: it carries both PMOS currents,} 1050 430 0 0 0.2 0.2 {}
T {so its drop (about 60 mV at the firing at tt, decision bench m7_drop_mv) lowers only the headroom, not the differential gain} 1050 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l31 lab=SN}
C {lab_pin.sym} 980 600 0 0 {name=l32 lab=CLK2}
C {lab_pin.sym} 1020 630 0 0 {name=l33 lab=RB}
C {lab_pin.sym} 1020 600 0 0 {name=l34 lab=VSS}
T {series switch, starts integration} 1050 580 0 0 0.2 0.2 {}
T {with the output kick; on the shared source SN, drop about 40 mV at the firing at tt (m8_drop_mv)} 1050 595 0 0 0.2 0.2 {}
T {Input inverters} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 850 0 0 {name=M9 L=0.6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 820 0 0 {name=l39 lab=SP}
C {lab_pin.sym} 180 850 0 0 {name=l40 lab=INP}
C {lab_pin.sym} 220 880 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 220 850 0 0 {name=l42 lab=RT}
T {low-threshold PMOS, about 0.64 V at ss_cold,} 250 830 0 0 0.2 0.2 {}
T {because a standard PMOS leaves no headroom there} 250 845 0 0 0.2 0.2 {}
T {W=4, L=0.6: 2.4 um2 buys noise in the pair, not} 250 860 0 0 0.2 0.2 {}
T {in a longer window} 250 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1050 0 0 {name=M10 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1020 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 180 1050 0 0 {name=l44 lab=INP}
C {lab_pin.sym} 220 1080 0 0 {name=l45 lab=SN}
C {lab_pin.sym} 220 1050 0 0 {name=l46 lab=RB}
T {low-threshold NMOS: well on at 0.7 V at ss_cold, which took the} 250 1030 0 0 0.2 0.2 {}
T {worst offset shift there from 3.16 mV to 1.37 mV; body on RB (isolated p-well),} 250 1045 0 0 0.2 0.2 {}
T {so the pair has no body effect and floats with C_RES} 250 1060 0 0 0.2 0.2 {}
T {W=8, L=0.5: 4 um2, the main gm; W=10 took the schematic offset shift at ff_hot from 1.76 to 1.45 mV but put the extracted plate at ss, 125 C, 1.62 V over 2.2 pF} 250 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 850 0 0 {name=M11 L=0.6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 820 0 0 {name=l47 lab=SP}
C {lab_pin.sym} 880 850 0 0 {name=l48 lab=INN}
C {lab_pin.sym} 920 880 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 920 850 0 0 {name=l50 lab=RT}
T {same as M9} 950 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1050 0 0 {name=M12 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1020 0 0 {name=l51 lab=OUTP}
C {lab_pin.sym} 880 1050 0 0 {name=l52 lab=INN}
C {lab_pin.sym} 920 1080 0 0 {name=l53 lab=SN}
C {lab_pin.sym} 920 1050 0 0 {name=l54 lab=RB}
T {same as M10} 950 1030 0 0 0.2 0.2 {}
T {Integration nodes} 0 1170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l55 lab=OUTP}
C {lab_pin.sym} 180 1300 0 0 {name=l56 lab=CLKB}
C {lab_pin.sym} 220 1330 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 220 1300 0 0 {name=l58 lab=VSS}
T {resets OUTP to VSS; W=1 holds it near VSS while CLK2 falls} 250 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 580 1300 0 0 {name=l60 lab=CLKB}
C {lab_pin.sym} 620 1330 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 620 1300 0 0 {name=l62 lab=VSS}
T {same as M13} 650 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1300 0 0 {name=C2 model=cap_mim_m3_1 W=5.2 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 0 {name=l63 lab=OUTP}
C {lab_pin.sym} 1000 1330 0 0 {name=l64 lab=CLK2}
T {MIM kick from CLK2 lifts OUTP towards VDD/2; the firing level is} 1050 1280 0 0 0.2 0.2 {}
T {the ratio C2 to C2 + C4 + the node, capacitors of one kind} 1050 1295 0 0 0.2 0.2 {}
T {5.2 x 7.4: the drawn node carries about 18 fF of wiring, which at 5.2 x 5.2 left the latch inputs} 1050 1310 0 0 0.2 0.2 {}
T {at 0.70 V at ss_cold and 1.1 V, and the extracted decision at 5.5 ns} 1050 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1300 0 0 {name=C3 model=cap_mim_m3_1 W=5.2 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 0 {name=l65 lab=OUTN}
C {lab_pin.sym} 1400 1330 0 0 {name=l66 lab=CLK2}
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
