v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sizes follow units, the net's count of unit capacitors: 228 units take the widths given, smaller nets scale them down to 0.42 um, with fingers of at most 5, 15 and 8 um} -40 -820 0 0 0.2 0.2 {}
T {the input switches scale with units + 0.5, for the switch parasitics of a small net} -40 -790 0 0 0.2 0.2 {}
T {input nmos, lvt 70 um at 228 units: carries the 0.6 to 0.9 v dip} -40 -720 0 0 0.2 0.2 {}
T {input pmos, lvt 180 um: takes over above 0.9 v} 260 -690 0 0 0.2 0.2 {}
T {16 um to vref, tau 1.75 ns at ss_cold} 560 -720 0 0 0.2 0.2 {}
T {2 um to vss, full vdd drive} 860 -690 0 0 0.2 0.2 {}
T {nand2 pg, scaled with the vref switch it drives; bit at the bottom of the stack, so pg falls after ng} -40 -380 0 0 0.2 0.2 {}
T {inverter pgb: minimum} 760 -350 0 0 0.2 0.2 {}
T {nor3 ng: the vss switch waits for pgb, so for the vref switch to open} -40 -30 0 0 0.2 0.2 {}
T {1.68 um on bit: the vss switch opens 22 ps or more before the vref switch closes when bit rises} 560 0 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=bot}
C {devices/ipin.sym} -300 -570 0 0 {name=p2 lab=in}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=tn}
C {devices/ipin.sym} -300 -510 0 0 {name=p4 lab=tp}
C {devices/ipin.sym} -300 -480 0 0 {name=p5 lab=refen}
C {devices/ipin.sym} -300 -450 0 0 {name=p6 lab=refenb}
C {devices/ipin.sym} -300 -420 0 0 {name=p7 lab=bit}
C {devices/iopin.sym} -300 -390 0 0 {name=p8 lab=VREF}
C {devices/iopin.sym} -300 -360 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -300 -330 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=M1 L=0.15 W="'max(0.42,(units+0.5)*70/228.5/ceil((units+0.5)*70/228.5/5))'" nf=1 mult="'ceil((units+0.5)*70/228.5/5)'" ad="'0.29*max(0.42,(units+0.5)*70/228.5/ceil((units+0.5)*70/228.5/5))'" as="'0.29*max(0.42,(units+0.5)*70/228.5/ceil((units+0.5)*70/228.5/5))'" pd="'2*(max(0.42,(units+0.5)*70/228.5/ceil((units+0.5)*70/228.5/5))+0.29)'" ps="'2*(max(0.42,(units+0.5)*70/228.5/ceil((units+0.5)*70/228.5/5))+0.29)'" model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=M2 L=0.35 W="'max(0.42,(units+0.5)*180/228.5/ceil((units+0.5)*180/228.5/15))'" nf=1 mult="'ceil((units+0.5)*180/228.5/15)'" ad="'0.29*max(0.42,(units+0.5)*180/228.5/ceil((units+0.5)*180/228.5/15))'" as="'0.29*max(0.42,(units+0.5)*180/228.5/ceil((units+0.5)*180/228.5/15))'" pd="'2*(max(0.42,(units+0.5)*180/228.5/ceil((units+0.5)*180/228.5/15))+0.29)'" ps="'2*(max(0.42,(units+0.5)*180/228.5/ceil((units+0.5)*180/228.5/15))+0.29)'" model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l6 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l7 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M3 L=0.15 W="'max(0.42,units*16/228/ceil(units*16/228/8))'" nf=1 mult="'ceil(units*16/228/8)'" ad="'0.29*max(0.42,units*16/228/ceil(units*16/228/8))'" as="'0.29*max(0.42,units*16/228/ceil(units*16/228/8))'" pd="'2*(max(0.42,units*16/228/ceil(units*16/228/8))+0.29)'" ps="'2*(max(0.42,units*16/228/ceil(units*16/228/8))+0.29)'" model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l11 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M4 L=0.15 W="'max(0.42,units*2/228)'" nf=1 mult=1 ad="'0.29*max(0.42,units*2/228)'" as="'0.29*max(0.42,units*2/228)'" pd="'2*(max(0.42,units*2/228)+0.29)'" ps="'2*(max(0.42,units*2/228)+0.29)'" model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l13 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l14 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M5 L=0.15 W="'max(0.42,units*0.84/228)'" nf=1 mult=1 ad="'0.29*max(0.42,units*0.84/228)'" as="'0.29*max(0.42,units*0.84/228)'" pd="'2*(max(0.42,units*0.84/228)+0.29)'" ps="'2*(max(0.42,units*0.84/228)+0.29)'" model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l18 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l19 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=M6 L=0.15 W="'max(0.42,units*0.84/228)'" nf=1 mult=1 ad="'0.29*max(0.42,units*0.84/228)'" as="'0.29*max(0.42,units*0.84/228)'" pd="'2*(max(0.42,units*0.84/228)+0.29)'" ps="'2*(max(0.42,units*0.84/228)+0.29)'" model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l22 sig_type=std_logic lab=refen}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l23 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=M7 L=0.15 W="'max(0.42,units*1.26/228)'" nf=1 mult=1 ad="'0.29*max(0.42,units*1.26/228)'" as="'0.29*max(0.42,units*1.26/228)'" pd="'2*(max(0.42,units*1.26/228)+0.29)'" ps="'2*(max(0.42,units*1.26/228)+0.29)'" model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l25 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l26 sig_type=std_logic lab=refen}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l27 sig_type=std_logic lab=pg_stack}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M8 L=0.15 W="'max(0.42,units*1.26/228)'" nf=1 mult=1 ad="'0.29*max(0.42,units*1.26/228)'" as="'0.29*max(0.42,units*1.26/228)'" pd="'2*(max(0.42,units*1.26/228)+0.29)'" ps="'2*(max(0.42,units*1.26/228)+0.29)'" model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l29 sig_type=std_logic lab=pg_stack}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l30 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l34 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l35 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l37 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l38 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l42 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 20 130 0 1 {name=l43 sig_type=std_logic lab=ng_stack1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l45 sig_type=std_logic lab=ng_stack1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l46 sig_type=std_logic lab=refenb}
C {devices/lab_pin.sym} 220 130 0 1 {name=l47 sig_type=std_logic lab=ng_stack2}
C {devices/lab_pin.sym} 220 100 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l49 sig_type=std_logic lab=ng_stack2}
C {devices/lab_pin.sym} 380 100 0 0 {name=l50 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 420 130 0 1 {name=l51 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 420 100 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M14 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l53 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 580 100 0 0 {name=l54 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 620 130 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l57 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 780 100 0 0 {name=l58 sig_type=std_logic lab=refenb}
C {devices/lab_pin.sym} 820 130 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l61 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 980 100 0 0 {name=l62 sig_type=std_logic lab=pgb}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
