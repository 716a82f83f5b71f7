v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=avdd dir=inout}
L 4 -60 0 -80 0 {}
T {avdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=avss dir=inout}
L 4 -60 20 -80 20 {}
T {avss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=s_n dir=in}
L 4 -60 40 -80 40 {}
T {s_n} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=r_n dir=in}
L 4 -60 60 -80 60 {}
T {r_n} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=clr dir=in}
L 4 -60 80 -80 80 {}
T {clr} -55 74 0 0 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=q dir=out}
L 4 60 100 80 100 {}
T {q} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=qb dir=out}
L 4 60 120 80 120 {}
T {qb} 55 114 0 1 0.2 0.2 {}
T {@symname} -40 144 0 0 0.2 0.2 {}
T {@name} -40 -36 0 0 0.2 0.2 {}
