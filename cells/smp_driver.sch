v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {smpb: minimum} -40 -730 0 0 0.2 0.2 {}
T {senses refen at the driver, so tracking waits for refen low as well as refenb high} 360 -730 0 0 0.2 0.2 {}
T {senses tn; the weak pmos puts its threshold near that of the input nmos} 760 -700 0 0 0.2 0.2 {}
T {nand3 track_b = smp & refen_low & refenb; smp at the bottom of the stack, as it comes first} -40 -380 0 0 0.2 0.2 {}
T {nand3 conv_b = smpb & tn_low & tp; tp is taken at this gate's own threshold} -40 -30 0 0 0.2 0.2 {}
T {tn: three stages to 16/12 um for about 0.9 pf of input nmos gates and wire} -40 320 0 0 0.2 0.2 {}
T {tp: two stages to 40/16 um for about 3 pf of input pmos gates and wire; the wide pmos opens the input switches quickly} -40 670 0 0 0.2 0.2 {}
T {refen: three stages to 12/6 um for about 0.35 pf of nand inputs and wire} -40 1020 0 0 0.2 0.2 {}
T {refenb: two stages to 12/6 um for about 0.35 pf of nor inputs and wire} -40 1370 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=smp}
C {devices/opin.sym} -300 -570 0 0 {name=p2 lab=tn}
C {devices/opin.sym} -300 -540 0 0 {name=p3 lab=tp}
C {devices/opin.sym} -300 -510 0 0 {name=p4 lab=refen}
C {devices/opin.sym} -300 -480 0 0 {name=p5 lab=refenb}
C {devices/iopin.sym} -300 -450 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -420 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l5 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l6 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 sig_type=std_logic lab=refen}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l11 sig_type=std_logic lab=refen_low}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l13 sig_type=std_logic lab=refen_low}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l14 sig_type=std_logic lab=refen}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l18 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l19 sig_type=std_logic lab=tn_low}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l21 sig_type=std_logic lab=tn_low}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l22 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l26 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l27 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l30 sig_type=std_logic lab=refen_low}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l31 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l34 sig_type=std_logic lab=refenb}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l35 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l37 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l38 sig_type=std_logic lab=refenb}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l39 sig_type=std_logic lab=track_stack1}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l41 sig_type=std_logic lab=track_stack1}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l42 sig_type=std_logic lab=refen_low}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l43 sig_type=std_logic lab=track_stack2}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=M12 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l45 sig_type=std_logic lab=track_stack2}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l46 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l50 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 20 130 0 1 {name=l51 sig_type=std_logic lab=conv_b}
C {devices/lab_pin.sym} 20 100 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 100 0 0 {name=l54 sig_type=std_logic lab=tn_low}
C {devices/lab_pin.sym} 220 130 0 1 {name=l55 sig_type=std_logic lab=conv_b}
C {devices/lab_pin.sym} 220 100 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 100 0 0 {name=l58 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 420 130 0 1 {name=l59 sig_type=std_logic lab=conv_b}
C {devices/lab_pin.sym} 420 100 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l61 sig_type=std_logic lab=conv_b}
C {devices/lab_pin.sym} 580 100 0 0 {name=l62 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 620 130 0 1 {name=l63 sig_type=std_logic lab=conv_stack1}
C {devices/lab_pin.sym} 620 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l65 sig_type=std_logic lab=conv_stack1}
C {devices/lab_pin.sym} 780 100 0 0 {name=l66 sig_type=std_logic lab=tn_low}
C {devices/lab_pin.sym} 820 130 0 1 {name=l67 sig_type=std_logic lab=conv_stack2}
C {devices/lab_pin.sym} 820 100 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l69 sig_type=std_logic lab=conv_stack2}
C {devices/lab_pin.sym} 980 100 0 0 {name=l70 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 450 0 0 {name=l74 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 20 480 0 1 {name=l75 sig_type=std_logic lab=tn_1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 1 {name=l77 sig_type=std_logic lab=tn_1}
C {devices/lab_pin.sym} 180 450 0 0 {name=l78 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 220 480 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 450 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=M21 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 450 0 0 {name=l82 sig_type=std_logic lab=tn_1}
C {devices/lab_pin.sym} 420 480 0 1 {name=l83 sig_type=std_logic lab=tn_2}
C {devices/lab_pin.sym} 420 450 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l85 sig_type=std_logic lab=tn_2}
C {devices/lab_pin.sym} 580 450 0 0 {name=l86 sig_type=std_logic lab=tn_1}
C {devices/lab_pin.sym} 620 480 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 450 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=M23 L=0.15 W=8 nf=1 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 450 0 0 {name=l90 sig_type=std_logic lab=tn_2}
C {devices/lab_pin.sym} 820 480 0 1 {name=l91 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 820 450 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=M24 L=0.15 W=6 nf=1 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l93 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 980 450 0 0 {name=l94 sig_type=std_logic lab=tn_2}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M25 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 sig_type=std_logic lab=tp_1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l101 sig_type=std_logic lab=tp_1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l102 sig_type=std_logic lab=track_b}
C {devices/lab_pin.sym} 220 830 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M27 L=0.15 W=8 nf=1 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 800 0 0 {name=l106 sig_type=std_logic lab=tp_1}
C {devices/lab_pin.sym} 420 830 0 1 {name=l107 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 420 800 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M28 L=0.15 W=8 nf=1 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l109 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 580 800 0 0 {name=l110 sig_type=std_logic lab=tp_1}
C {devices/lab_pin.sym} 620 830 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l114 sig_type=std_logic lab=conv_b}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l115 sig_type=std_logic lab=refen_1}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1150 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l117 sig_type=std_logic lab=refen_1}
C {devices/lab_pin.sym} 180 1150 0 0 {name=l118 sig_type=std_logic lab=conv_b}
C {devices/lab_pin.sym} 220 1180 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1150 0 0 {name=M31 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l122 sig_type=std_logic lab=refen_1}
C {devices/lab_pin.sym} 420 1180 0 1 {name=l123 sig_type=std_logic lab=refen_2}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=M32 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1120 0 1 {name=l125 sig_type=std_logic lab=refen_2}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l126 sig_type=std_logic lab=refen_1}
C {devices/lab_pin.sym} 620 1180 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1150 0 0 {name=M33 L=0.15 W=6 nf=1 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1120 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l130 sig_type=std_logic lab=refen_2}
C {devices/lab_pin.sym} 820 1180 0 1 {name=l131 sig_type=std_logic lab=refen}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1150 0 0 {name=M34 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l133 sig_type=std_logic lab=refen}
C {devices/lab_pin.sym} 980 1150 0 0 {name=l134 sig_type=std_logic lab=refen_2}
C {devices/lab_pin.sym} 1020 1180 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1150 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M35 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l138 sig_type=std_logic lab=conv_b}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l139 sig_type=std_logic lab=refenb_1}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=M36 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l141 sig_type=std_logic lab=refenb_1}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l142 sig_type=std_logic lab=conv_b}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=M37 L=0.15 W=6 nf=1 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l146 sig_type=std_logic lab=refenb_1}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l147 sig_type=std_logic lab=refenb}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M38 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l149 sig_type=std_logic lab=refenb}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l150 sig_type=std_logic lab=refenb_1}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l152 sig_type=std_logic lab=VSS}
