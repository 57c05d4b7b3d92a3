v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {units: 0.42/12 um at 300 na, gm/id about 6.5, so one unit has 1 % sigma} 0 -760 0 0 0.2 0.2 {}
T {segments are whole units (mult), so every cell has the same narrow-width error} 0 -735 0 0 0.2 0.2 {}
T {diode of 8 units takes 2.4 ua of iref, one unit is 0.6 mv times the low-noise gm} 0 -710 0 0 0.2 0.2 {}
T {shift cells: 14 units in a short device, so toggling them barely kicks the unit gates} 1300 -760 0 0 0.2 0.2 {}
T {the unit gates are isolated while the dac is off. the units then collapse and come back on the charge} 0 -980 0 0 0.2 0.2 {}
T {they left on the isolated line, which avoids a 70 ns resettling of the mirror when the comparator is enabled} 0 -955 0 0 0.2 0.2 {}
T {lvt switch: it must pass 0.9 v at ss_cold} 0 -930 0 0 0.2 0.2 {}
T {steering switches 1/0.5 um, the on one works as a cascode. its source moves by the vth difference of the pair} 0 -540 0 0 0.2 0.2 {}
T {when a unit changes bus, and the unit current slews it: 10 mv sigma here against 80 mv at minimum size,} 0 -515 0 0 0.2 0.2 {}
T {where a one-unit step settled with a time constant near 10 ns and biased the calibration's trials} 0 -490 0 0 0.2 0.2 {}
T {the buses reach the outputs directly in low-noise mode and through r_a / (r_a + r_b) = 0.27 in moderate,} 0 -260 0 0 0.2 0.2 {}
T {which is the moderate over low-noise gm ratio, so a step is 1.2 mv in both modes from the same units} 0 -235 0 0 0.2 0.2 {}
T {lvt pmos bus switches: the buses sit at 0.9 to 1.7 v, where a standard pmos is weak at ss_cold} 0 -210 0 0 0.2 0.2 {}
T {r_a + r_b = 120 kohm, four times the moderate load} 900 -210 0 0 0.2 0.2 {}
T {code4 and code3 are decoded to three thermometer segments of 8 units} 0 20 0 0 0.2 0.2 {}
T {the half unit goes to outn while half is high, and is dumped to vdd otherwise} 0 45 0 0 0.2 0.2 {}
T {minimum-size logic} 0 70 0 0 0.2 0.2 {}
C {devices/opin.sym} -300 -700 0 0 {name=p1 lab=outp}
C {devices/opin.sym} -300 -670 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -340 -640 0 0 {name=p3 lab=code4}
C {devices/ipin.sym} -340 -610 0 0 {name=p4 lab=code3}
C {devices/ipin.sym} -340 -580 0 0 {name=p5 lab=code2}
C {devices/ipin.sym} -340 -550 0 0 {name=p6 lab=code1}
C {devices/ipin.sym} -340 -520 0 0 {name=p7 lab=code0}
C {devices/ipin.sym} -340 -490 0 0 {name=p8 lab=half}
C {devices/ipin.sym} -340 -460 0 0 {name=p9 lab=shiftp}
C {devices/ipin.sym} -340 -430 0 0 {name=p10 lab=shiftn}
C {devices/ipin.sym} -340 -400 0 0 {name=p11 lab=iref}
C {devices/ipin.sym} -340 -370 0 0 {name=p12 lab=mod}
C {devices/ipin.sym} -340 -340 0 0 {name=p13 lab=ln}
C {devices/iopin.sym} -340 -310 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -340 -280 0 0 {name=p15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -850 0 0 {name=M1 L=12 W=0.42 nf=1 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -880 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 -850 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -820 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -850 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -850 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -880 0 1 {name=l5 lab=iref}
C {devices/lab_pin.sym} 180 -850 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 220 -820 0 1 {name=l7 lab=vu}
C {devices/lab_pin.sym} 220 -850 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -620 0 0 {name=M3 L=12 W=0.42 nf=1 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l9 lab=c1}
C {devices/lab_pin.sym} -20 -620 0 0 {name=l10 lab=vu}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 -620 0 0 {name=M4 L=12 W=0.42 nf=1 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -650 0 1 {name=l13 lab=c2}
C {devices/lab_pin.sym} 130 -620 0 0 {name=l14 lab=vu}
C {devices/lab_pin.sym} 170 -590 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 170 -620 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -620 0 0 {name=M5 L=12 W=0.42 nf=1 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l17 lab=c3}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l18 lab=vu}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -620 0 0 {name=M6 L=12 W=0.42 nf=1 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -650 0 1 {name=l21 lab=c4}
C {devices/lab_pin.sym} 430 -620 0 0 {name=l22 lab=vu}
C {devices/lab_pin.sym} 470 -590 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 470 -620 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -620 0 0 {name=M7 L=12 W=0.42 nf=1 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l25 lab=c5}
C {devices/lab_pin.sym} 580 -620 0 0 {name=l26 lab=vu}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 -620 0 0 {name=M8 L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -650 0 1 {name=l29 lab=c6}
C {devices/lab_pin.sym} 730 -620 0 0 {name=l30 lab=vu}
C {devices/lab_pin.sym} 770 -590 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 770 -620 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -620 0 0 {name=M9 L=12 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -650 0 1 {name=l33 lab=c7}
C {devices/lab_pin.sym} 880 -620 0 0 {name=l34 lab=vu}
C {devices/lab_pin.sym} 920 -590 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 920 -620 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -620 0 0 {name=M10 L=1 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -650 0 1 {name=l37 lab=c8}
C {devices/lab_pin.sym} 1280 -620 0 0 {name=l38 lab=vu}
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1320 -620 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -620 0 0 {name=M11 L=1 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -650 0 1 {name=l41 lab=c9}
C {devices/lab_pin.sym} 1430 -620 0 0 {name=l42 lab=vu}
C {devices/lab_pin.sym} 1470 -590 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1470 -620 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l45 lab=busp}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l46 lab=t1}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l47 lab=c1}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l49 lab=busn}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l50 lab=t1b}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l51 lab=c1}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 -400 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -430 0 1 {name=l53 lab=busp}
C {devices/lab_pin.sym} 130 -400 0 0 {name=l54 lab=code4}
C {devices/lab_pin.sym} 170 -370 0 1 {name=l55 lab=c2}
C {devices/lab_pin.sym} 170 -400 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 -320 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -350 0 1 {name=l57 lab=busn}
C {devices/lab_pin.sym} 130 -320 0 0 {name=l58 lab=t2b}
C {devices/lab_pin.sym} 170 -290 0 1 {name=l59 lab=c2}
C {devices/lab_pin.sym} 170 -320 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l61 lab=busp}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l62 lab=t3}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l63 lab=c3}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l65 lab=busn}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l66 lab=t3b}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l67 lab=c3}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -400 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -430 0 1 {name=l69 lab=busp}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l70 lab=code2}
C {devices/lab_pin.sym} 470 -370 0 1 {name=l71 lab=c4}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -320 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -350 0 1 {name=l73 lab=busn}
C {devices/lab_pin.sym} 430 -320 0 0 {name=l74 lab=b2b}
C {devices/lab_pin.sym} 470 -290 0 1 {name=l75 lab=c4}
C {devices/lab_pin.sym} 470 -320 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l77 lab=busp}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l78 lab=code1}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l79 lab=c5}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -320 0 0 {name=M21 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l81 lab=busn}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l82 lab=b1b}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l83 lab=c5}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 -400 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -430 0 1 {name=l85 lab=busp}
C {devices/lab_pin.sym} 730 -400 0 0 {name=l86 lab=code0}
C {devices/lab_pin.sym} 770 -370 0 1 {name=l87 lab=c6}
C {devices/lab_pin.sym} 770 -400 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 -320 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -350 0 1 {name=l89 lab=busn}
C {devices/lab_pin.sym} 730 -320 0 0 {name=l90 lab=b0b}
C {devices/lab_pin.sym} 770 -290 0 1 {name=l91 lab=c6}
C {devices/lab_pin.sym} 770 -320 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l93 lab=busn}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l94 lab=half}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l95 lab=c7}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l98 lab=dumph}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l99 lab=c7}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l101 lab=busp}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l102 lab=shiftp}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l103 lab=c8}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -400 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -430 0 1 {name=l105 lab=busn}
C {devices/lab_pin.sym} 1430 -400 0 0 {name=l106 lab=shiftn}
C {devices/lab_pin.sym} 1470 -370 0 1 {name=l107 lab=c9}
C {devices/lab_pin.sym} 1470 -400 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -130 0 0 {name=M28 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l109 lab=outp}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l110 lab=lnb}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l111 lab=busp}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -130 0 0 {name=M29 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -160 0 1 {name=l113 lab=outn}
C {devices/lab_pin.sym} 130 -130 0 0 {name=l114 lab=lnb}
C {devices/lab_pin.sym} 170 -100 0 1 {name=l115 lab=busn}
C {devices/lab_pin.sym} 170 -130 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -130 0 0 {name=M30 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l117 lab=mp}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l118 lab=tselb}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l119 lab=busp}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -130 0 0 {name=M31 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -160 0 1 {name=l121 lab=mn}
C {devices/lab_pin.sym} 430 -130 0 0 {name=l122 lab=tselb}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l123 lab=busn}
C {devices/lab_pin.sym} 470 -130 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 700 -130 0 0 {name=R1 W=0.69 L=65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l126 lab=mp}
C {devices/lab_pin.sym} 680 -130 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 820 -130 0 0 {name=R2 W=0.69 L=176 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l128 lab=mp}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l129 lab=outp}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 940 -130 0 0 {name=R3 W=0.69 L=65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -160 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 940 -100 0 1 {name=l132 lab=mn}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1060 -130 0 0 {name=R4 W=0.69 L=176 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -160 0 1 {name=l134 lab=mn}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l135 lab=outn}
C {devices/lab_pin.sym} 1040 -130 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M32 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} -20 150 0 0 {name=l138 lab=code4}
C {devices/lab_pin.sym} 20 180 0 1 {name=l139 lab=nor_t1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M33 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l141 lab=nor_t1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l142 lab=code3}
C {devices/lab_pin.sym} 20 280 0 1 {name=l143 lab=t1b}
C {devices/lab_pin.sym} 20 250 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=l145 lab=t1b}
C {devices/lab_pin.sym} -20 350 0 0 {name=l146 lab=code4}
C {devices/lab_pin.sym} 20 380 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l149 lab=t1b}
C {devices/lab_pin.sym} -20 450 0 0 {name=l150 lab=code3}
C {devices/lab_pin.sym} 20 480 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 150 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 120 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 130 150 0 0 {name=l154 lab=t1b}
C {devices/lab_pin.sym} 170 180 0 1 {name=l155 lab=t1}
C {devices/lab_pin.sym} 170 150 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 250 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 220 0 1 {name=l157 lab=t1}
C {devices/lab_pin.sym} 130 250 0 0 {name=l158 lab=t1b}
C {devices/lab_pin.sym} 170 280 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 170 250 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 280 150 0 0 {name=l162 lab=code4}
C {devices/lab_pin.sym} 320 180 0 1 {name=l163 lab=t3b}
C {devices/lab_pin.sym} 320 150 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 280 250 0 0 {name=l166 lab=code3}
C {devices/lab_pin.sym} 320 280 0 1 {name=l167 lab=t3b}
C {devices/lab_pin.sym} 320 250 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 1 {name=l169 lab=t3b}
C {devices/lab_pin.sym} 280 350 0 0 {name=l170 lab=code4}
C {devices/lab_pin.sym} 320 380 0 1 {name=l171 lab=nand_t3}
C {devices/lab_pin.sym} 320 350 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 1 {name=l173 lab=nand_t3}
C {devices/lab_pin.sym} 280 450 0 0 {name=l174 lab=code3}
C {devices/lab_pin.sym} 320 480 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 320 450 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 150 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 120 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 430 150 0 0 {name=l178 lab=t3b}
C {devices/lab_pin.sym} 470 180 0 1 {name=l179 lab=t3}
C {devices/lab_pin.sym} 470 150 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 250 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 220 0 1 {name=l181 lab=t3}
C {devices/lab_pin.sym} 430 250 0 0 {name=l182 lab=t3b}
C {devices/lab_pin.sym} 470 280 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 470 250 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 580 150 0 0 {name=l186 lab=code4}
C {devices/lab_pin.sym} 620 180 0 1 {name=l187 lab=t2b}
C {devices/lab_pin.sym} 620 150 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l189 lab=t2b}
C {devices/lab_pin.sym} 580 250 0 0 {name=l190 lab=code4}
C {devices/lab_pin.sym} 620 280 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 620 250 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 150 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 120 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 730 150 0 0 {name=l194 lab=code2}
C {devices/lab_pin.sym} 770 180 0 1 {name=l195 lab=b2b}
C {devices/lab_pin.sym} 770 150 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 250 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 220 0 1 {name=l197 lab=b2b}
C {devices/lab_pin.sym} 730 250 0 0 {name=l198 lab=code2}
C {devices/lab_pin.sym} 770 280 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 770 250 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 880 150 0 0 {name=l202 lab=code1}
C {devices/lab_pin.sym} 920 180 0 1 {name=l203 lab=b1b}
C {devices/lab_pin.sym} 920 150 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l205 lab=b1b}
C {devices/lab_pin.sym} 880 250 0 0 {name=l206 lab=code1}
C {devices/lab_pin.sym} 920 280 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 920 250 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 150 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 120 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1030 150 0 0 {name=l210 lab=code0}
C {devices/lab_pin.sym} 1070 180 0 1 {name=l211 lab=b0b}
C {devices/lab_pin.sym} 1070 150 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1050 250 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 220 0 1 {name=l213 lab=b0b}
C {devices/lab_pin.sym} 1030 250 0 0 {name=l214 lab=code0}
C {devices/lab_pin.sym} 1070 280 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1070 250 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=M52 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l218 lab=mod}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l219 lab=nor_en}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M53 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l221 lab=nor_en}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l222 lab=ln}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l223 lab=enb}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l225 lab=enb}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l226 lab=mod}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l229 lab=enb}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l230 lab=ln}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 150 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 120 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 1330 150 0 0 {name=l234 lab=enb}
C {devices/lab_pin.sym} 1370 180 0 1 {name=l235 lab=en}
C {devices/lab_pin.sym} 1370 150 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1350 250 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 220 0 1 {name=l237 lab=en}
C {devices/lab_pin.sym} 1330 250 0 0 {name=l238 lab=enb}
C {devices/lab_pin.sym} 1370 280 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 1370 250 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=M58 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l242 lab=ln}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l243 lab=lnb}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l245 lab=lnb}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l246 lab=ln}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 150 0 0 {name=M60 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 120 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 1630 150 0 0 {name=l250 lab=mod}
C {devices/lab_pin.sym} 1670 180 0 1 {name=l251 lab=tselb}
C {devices/lab_pin.sym} 1670 150 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1650 250 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 220 0 1 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 1630 250 0 0 {name=l254 lab=lnb}
C {devices/lab_pin.sym} 1670 280 0 1 {name=l255 lab=tselb}
C {devices/lab_pin.sym} 1670 250 0 1 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1650 350 0 0 {name=M62 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 320 0 1 {name=l257 lab=tselb}
C {devices/lab_pin.sym} 1630 350 0 0 {name=l258 lab=mod}
C {devices/lab_pin.sym} 1670 380 0 1 {name=l259 lab=nand_ts}
C {devices/lab_pin.sym} 1670 350 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1650 450 0 0 {name=M63 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 420 0 1 {name=l261 lab=nand_ts}
C {devices/lab_pin.sym} 1630 450 0 0 {name=l262 lab=lnb}
C {devices/lab_pin.sym} 1670 480 0 1 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 1670 450 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=M64 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l266 lab=enb}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l267 lab=nor_dh}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=M65 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l269 lab=nor_dh}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l270 lab=half}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l271 lab=dumph}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 350 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l273 lab=dumph}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l274 lab=enb}
C {devices/lab_pin.sym} 1820 380 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l277 lab=dumph}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l278 lab=half}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l280 lab=VSS}
