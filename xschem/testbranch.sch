v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {testbranch: test current turnaround, its steering and the input release switch} 100 -820 0 0 0.45 0.45 {}
T {The DAC's test unit sinks 1.25 uA at itest. A cascoded PMOS mirror turns it around and steers it to sum (tm = 1)
or to dump (tm = 0), so it never turns off. The mirror gate vgp is itest shifted down by the lvt follower MSF, which
keeps the test leg's drain near 0.84 V at ss_cold. iin goes to sum when tm = 0 and rst = 0, else it is parked on vref.
Bodies: NMOS on avss, PMOS on avdd.} 100 -760 0 0 0.25 0.25 {}
N 140 -500 1040 -500 {lab=avdd}
N 200 -330 200 -500 {lab=avdd}
N 360 -330 360 -500 {lab=avdd}
N 600 -330 600 -500 {lab=avdd}
N 700 -460 700 -500 {lab=avdd}
N 820 -430 820 -500 {lab=avdd}
N 1040 -330 1040 -500 {lab=avdd}
N 240 -300 320 -300 {lab=ibp_test}
N 200 -270 200 -240 {lab=ibp_test}
N 140 -240 280 -240 {lab=ibp_test}
N 280 -240 280 -300 {lab=ibp_test}
N 360 -270 360 30 {lab=vk}
N 360 0 440 0 {lab=vk}
N 440 0 440 60 {lab=vk}
N 400 60 780 60 {lab=vk}
N 360 130 820 130 {lab=avss}
N 360 90 360 130 {lab=avss}
N 820 90 820 130 {lab=avss}
N 600 -270 600 -210 {lab=y1}
N 1040 -270 1040 -210 {lab=y2}
N 640 -300 820 -300 {lab=vgp}
N 820 -300 1000 -300 {lab=vgp}
N 640 -180 820 -180 {lab=vgp}
N 820 -180 1000 -180 {lab=vgp}
N 820 -370 820 30 {lab=vgp}
N 700 -400 780 -400 {lab=itest}
N 600 -150 600 -100 {lab=itest}
N 1040 -150 1040 -100 {lab=tbo}
N 1040 -100 1440 -100 {lab=tbo}
N 1240 -100 1240 -70 {lab=tbo}
N 1440 -100 1440 -70 {lab=tbo}
N 1440 -10 1440 40 {lab=dump}
N 1240 -10 1240 370 {lab=sum}
N 1240 100 1320 100 {lab=sum}
N 1240 370 1480 370 {lab=sum}
N 1240 430 1480 430 {lab=iin}
N 1480 430 1680 430 {lab=iin}
N 1680 430 1920 430 {lab=iin}
N 1580 430 1580 500 {lab=iin}
N 1680 370 1920 370 {lab=vref}
N 1800 370 1800 320 {lab=vref}
N 100 200 780 200 {lab=avdd}
N 100 640 780 640 {lab=avss}
N 200 300 200 200 {lab=avdd}
N 200 360 200 420 {lab=tmb}
N 160 330 160 450 {lab=tm}
N 200 480 200 640 {lab=avss}
N 100 390 160 390 {lab=tm}
N 200 390 280 390 {lab=tmb}
N 400 250 400 200 {lab=avdd}
N 400 310 400 340 {lab=nr1}
N 400 400 400 460 {lab=rel}
N 400 430 520 430 {lab=rel}
N 520 430 520 460 {lab=rel}
N 520 430 660 430 {lab=rel}
N 400 520 400 640 {lab=avss}
N 520 520 520 640 {lab=avss}
N 700 300 700 200 {lab=avdd}
N 700 360 700 420 {lab=relb}
N 660 330 660 450 {lab=rel}
N 700 480 700 640 {lab=avss}
N 700 390 780 390 {lab=relb}
C {iopin.sym} 1040 -500 0 0 {name=p1 lab=avdd}
C {iopin.sym} 780 640 0 0 {name=p2 lab=avss}
C {iopin.sym} 600 -100 0 0 {name=p3 lab=itest}
C {iopin.sym} 140 -240 0 1 {name=p4 lab=ibp_test}
C {iopin.sym} 1320 100 0 0 {name=p5 lab=sum}
C {iopin.sym} 1440 40 0 0 {name=p6 lab=dump}
C {iopin.sym} 1580 500 0 0 {name=p7 lab=iin}
C {iopin.sym} 1800 320 0 0 {name=p8 lab=vref}
C {ipin.sym} 100 390 0 0 {name=p9 lab=tm}
C {ipin.sym} 360 370 0 0 {name=p10 lab=rst}
C {lab_pin.sym} 780 200 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 360 130 0 0 {name=l2 lab=avss}
C {lab_wire.sym} 750 -400 0 0 {name=l4 lab=itest}
C {lab_pin.sym} 1200 -40 0 0 {name=l5 lab=tmb}
C {lab_pin.sym} 1480 -40 0 1 {name=l6 lab=tm}
C {lab_pin.sym} 360 280 0 0 {name=l7 lab=tm}
C {lab_pin.sym} 360 490 0 0 {name=l8 lab=tm}
C {lab_pin.sym} 480 490 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 1200 400 0 0 {name=l10 lab=relb}
C {lab_pin.sym} 1520 400 0 1 {name=l11 lab=rel}
C {lab_pin.sym} 1640 400 0 0 {name=l12 lab=rel}
C {lab_pin.sym} 1960 400 0 1 {name=l13 lab=relb}
C {lab_wire.sym} 250 390 0 0 {name=l14 lab=tmb}
C {lab_wire.sym} 600 430 0 0 {name=l15 lab=rel}
C {lab_wire.sym} 750 390 0 0 {name=l16 lab=relb}
C {lab_wire.sym} 400 325 3 0 {name=l17 lab=nr1}
C {lab_wire.sym} 360 -120 3 0 {name=l18 lab=vk}
C {lab_wire.sym} 600 -240 3 0 {name=l19 lab=y1}
C {lab_wire.sym} 1040 -240 3 0 {name=l20 lab=y2}
C {lab_wire.sym} 820 -100 3 0 {name=l21 lab=vgp}
C {lab_wire.sym} 1140 -100 0 0 {name=l22 lab=tbo}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 220 -300 0 1 {name=MPb L=2 W=2 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 340 -300 0 0 {name=MPbo L=2 W=1 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 380 60 0 1 {name=MNd L=4 W=2 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 60 0 0 {name=MNk L=4 W=2 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 620 -300 0 1 {name=MP1 L=13 W=13 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 620 -180 0 1 {name=MP1c L=0.5 W=20 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 -300 0 0 {name=MP2 L=13 W=13 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 -180 0 0 {name=MP2c L=0.5 W=20 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 -400 0 0 {name=MSF L=1 W=8 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -430 2 0 {name=Cit model=cap_mim_m3_1 W=28 L=30 MF=2 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1220 -40 0 0 {name=MSs L=0.35 W=2 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1460 -40 0 1 {name=MSd L=0.35 W=2 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 180 330 0 0 {name=MI1p L=0.15 W=0.84 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 180 450 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 380 280 0 0 {name=MNRp1 L=0.15 W=1.68 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 380 370 0 0 {name=MNRp2 L=0.15 W=1.68 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 380 490 0 0 {name=MNRn1 L=0.15 W=0.42 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 490 0 0 {name=MNRn2 L=0.15 W=0.42 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 680 330 0 0 {name=MI2p L=0.15 W=0.84 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 680 450 0 0 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1220 400 0 0 {name=MRp L=0.35 W=2 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1500 400 2 0 {name=MRn L=0.15 W=2 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1660 400 0 0 {name=MKp L=0.35 W=2 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1940 400 2 0 {name=MKn L=0.15 W=2 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {MPb: lvt diode 2/2 for ibp_test, near 0.78 V at ss_cold,
inside the bias leg's compliance. MPbo: 1/2, half copy (0.625 uA).
MNd: diode 2/4 for the follower's sink.
MNk: sink 2/4 at 0.625 uA, works down to 0.15 V
(vgp is 0.3 V at ss_cold).} 0 -160 0 0 0.2 0.2 {}
T {MP1, MP2: mirror 13/13 (169 um2), 0.4% sigma a device
(85 um2 gave 0.58%). MP2 sees MP1's Vsd through the same cascode.
MP1c, MP2c: cascodes 20/0.5 with gates on vgp. Wide and short,
their Vsg sits 0.2 to 0.3 V below MP1's, and the difference is MP1's Vsd.} 1160 -360 0 0 0.2 0.2 {}
T {MSF: lvt follower 8/1, itest = vgp + 0.45 to 0.57 V.
Cit: MIM 2 x 28/30, 3.4 pF (3.0 at cap low), the follower loop's
dominant pole, well under vgp's (1.8 pF on 50 kohm, 1.7 MHz):
67 deg or more at every corner. A MOS cap here stays depleted
(Vsg 0.7 V) and gave 0.4 to 0.55 pF. Top plate on itest, bottom on
avdd, so itest follows a supply step with the mirror's Vsg held.} 1160 -480 0 0 0.2 0.2 {}
T {MSs (to sum, tm = 1), MSd (to dump, tm = 0): lvt PMOS 2/0.35 with
Vsg = tbo (1 V and up). An NMOS pair at 0.9 V is off at ss_cold.} 1560 -70 0 0 0.2 0.2 {}
T {Inverters 0.84 / 0.42, static gates.
rel = nor(tm, rst): series PMOS 1.68, twice as
wide, parallel NMOS 0.42.} 100 680 0 0 0.2 0.2 {}
T {MRn, MRp: release TG, iin to sum. The lvt pair conducts at 0.9 V
at ss_cold. MRp has L 0.35, the lvt PMOS minimum.
MKn, MKp: park TG as MRn, MRp. It holds iin on vref while the
release TG is off.} 1200 560 0 0 0.2 0.2 {}
