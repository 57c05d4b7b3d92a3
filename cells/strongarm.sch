v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair 6/0.3 um: 3.5 mv sigma, under 1 mv at the comparator input behind a gain of 4} 0 -560 0 0 0.2 0.2 {}
T {cross-coupled pairs at minimum length: at ss_cold a longer pmos lets x and y dwell near 0.7 v for 2 ns} 0 -535 0 0 0.2 0.2 {}
T {x and y each see one inverter, so the pair is loaded evenly} 0 -280 0 0 0.2 0.2 {}
T {inverters switch low, so the common-mode fall of x and y before regeneration does not raise done} 0 -255 0 0 0.2 0.2 {}
T {done is taken before the hold latches} 0 -230 0 0 0.2 0.2 {}
T {two hold latches, one per output. each nor holding its q-bar has a strong pull-up and a weak pull-down,} 0 90 0 0 0.2 0.2 {}
T {so both outputs come up low with the supply and stay low until the first decision} 0 115 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -500 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -470 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -300 -440 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -260 -410 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -260 -380 0 0 {name=p5 lab=outn}
C {devices/opin.sym} -260 -350 0 0 {name=p6 lab=done}
C {devices/iopin.sym} -300 -320 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 -290 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 -450 0 0 {name=M2 L=0.3 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -480 0 1 {name=l5 lab=p}
C {devices/lab_pin.sym} 130 -450 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 170 -420 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 170 -450 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=M3 L=0.3 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l9 lab=q}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -450 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -480 0 1 {name=l13 lab=x}
C {devices/lab_pin.sym} 430 -450 0 0 {name=l14 lab=y}
C {devices/lab_pin.sym} 470 -420 0 1 {name=l15 lab=p}
C {devices/lab_pin.sym} 470 -450 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l17 lab=y}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l19 lab=q}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -450 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -480 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 730 -450 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 770 -420 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} 770 -450 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -450 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l27 lab=y}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 -350 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -380 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 430 -350 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 470 -320 0 1 {name=l31 lab=x}
C {devices/lab_pin.sym} 470 -350 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l35 lab=y}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 -350 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -380 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 730 -350 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 770 -320 0 1 {name=l39 lab=p}
C {devices/lab_pin.sym} 770 -350 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l43 lab=q}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l46 lab=x}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l47 lab=xb}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l49 lab=xb}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l50 lab=x}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 -150 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -180 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 130 -150 0 0 {name=l54 lab=y}
C {devices/lab_pin.sym} 170 -120 0 1 {name=l55 lab=yb}
C {devices/lab_pin.sym} 170 -150 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 -50 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -80 0 1 {name=l57 lab=yb}
C {devices/lab_pin.sym} 130 -50 0 0 {name=l58 lab=y}
C {devices/lab_pin.sym} 170 -20 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 170 -50 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M16 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l62 lab=xb}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l63 lab=nor_d}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -50 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l65 lab=nor_d}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l66 lab=yb}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l67 lab=doneb}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 -150 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -180 0 1 {name=l69 lab=doneb}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l70 lab=xb}
C {devices/lab_pin.sym} 470 -120 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 470 -150 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -50 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -80 0 1 {name=l73 lab=doneb}
C {devices/lab_pin.sym} 430 -50 0 0 {name=l74 lab=yb}
C {devices/lab_pin.sym} 470 -20 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M20 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l78 lab=doneb}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l79 lab=done}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l81 lab=done}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l82 lab=doneb}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M22 L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l86 lab=yb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l87 lab=nw_p}
C {devices/lab_pin.sym} 20 200 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M23 L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l89 lab=nw_p}
C {devices/lab_pin.sym} -20 300 0 0 {name=l90 lab=qbp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l91 lab=qp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l93 lab=qp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l94 lab=yb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l97 lab=qp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l98 lab=qbp}
C {devices/lab_pin.sym} 20 530 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 200 0 0 {name=M26 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 170 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 130 200 0 0 {name=l102 lab=xb}
C {devices/lab_pin.sym} 170 230 0 1 {name=l103 lab=ns_p}
C {devices/lab_pin.sym} 170 200 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 300 0 0 {name=M27 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 270 0 1 {name=l105 lab=ns_p}
C {devices/lab_pin.sym} 130 300 0 0 {name=l106 lab=qp}
C {devices/lab_pin.sym} 170 330 0 1 {name=l107 lab=qbp}
C {devices/lab_pin.sym} 170 300 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 400 0 0 {name=M28 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 370 0 1 {name=l109 lab=qbp}
C {devices/lab_pin.sym} 130 400 0 0 {name=l110 lab=xb}
C {devices/lab_pin.sym} 170 430 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 170 400 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 500 0 0 {name=M29 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 470 0 1 {name=l113 lab=qbp}
C {devices/lab_pin.sym} 130 500 0 0 {name=l114 lab=qp}
C {devices/lab_pin.sym} 170 530 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 170 500 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l118 lab=qbp}
C {devices/lab_pin.sym} 320 230 0 1 {name=l119 lab=outp}
C {devices/lab_pin.sym} 320 200 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l121 lab=outp}
C {devices/lab_pin.sym} 280 300 0 0 {name=l122 lab=qbp}
C {devices/lab_pin.sym} 320 330 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M32 L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 480 200 0 0 {name=l126 lab=xb}
C {devices/lab_pin.sym} 520 230 0 1 {name=l127 lab=nw_n}
C {devices/lab_pin.sym} 520 200 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M33 L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l129 lab=nw_n}
C {devices/lab_pin.sym} 480 300 0 0 {name=l130 lab=qbn}
C {devices/lab_pin.sym} 520 330 0 1 {name=l131 lab=qn}
C {devices/lab_pin.sym} 520 300 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l133 lab=qn}
C {devices/lab_pin.sym} 480 400 0 0 {name=l134 lab=xb}
C {devices/lab_pin.sym} 520 430 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 520 400 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l137 lab=qn}
C {devices/lab_pin.sym} 480 500 0 0 {name=l138 lab=qbn}
C {devices/lab_pin.sym} 520 530 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 520 500 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 200 0 0 {name=M36 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 170 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 630 200 0 0 {name=l142 lab=yb}
C {devices/lab_pin.sym} 670 230 0 1 {name=l143 lab=ns_n}
C {devices/lab_pin.sym} 670 200 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 650 300 0 0 {name=M37 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 270 0 1 {name=l145 lab=ns_n}
C {devices/lab_pin.sym} 630 300 0 0 {name=l146 lab=qn}
C {devices/lab_pin.sym} 670 330 0 1 {name=l147 lab=qbn}
C {devices/lab_pin.sym} 670 300 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 400 0 0 {name=M38 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 370 0 1 {name=l149 lab=qbn}
C {devices/lab_pin.sym} 630 400 0 0 {name=l150 lab=yb}
C {devices/lab_pin.sym} 670 430 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 670 400 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 500 0 0 {name=M39 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 470 0 1 {name=l153 lab=qbn}
C {devices/lab_pin.sym} 630 500 0 0 {name=l154 lab=qn}
C {devices/lab_pin.sym} 670 530 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 670 500 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l158 lab=qbn}
C {devices/lab_pin.sym} 820 230 0 1 {name=l159 lab=outn}
C {devices/lab_pin.sym} 820 200 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l161 lab=outn}
C {devices/lab_pin.sym} 780 300 0 0 {name=l162 lab=qbn}
C {devices/lab_pin.sym} 820 330 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l164 lab=VSS}
