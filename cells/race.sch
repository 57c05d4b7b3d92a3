v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mutual exclusion: na falls when a is first, nb when b is first} 0 -330 0 0 0.2 0.2 {}
T {pull-downs of 1.68 um for a fast race; the a side 1.74 um, so a tie goes to a by about 2 ps} 0 -305 0 0 0.2 0.2 {}
T {metastability filters: ga rises only once nb is a threshold above na (gb likewise), never to a half level} 0 120 0 0 0.2 0.2 {}
T {nor sr latch on the grants: set by gb, cleared by ga, holds while both are low; na and nb see only gates that keep no state} 0 145 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=done_a}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=done_b}
C {devices/opin.sym} -260 -140 0 0 {name=p3 lab=winb}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=done_a}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=na}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 -200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 130 -200 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 170 -170 0 1 {name=l7 lab=na}
C {devices/lab_pin.sym} 170 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.15 W=1.74 nf=1 mult=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=na}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=done_a}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=ma}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4 L=0.15 W=1.74 nf=1 mult=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=ma}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 -200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 330 -200 0 0 {name=l18 lab=done_b}
C {devices/lab_pin.sym} 370 -170 0 1 {name=l19 lab=nb}
C {devices/lab_pin.sym} 370 -200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l22 lab=na}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l23 lab=nb}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 350 -100 0 0 {name=M7 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -130 0 1 {name=l25 lab=nb}
C {devices/lab_pin.sym} 330 -100 0 0 {name=l26 lab=done_b}
C {devices/lab_pin.sym} 370 -70 0 1 {name=l27 lab=mb}
C {devices/lab_pin.sym} 370 -100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 0 0 0 {name=M8 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -30 0 1 {name=l29 lab=mb}
C {devices/lab_pin.sym} 330 0 0 0 {name=l30 lab=na}
C {devices/lab_pin.sym} 370 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 370 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=nb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=na}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=ga}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l37 lab=ga}
C {devices/lab_pin.sym} -20 300 0 0 {name=l38 lab=na}
C {devices/lab_pin.sym} 20 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 170 0 1 {name=l41 lab=na}
C {devices/lab_pin.sym} 330 200 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 370 230 0 1 {name=l43 lab=gb}
C {devices/lab_pin.sym} 370 200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 350 300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 270 0 1 {name=l45 lab=gb}
C {devices/lab_pin.sym} 330 300 0 0 {name=l46 lab=nb}
C {devices/lab_pin.sym} 370 330 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 370 300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 450 0 0 {name=l50 lab=ga}
C {devices/lab_pin.sym} 20 480 0 1 {name=l51 lab=sq}
C {devices/lab_pin.sym} 20 450 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l53 lab=sq}
C {devices/lab_pin.sym} -20 550 0 0 {name=l54 lab=qb}
C {devices/lab_pin.sym} 20 580 0 1 {name=l55 lab=q}
C {devices/lab_pin.sym} 20 550 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l57 lab=q}
C {devices/lab_pin.sym} -20 650 0 0 {name=l58 lab=ga}
C {devices/lab_pin.sym} 20 680 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 650 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 650 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 620 0 1 {name=l61 lab=q}
C {devices/lab_pin.sym} 130 650 0 0 {name=l62 lab=qb}
C {devices/lab_pin.sym} 170 680 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 170 650 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 450 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 420 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 630 450 0 0 {name=l66 lab=qb}
C {devices/lab_pin.sym} 670 480 0 1 {name=l67 lab=winb}
C {devices/lab_pin.sym} 670 450 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 550 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 520 0 1 {name=l69 lab=winb}
C {devices/lab_pin.sym} 630 550 0 0 {name=l70 lab=qb}
C {devices/lab_pin.sym} 670 580 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 670 550 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 450 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 420 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 330 450 0 0 {name=l74 lab=gb}
C {devices/lab_pin.sym} 370 480 0 1 {name=l75 lab=sqb}
C {devices/lab_pin.sym} 370 450 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 350 550 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 520 0 1 {name=l77 lab=sqb}
C {devices/lab_pin.sym} 330 550 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 370 580 0 1 {name=l79 lab=qb}
C {devices/lab_pin.sym} 370 550 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 350 650 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 620 0 1 {name=l81 lab=qb}
C {devices/lab_pin.sym} 330 650 0 0 {name=l82 lab=gb}
C {devices/lab_pin.sym} 370 680 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 370 650 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 650 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 620 0 1 {name=l85 lab=qb}
C {devices/lab_pin.sym} 480 650 0 0 {name=l86 lab=q}
C {devices/lab_pin.sym} 520 680 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 520 650 0 1 {name=l88 lab=VSS}
