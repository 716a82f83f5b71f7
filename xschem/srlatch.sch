v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {srlatch: NAND SR latch with clear, second stage of the comparator} 40 -720 0 0 0.45 0.45 {}
T {qi = not(clr or (sd_n and qbi)), qbi = nand(rd_n, qi). clr = 1 forces qi = 0, so qbi = 1 whatever s_n and r_n.
q and qb each pass two inverters, so both keep the latch's sense with the same delay.
Bodies: NMOS on avss, PMOS on avdd.} 40 -660 0 0 0.25 0.25 {}
T {MI1, MI2: two inverters an input, n 0.5 / p 0.5
then n 1 / p 2. The StrongARM sees the same load
in every latch state (no hysteresis), and the
nfet-strong first stage trips only once it has decided.
MI2Nr: n 0.42 / 1, so the reset edge comes 0.2 ns late
and the DAC's pulse regains what its steering edges
lose, more where the supply is low and cold.} 40 -540 0 0 0.2 0.2 {}
T {MA1: clear pfet 2/0.15 nf 2 in series with
the set pull-up, wide so the set edge stays quick.
MA2, MA3: 0.84/0.15, equal. MA4, MA5: 1/0.15.
MA6: clear nfet 0.5/0.15, static.} 440 -540 0 0 0.2 0.2 {}
T {MP1q, MN1q: p 0.84 / n 0.6, light load on qi.
nfet-strong, so q rise (one latch gate) and
q fall (two) match within 0.05 ns.
MP2q, MN2q: p 4 / n 2 nf 2, 40 fF (DAC driver
30 fF, logic 10 fF) in about 0.1 ns at tt.} 880 -540 0 0 0.2 0.2 {}
T {MB2, MB3: 0.84/0.15, as MA2.
MB4, MB5: 1/0.15, as MA4.} 440 660 0 0 0.2 0.2 {}
T {MP1qb, MN1qb: p 2.2 / n 0.42, pfet-strong, so
qb fall (two latch gates) and qb rise (one) match.
MP2qb, MN2qb: as MP2q, MN2q.} 880 660 0 0 0.2 0.2 {}
N 120 -400 1120 -400 {lab=avdd}
N 120 60 1060 60 {lab=avss}
N 120 160 1060 160 {lab=avdd}
N 120 620 1120 620 {lab=avss}
N 120 -260 120 -400 {lab=avdd}
N 120 -200 120 -140 {lab=sx}
N 80 -230 80 -110 {lab=s_n}
N 120 -80 120 60 {lab=avss}
N 40 -170 80 -170 {lab=s_n}
N 280 -260 280 -400 {lab=avdd}
N 280 -200 280 -140 {lab=sd_n}
N 240 -230 240 -110 {lab=sx}
N 280 -80 280 60 {lab=avss}
N 120 -170 240 -170 {lab=sx}
N 600 -360 600 -400 {lab=avdd}
N 480 -260 480 -300 {lab=na}
N 480 -300 600 -300 {lab=na}
N 600 -300 720 -300 {lab=na}
N 720 -300 720 -260 {lab=na}
N 480 -200 480 -140 {lab=qi}
N 720 -200 720 -140 {lab=qi}
N 480 -170 720 -170 {lab=qi}
N 480 -80 480 -40 {lab=nb}
N 480 20 480 60 {lab=avss}
N 720 -80 720 60 {lab=avss}
N 440 -230 440 -110 {lab=sd_n}
N 280 -170 440 -170 {lab=sd_n}
N 720 -170 860 -170 {lab=qi}
N 900 -260 900 -400 {lab=avdd}
N 900 -200 900 -140 {lab=q1}
N 860 -230 860 -110 {lab=qi}
N 900 -80 900 60 {lab=avss}
N 900 -170 1020 -170 {lab=q1}
N 1060 -260 1060 -400 {lab=avdd}
N 1060 -200 1060 -140 {lab=q}
N 1020 -230 1020 -110 {lab=q1}
N 1060 -80 1060 60 {lab=avss}
N 1060 -170 1120 -170 {lab=q}
N 120 300 120 160 {lab=avdd}
N 120 360 120 420 {lab=rx}
N 80 330 80 450 {lab=r_n}
N 120 480 120 620 {lab=avss}
N 40 390 80 390 {lab=r_n}
N 280 300 280 160 {lab=avdd}
N 280 360 280 420 {lab=rd_n}
N 240 330 240 450 {lab=rx}
N 280 480 280 620 {lab=avss}
N 120 390 240 390 {lab=rx}
N 480 300 480 160 {lab=avdd}
N 720 300 720 160 {lab=avdd}
N 480 360 480 420 {lab=qbi}
N 720 360 720 390 {lab=qbi}
N 480 390 720 390 {lab=qbi}
N 480 480 480 520 {lab=nc}
N 480 580 480 620 {lab=avss}
N 440 330 440 450 {lab=rd_n}
N 280 390 440 390 {lab=rd_n}
N 720 390 860 390 {lab=qbi}
N 900 300 900 160 {lab=avdd}
N 900 360 900 420 {lab=qb1}
N 860 330 860 450 {lab=qbi}
N 900 480 900 620 {lab=avss}
N 900 390 1020 390 {lab=qb1}
N 1060 300 1060 160 {lab=avdd}
N 1060 360 1060 420 {lab=qb}
N 1020 330 1020 450 {lab=qb1}
N 1060 480 1060 620 {lab=avss}
N 1060 390 1120 390 {lab=qb}
C {iopin.sym} 1120 -400 0 0 {name=p1 lab=avdd}
C {iopin.sym} 1120 620 0 0 {name=p2 lab=avss}
C {ipin.sym} 40 -170 0 0 {name=p3 lab=s_n}
C {ipin.sym} 40 390 0 0 {name=p4 lab=r_n}
C {ipin.sym} 560 -330 0 0 {name=p5 lab=clr}
C {opin.sym} 1120 -170 0 0 {name=p6 lab=q}
C {opin.sym} 1120 390 0 0 {name=p7 lab=qb}
C {lab_pin.sym} 1060 60 0 1 {name=l1 lab=avss}
C {lab_pin.sym} 1060 160 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} 680 -110 0 0 {name=l3 lab=clr}
C {lab_pin.sym} 680 -230 0 0 {name=l4 lab=qbi}
C {lab_pin.sym} 440 -10 0 0 {name=l5 lab=qbi}
C {lab_pin.sym} 680 330 0 0 {name=l6 lab=qi}
C {lab_pin.sym} 440 550 0 0 {name=l7 lab=qi}
C {lab_wire.sym} 180 -170 0 0 {name=l8 lab=sx}
C {lab_wire.sym} 360 -170 0 0 {name=l9 lab=sd_n}
C {lab_wire.sym} 520 -300 0 0 {name=l10 lab=na}
C {lab_wire.sym} 600 -170 0 0 {name=l11 lab=qi}
C {lab_wire.sym} 960 -170 0 0 {name=l12 lab=q1}
C {lab_wire.sym} 180 390 0 0 {name=l13 lab=rx}
C {lab_wire.sym} 360 390 0 0 {name=l14 lab=rd_n}
C {lab_wire.sym} 600 390 0 0 {name=l15 lab=qbi}
C {lab_wire.sym} 960 390 0 0 {name=l16 lab=qb1}
C {lab_wire.sym} 480 -60 3 0 {name=l17 lab=nb}
C {lab_wire.sym} 480 500 3 0 {name=l18 lab=nc}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -230 0 0 {name=MI1Ps L=0.15 W=0.5 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -110 0 0 {name=MI1Ns L=0.15 W=0.5 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 260 -230 0 0 {name=MI2Ps L=0.15 W=2 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 -110 0 0 {name=MI2Ns L=0.15 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 580 -330 0 0 {name=MA1 L=0.15 W=2 nf=2 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -230 0 0 {name=MA2 L=0.15 W=0.84 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 -230 0 0 {name=MA3 L=0.15 W=0.84 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 460 -110 0 0 {name=MA4 L=0.15 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 460 -10 0 0 {name=MA5 L=0.15 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -110 0 0 {name=MA6 L=0.15 W=0.5 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -230 0 0 {name=MP1q L=0.15 W=0.84 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -110 0 0 {name=MN1q L=0.15 W=0.6 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 -230 0 0 {name=MP2q L=0.15 W=4 nf=2 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 -110 0 0 {name=MN2q L=0.15 W=2 nf=2 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 330 0 0 {name=MI1Pr L=0.15 W=0.5 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 450 0 0 {name=MI1Nr L=0.15 W=0.5 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 260 330 0 0 {name=MI2Pr L=0.15 W=2 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 450 0 0 {name=MI2Nr L=1 W=0.42 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 460 330 0 0 {name=MB2 L=0.15 W=0.84 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 330 0 0 {name=MB3 L=0.15 W=0.84 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 460 450 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 460 550 0 0 {name=MB5 L=0.15 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 880 330 0 0 {name=MP1qb L=0.15 W=2.2 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 450 0 0 {name=MN1qb L=0.15 W=0.42 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 330 0 0 {name=MP2qb L=0.15 W=4 nf=2 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 450 0 0 {name=MN2qb L=0.15 W=2 nf=2 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
