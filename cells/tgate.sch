v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos carries the 0.9 v top-plate level, 1.0 kohm there at ss_cold} 160 -140 0 0 0.2 0.2 {}
T {nmos helps below mid-rail and at fast corners} 160 90 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -90 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 -50 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 -20 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -100 0 0 {name=M1
L=0.35
W=6
nf=1
mult=4
ad=1.74
as=1.74
pd=12.58
ps=12.58
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 50 0 0 {name=M2
L=0.15
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 20 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 80 50 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 80 0 1 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 120 50 0 1 {name=l8 sig_type=std_logic lab=VSS}
