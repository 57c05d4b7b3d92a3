v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair: lvt in weak inversion, gm/id about 25 at 5 ua, tail node stays near 0.3 v at ss_cold with 0.9 v inputs} -40 -520 0 0 0.2 0.2 {}
T {w = 50 um: half the top-plate load of a 100 um pair, so 8 lsb of the array reach the inputs as 16 mv; about 1.5 mv sigma} -40 -495 0 0 0.2 0.2 {}
T {r1: moderate gain about 4 with the trim divider in parallel} 420 -520 0 0 0.2 0.2 {}
T {r2: switched in for low-noise, gain about 7 at four times the current} 420 -495 0 0 0.2 0.2 {}
T {w = 0.69 um halves the load mismatch against minimum width} 420 -470 0 0 0.2 0.2 {}
T {load switch: 2 um keeps its resistance near 2 % of r2} 420 -445 0 0 0.2 0.2 {}
T {tail units of 2.5 ua, l = 1 um: short enough that the bias line settles in about 10 ns after a mode change} -40 130 0 0 0.2 0.2 {}
T {drain switches, not gate switches, so a mode change kicks the bias line only through the channel charge of the group} -40 155 0 0 0.2 0.2 {}
T {minimum-size logic} 700 130 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -260 -340 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -260 -310 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=mod}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=ln}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 L=0.5 W=50 nf=5 mult=1 ad=7.25 as=8.7 pd=51.45 ps=61.74 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=M2 L=0.5 W=50 nf=5 mult=1 ad=7.25 as=8.7 pd=51.45 ps=61.74 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 -380 0 0 {name=R1 W=0.69 L=87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l10 lab=outp}
C {devices/lab_pin.sym} 400 -380 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 -380 0 0 {name=R2 W=0.69 L=87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -410 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 540 -350 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 -300 0 0 {name=R3 W=0.69 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l15 lab=swp}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l16 lab=outp}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 -300 0 0 {name=R4 W=0.69 L=58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l18 lab=swn}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l19 lab=outn}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -400 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -430 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l22 lab=lnb}
C {devices/lab_pin.sym} 660 -370 0 1 {name=l23 lab=swp}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 -400 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -430 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l26 lab=lnb}
C {devices/lab_pin.sym} 780 -370 0 1 {name=l27 lab=swn}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l29 lab=ibias}
C {devices/lab_pin.sym} -20 50 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 20 80 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M6 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 20 0 1 {name=l33 lab=tm}
C {devices/lab_pin.sym} 180 50 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 220 80 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 50 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=M7 L=1 W=48 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=l37 lab=tl}
C {devices/lab_pin.sym} 380 50 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 420 80 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 50 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l43 lab=tm}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M9 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l46 lab=ln}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l47 lab=tl}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M10 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l50 lab=mod}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l51 lab=nor_m}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l53 lab=nor_m}
C {devices/lab_pin.sym} 680 0 0 0 {name=l54 lab=ln}
C {devices/lab_pin.sym} 720 30 0 1 {name=l55 lab=enb}
C {devices/lab_pin.sym} 720 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l57 lab=enb}
C {devices/lab_pin.sym} 680 100 0 0 {name=l58 lab=mod}
C {devices/lab_pin.sym} 720 130 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 70 0 1 {name=l61 lab=enb}
C {devices/lab_pin.sym} 830 100 0 0 {name=l62 lab=ln}
C {devices/lab_pin.sym} 870 130 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 870 100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l66 lab=enb}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l67 lab=en}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l69 lab=en}
C {devices/lab_pin.sym} 980 0 0 0 {name=l70 lab=enb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -100 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -130 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1130 -100 0 0 {name=l74 lab=ln}
C {devices/lab_pin.sym} 1170 -70 0 1 {name=l75 lab=lnb}
C {devices/lab_pin.sym} 1170 -100 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1150 0 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -30 0 1 {name=l77 lab=lnb}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l78 lab=ln}
C {devices/lab_pin.sym} 1170 30 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1170 0 0 1 {name=l80 lab=VSS}
