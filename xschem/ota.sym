v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=avdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=avss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -62.5 -62.5 -57.5 -57.5 {name=ibp dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=ibn dir=inout}
T {avdd} -10 -76 0 0 0.2 0.2 {}
T {avss} -10 64 0 0 0.2 0.2 {}
T {inp} -55 -26 0 0 0.2 0.2 {}
T {inn} -55 14 0 0 0.2 0.2 {}
T {out} 35 -6 0 0 0.2 0.2 {}
T {ibp} -55 -66 0 0 0.2 0.2 {}
T {ibn} -55 54 0 0 0.2 0.2 {}
T {@symname} -20 -40 0 0 0.2 0.2 {}
T {@name} -20 40 0 0 0.2 0.2 {}
