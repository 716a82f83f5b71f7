v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=avdd dir=inout}
L 4 -100 0 -80 0 {}
T {avdd} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=avss dir=inout}
L 4 -100 20 -80 20 {}
T {avss} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vgn dir=in}
L 4 -100 40 -80 40 {}
T {vgn} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vcn dir=in}
L 4 -100 60 -80 60 {}
T {vcn} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ibp_ota dir=inout}
L 4 -100 80 -80 80 {}
T {ibp_ota} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ibn_ota dir=inout}
L 4 -100 100 -80 100 {}
T {ibn_ota} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ibp_test dir=inout}
L 4 -100 120 -80 120 {}
T {ibp_test} -75 114 0 0 0.15 0.15 {}
T {@symname} -40 145 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
