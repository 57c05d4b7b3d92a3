v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @units=228 @symname units=@units"
template="name=x1 units=228"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bot dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=tn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=tp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=refen dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=refenb dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=bit dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=VREF dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=VDD dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VSS dir=inout}
L 7 -100 -60 -80 -60 {}
T {bot} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
T {in} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
T {tn} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {tp} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {refen} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {refenb} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {bit} -75 54 0 0 0.2 0.2 {}
L 7 80 -60 100 -60 {}
T {VREF} 75 -66 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
T {VDD} 75 -46 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
T {VSS} 75 -26 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name units=@units} -40 85 0 0 0.2 0.2 {}
T {the top .subckt line takes units=228 from the format} -80 110 0 0 0.15 0.15 {}
