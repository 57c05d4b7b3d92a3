v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier: pmos mirror l=2 to hold the ratio over supply} -40 -720 0 0 0.2 0.2 {}
T {w/l 20 keeps 2.5 ua in weak inversion} 360 -690 0 0 0.2 0.2 {}
T {8x of m3, so r1 sees n*ut*ln(8)} 560 -720 0 0 0.2 0.2 {}
T {28 kohm sets 2.5 ua at tt} 760 -690 0 0 0.2 0.2 {}
T {start-up: two long pmos in series pull su up with about 0.2 ua} -40 -370 0 0 0.2 0.2 {}
T {half of m3, pulls su low once the core runs} 360 -340 0 0 0.2 0.2 {}
T {small kick device on the pmos gate} 560 -370 0 0 0.2 0.2 {}
T {50 ff lifts su during a fast supply ramp} 760 -340 0 0 0.2 0.2 {}
T {outputs: copies of m1} -40 -20 0 0 0.2 0.2 {}
T {amplifier tail, 0.4x of m3} 360 -20 0 0 0.2 0.2 {}
T {lvt pair for headroom at 0.6 v common mode} 560 10 0 0 0.2 0.2 {}
T {lvt mirror load, l=2 for gain} 960 -20 0 0 0.2 0.2 {}
T {split compensation, 0.25 pf, starts the output near its level on a fast ramp} -40 330 0 0 0.2 0.2 {}
T {lvt follower drives vref/2 across r2} 360 360 0 0 0.2 0.2 {}
T {253 um at w=0.35 sets 2.4 ua at tt, width as r1} 560 330 0 0 0.2 0.2 {}
T {lvt mirror for headroom at 1.62 v, 8/4 for about 3 % matching} 760 360 0 0 0.2 0.2 {}
T {vcm divider: four 40 kohm segments, 7.5 ua at tt, so with the loop divider vref gives at most 10 ua; 2 um wide for 0.1 % matching} -40 680 0 0 0.2 0.2 {}
T {38 pf from vref, three times the two top plates, so vcm follows vref at 0.75 and the plates' kicks are divided down} 760 710 0 0 0.2 0.2 {}
T {loop divider: four 300 kohm segments, 1 ua, with nothing else on loop_ref} -40 1030 0 0 0.2 0.2 {}
T {1 pf pair so loop_ref follows vref, the upper one 0.6 um longer for the gate of m12 and the resistor parasitics} 760 1060 0 0 0.2 0.2 {}
T {assist string: 1.2 kohm units, one above vcm and three below, so the ratio is the divider's; 12 um wide so it matches the divider within 0.3 mv} -40 1380 0 0 0.2 0.2 {}
T {lvt switches all at vcm, three units above and one below, so their resistances keep the 1:3 ratio} 760 1380 0 0 0.2 0.2 {}
T {88 um holds the assist within 0.9 mv of 0.75 vref at every corner, the lower one 92 um for its larger drop} 760 1410 0 0 0.2 0.2 {}
T {wells on vref, so a reference that comes before vdd does not forward-bias them} 760 1440 0 0 0.2 0.2 {}
T {dummy of about the switches' gate area on assist, cancels their channel charge at release} 1560 1410 0 0 0.2 0.2 {}
T {loop check: a quarter of iref against 0.12 of the core current, high once the loop regulates} -40 1730 0 0 0.2 0.2 {}
T {delay: 0.42/8 pmos into 0.35 pf gives vcm time to settle, slower at low vdd} 760 1730 0 0 0.2 0.2 {}
T {drivers: assist falls before assist_n rises, so the dummy acts first} -40 2080 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=VREF}
C {devices/opin.sym} -300 -570 0 0 {name=p2 lab=vcm}
C {devices/opin.sym} -300 -540 0 0 {name=p3 lab=ibias_a}
C {devices/opin.sym} -300 -510 0 0 {name=p4 lab=ibias_b}
C {devices/opin.sym} -300 -480 0 0 {name=p5 lab=iref_a}
C {devices/opin.sym} -300 -450 0 0 {name=p6 lab=iref_b}
C {devices/iopin.sym} -300 -420 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 -390 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l6 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l7 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=M3 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l9 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=M4 L=0.5 W=10 nf=1 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l13 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l14 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l15 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -600 0 0 {name=R1 W=0.35 L=28.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l17 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M5 L=19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l22 sig_type=std_logic lab=su_stack}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=M6 L=19 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l24 sig_type=std_logic lab=su_stack}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l26 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=M7 L=0.5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l28 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l29 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l32 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l33 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -250 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -280 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -220 0 1 {name=l37 sig_type=std_logic lab=su}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M9 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l39 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 130 0 1 {name=l40 sig_type=std_logic lab=ibias_a}
C {devices/lab_pin.sym} 20 100 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M10 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 100 0 0 {name=l43 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l44 sig_type=std_logic lab=ibias_b}
C {devices/lab_pin.sym} 220 100 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l46 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 100 0 0 {name=l47 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 420 130 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M12 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l50 sig_type=std_logic lab=amp_diode}
C {devices/lab_pin.sym} 580 100 0 0 {name=l51 sig_type=std_logic lab=loop_ref}
C {devices/lab_pin.sym} 620 130 0 1 {name=l52 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 100 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=M13 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l54 sig_type=std_logic lab=amp_out}
C {devices/lab_pin.sym} 780 100 0 0 {name=l55 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 820 130 0 1 {name=l56 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 100 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=M14 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 100 0 0 {name=l59 sig_type=std_logic lab=amp_diode}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l60 sig_type=std_logic lab=amp_diode}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=M15 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l63 sig_type=std_logic lab=amp_diode}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l64 sig_type=std_logic lab=amp_out}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 1 {name=l66 sig_type=std_logic lab=amp_out}
C {devices/lab_pin.sym} 0 480 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 450 0 0 {name=C3 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 420 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 480 0 1 {name=l69 sig_type=std_logic lab=amp_out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 450 0 0 {name=M16 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l70 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 380 450 0 0 {name=l71 sig_type=std_logic lab=amp_out}
C {devices/lab_pin.sym} 420 480 0 1 {name=l72 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 420 450 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=R2 W=0.35 L=253 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 420 0 1 {name=l74 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 600 480 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 450 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 450 0 0 {name=M17 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 450 0 0 {name=l78 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 820 480 0 1 {name=l79 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 820 450 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 450 0 0 {name=M18 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 450 0 0 {name=l82 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l83 sig_type=std_logic lab=iref_a}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 450 0 0 {name=M19 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l86 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l87 sig_type=std_logic lab=iref_b}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R3 W=2 L=244.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l89 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 830 0 1 {name=l90 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 800 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R4 W=2 L=244.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 770 0 1 {name=l92 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 200 830 0 1 {name=l93 sig_type=std_logic lab=div_2}
C {devices/lab_pin.sym} 180 800 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=R5 W=2 L=244.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 770 0 1 {name=l95 sig_type=std_logic lab=div_2}
C {devices/lab_pin.sym} 400 830 0 1 {name=l96 sig_type=std_logic lab=div_1}
C {devices/lab_pin.sym} 380 800 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R6 W=2 L=244.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 770 0 1 {name=l98 sig_type=std_logic lab=div_1}
C {devices/lab_pin.sym} 600 830 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 800 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=21 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l101 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 800 830 0 1 {name=l102 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/res_high_po.sym} 0 1150 0 0 {name=R7 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1120 0 1 {name=l103 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 1180 0 1 {name=l104 sig_type=std_logic lab=loop_3}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1150 0 0 {name=R8 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1120 0 1 {name=l106 sig_type=std_logic lab=loop_3}
C {devices/lab_pin.sym} 200 1180 0 1 {name=l107 sig_type=std_logic lab=loop_ref}
C {devices/lab_pin.sym} 180 1150 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1150 0 0 {name=R9 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1120 0 1 {name=l109 sig_type=std_logic lab=loop_ref}
C {devices/lab_pin.sym} 400 1180 0 1 {name=l110 sig_type=std_logic lab=loop_1}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1150 0 0 {name=R10 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1120 0 1 {name=l112 sig_type=std_logic lab=loop_1}
C {devices/lab_pin.sym} 600 1180 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1150 0 0 {name=C5 model=cap_mim_m3_1 W=22.6 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1120 0 1 {name=l115 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 800 1180 0 1 {name=l116 sig_type=std_logic lab=loop_ref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1150 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1120 0 1 {name=l117 sig_type=std_logic lab=loop_ref}
C {devices/lab_pin.sym} 1000 1180 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R11 W=12 L=42.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l119 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l120 sig_type=std_logic lab=assist_top}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=R12 W=12 L=42.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1470 0 1 {name=l122 sig_type=std_logic lab=assist_bot}
C {devices/lab_pin.sym} 200 1530 0 1 {name=l123 sig_type=std_logic lab=assist_2}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=R13 W=12 L=42.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1470 0 1 {name=l125 sig_type=std_logic lab=assist_2}
C {devices/lab_pin.sym} 400 1530 0 1 {name=l126 sig_type=std_logic lab=assist_1}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=R14 W=12 L=42.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l128 sig_type=std_logic lab=assist_1}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=M20 L=0.35 W=88 nf=4 mult=1 ad=12.76 as=19.14 pd=89.16 ps=133.74 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l131 sig_type=std_logic lab=assist_top}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l132 sig_type=std_logic lab=assist_n}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l133 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l134 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1500 0 0 {name=M21 L=0.35 W=88 nf=4 mult=1 ad=12.76 as=19.14 pd=89.16 ps=133.74 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l135 sig_type=std_logic lab=assist_top}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l136 sig_type=std_logic lab=assist_n}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l137 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l138 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=M22 L=0.35 W=88 nf=4 mult=1 ad=12.76 as=19.14 pd=89.16 ps=133.74 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l139 sig_type=std_logic lab=assist_top}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l140 sig_type=std_logic lab=assist_n}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l141 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l142 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1500 0 0 {name=M23 L=0.35 W=92 nf=4 mult=1 ad=13.34 as=20.01 pd=93.16 ps=139.74 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l143 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l144 sig_type=std_logic lab=assist_n}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l145 sig_type=std_logic lab=assist_bot}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l146 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=M24 L=0.35 W=340 nf=16 mult=1 ad=49.3 as=55.4625 pd=344.64 ps=387.72 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l147 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l148 sig_type=std_logic lab=assist}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l149 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l150 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1850 0 0 {name=M25 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l152 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l153 sig_type=std_logic lab=loop_ok}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1850 0 0 {name=M26 L=0.5 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1820 0 1 {name=l155 sig_type=std_logic lab=loop_ok}
C {devices/lab_pin.sym} 180 1850 0 0 {name=l156 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 220 1880 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1850 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1850 0 0 {name=M27 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1820 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1850 0 0 {name=l160 sig_type=std_logic lab=loop_ok}
C {devices/lab_pin.sym} 420 1880 0 1 {name=l161 sig_type=std_logic lab=loop_ok_n}
C {devices/lab_pin.sym} 420 1850 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1850 0 0 {name=M28 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l163 sig_type=std_logic lab=loop_ok_n}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l164 sig_type=std_logic lab=loop_ok}
C {devices/lab_pin.sym} 620 1880 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1850 0 0 {name=M29 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1820 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1850 0 0 {name=l168 sig_type=std_logic lab=loop_ok_n}
C {devices/lab_pin.sym} 820 1880 0 1 {name=l169 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 820 1850 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1850 0 0 {name=M30 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1820 0 1 {name=l171 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 980 1850 0 0 {name=l172 sig_type=std_logic lab=loop_ok_n}
C {devices/lab_pin.sym} 1020 1880 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1850 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1850 0 0 {name=C7 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1820 0 1 {name=l175 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1200 1880 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l178 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l179 sig_type=std_logic lab=delay_n}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l181 sig_type=std_logic lab=delay_n}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l182 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l186 sig_type=std_logic lab=delay_n}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l187 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l189 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l190 sig_type=std_logic lab=delay_n}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2200 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2170 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l194 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 820 2230 0 1 {name=l195 sig_type=std_logic lab=assist}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=M36 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2170 0 1 {name=l197 sig_type=std_logic lab=assist}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l198 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 1020 2230 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=M37 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l202 sig_type=std_logic lab=assist}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l203 sig_type=std_logic lab=assist_n}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2200 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l205 sig_type=std_logic lab=assist_n}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l206 sig_type=std_logic lab=assist}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l208 sig_type=std_logic lab=VSS}
