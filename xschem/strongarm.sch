v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: StrongARM latch, first stage of the comparator} 0 -560 0 0 0.45 0.45 {}
T {Resets while clk = 0 (outp, outn, xp and xn at avdd) and decides on the rising edge.
inp > inn: xp falls first, outn falls to avss and outp stays at avdd.
Bodies: NMOS on avss, PMOS on avdd.} 0 -500 0 0 0.25 0.25 {}
N 20 -300 1260 -300 {lab=avdd}
N 20 -250 20 -300 {lab=avdd}
N 220 -250 220 -300 {lab=avdd}
N 400 -250 400 -300 {lab=avdd}
N 800 -250 800 -300 {lab=avdd}
N 980 -250 980 -300 {lab=avdd}
N 1180 -250 1180 -300 {lab=avdd}
N 400 -190 400 -110 {lab=outn}
N 800 -190 800 -110 {lab=outp}
N 440 -220 440 -80 {lab=outp}
N 760 -220 760 -80 {lab=outn}
N 400 -160 760 -160 {lab=outn}
N 800 -140 440 -140 {lab=outp}
N 220 -190 220 -160 {lab=outn}
N 120 -160 400 -160 {lab=outn}
N 980 -190 980 -140 {lab=outp}
N 1080 -140 800 -140 {lab=outp}
N 400 -50 400 30 {lab=xp}
N 800 -50 800 30 {lab=xn}
N 20 -190 20 -10 {lab=xp}
N 20 -10 400 -10 {lab=xp}
N 1180 -190 1180 -10 {lab=xn}
N 1180 -10 800 -10 {lab=xn}
N 400 90 400 120 {lab=tail}
N 400 120 800 120 {lab=tail}
N 800 120 800 90 {lab=tail}
N 600 120 600 160 {lab=tail}
N 600 220 600 260 {lab=avss}
N 600 260 700 260 {lab=avss}
C {iopin.sym} 1260 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} 700 260 0 0 {name=p2 lab=avss}
C {ipin.sym} 360 60 0 0 {name=p3 lab=inp}
C {ipin.sym} 840 60 0 1 {name=p4 lab=inn}
C {ipin.sym} 560 190 0 0 {name=p5 lab=clk}
C {opin.sym} 1080 -140 0 0 {name=p6 lab=outp}
C {opin.sym} 120 -160 0 1 {name=p7 lab=outn}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -220 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -220 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 420 -220 0 1 {name=M5 L=0.15 W=1 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -220 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -220 0 1 {name=M8 L=0.15 W=0.5 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 -220 0 1 {name=M10 L=0.15 W=0.5 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 -80 0 1 {name=M3 L=0.15 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 780 -80 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 380 60 0 0 {name=M1 L=0.3 W=2 nf=2 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 820 60 0 1 {name=M2 L=0.3 W=2 nf=2 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 190 0 0 {name=M0 L=0.15 W=2 nf=2 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -220 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 180 -220 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 1020 -220 0 1 {name=l3 lab=clk}
C {lab_pin.sym} 1220 -220 0 1 {name=l4 lab=clk}
T {M7 to M10: reset 0.5/0.15. Precharge well
inside 50 ns with little load. xp and xn are
reset too, and no decision is carried over.} 1320 -260 0 0 0.2 0.2 {}
T {M5, M6: 1/0.15, restore the winning
output to avdd} 1320 -180 0 0 0.2 0.2 {}
T {M3, M4: 1/0.15, regeneration gm with
little output capacitance} 1320 -100 0 0 0.2 0.2 {}
T {M1, M2: lvt 2/0.3 nf 2, each its own instance. lvt keeps
the overdrive at 0.9 V at ss_cold, so the delay depends less on
which input moves. 0.6 um2: about 10 mV sigma offset (kit 5.5 mV um).
Small gate charge keeps the kick through vref's 100 ohm under 1 mV.} 900 30 0 0 0.2 0.2 {}
T {M0: 2/0.15 nf 2, quick turn-on,
on-resistance under 1/gm of the pair} 680 170 0 0 0.2 0.2 {}
C {lab_wire.sym} 300 -10 0 0 {name=l5 lab=xp}
C {lab_wire.sym} 940 -10 0 0 {name=l6 lab=xn}
C {lab_wire.sym} 500 120 0 0 {name=l7 lab=tail}
