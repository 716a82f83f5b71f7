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
L 4 -80 300 80 300 {}
L 4 -80 -20 -80 300 {}
L 4 80 -20 80 300 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=avdd dir=inout}
L 4 -100 0 -80 0 {}
T {avdd} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=avss dir=inout}
L 4 -100 20 -80 20 {}
T {avss} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=iref dir=in}
L 4 -100 40 -80 40 {}
T {iref} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vgn dir=out}
L 4 -100 60 -80 60 {}
T {vgn} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vcn dir=out}
L 4 -100 80 -80 80 {}
T {vcn} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=sum dir=inout}
L 4 -100 100 -80 100 {}
T {sum} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=dump dir=inout}
L 4 -100 120 -80 120 {}
T {dump} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=q dir=in}
L 4 -100 140 -80 140 {}
T {q} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=qb dir=in}
L 4 -100 160 -80 160 {}
T {qb} -75 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=trim3 dir=in}
L 4 -100 180 -80 180 {}
T {trim3} -75 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=trim2 dir=in}
L 4 -100 200 -80 200 {}
T {trim2} -75 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=trim1 dir=in}
L 4 -100 220 -80 220 {}
T {trim1} -75 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=trim0 dir=in}
L 4 -100 240 -80 240 {}
T {trim0} -75 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=itest dir=out}
L 4 -100 260 -80 260 {}
T {itest} -75 254 0 0 0.15 0.15 {}
T {@symname} -40 285 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
