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
B 5 -82.5 37.5 -77.5 42.5 {name=inp dir=in}
L 4 -60 40 -80 40 {}
T {inp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inn dir=in}
L 4 -60 60 -80 60 {}
T {inn} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=clk dir=in}
L 4 -60 80 -80 80 {}
T {clk} -55 74 0 0 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=outp dir=out}
L 4 60 100 80 100 {}
T {outp} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=outn dir=out}
L 4 60 120 80 120 {}
T {outn} 55 114 0 1 0.2 0.2 {}
T {@symname} -40 144 0 0 0.2 0.2 {}
T {@name} -40 -36 0 0 0.2 0.2 {}
