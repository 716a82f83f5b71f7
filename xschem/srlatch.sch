v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND SR latch with clear. qi = NOT(clr OR (s_n AND qbi)) (a NAND with a clear leg), qbi = NAND(r_n, qi).} -400 -560 0 0 0.3 0.3 {}
T {clr = 1: qi = 0, so qbi = 1 whatever s_n, r_n. s_n, r_n each drive two identical inverters first (sd_n, rd_n), so the StrongARM load does not depend on the latch state.} -400 -530 0 0 0.3 0.3 {}
T {Both q and qb through two inverters (non-inverting, same delay); last stage sized for 30 fF DAC driver + 10 fF logic.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=s_n}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=r_n}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=clr}
C {opin.sym} -400 -290 0 0 {name=p6 lab=q}
C {opin.sym} -400 -260 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -300 0 0 {name=MI1Ps L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -330 0 1 {name=l8 lab=avdd}
C {lab_pin.sym} -1380 -270 0 1 {name=l9 lab=sx}
C {lab_pin.sym} -1420 -300 0 0 {name=l10 lab=s_n}
C {lab_pin.sym} -1380 -300 0 1 {name=l11 lab=avdd}
T {MI1Ps: isolation inverter, n 0.5 / p 0.5: equal load on outp, outn in every latch state (no hysteresis); nfet-strong so it trips only when the StrongARM has decided} -1270 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -200 0 0 {name=MI1Ns L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -230 0 1 {name=l12 lab=sx}
C {lab_pin.sym} -1380 -170 0 1 {name=l13 lab=avss}
C {lab_pin.sym} -1420 -200 0 0 {name=l14 lab=s_n}
C {lab_pin.sym} -1380 -200 0 1 {name=l15 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -50 0 0 {name=MI2Ps L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -80 0 1 {name=l16 lab=avdd}
C {lab_pin.sym} -1380 -20 0 1 {name=l17 lab=sd_n}
C {lab_pin.sym} -1420 -50 0 0 {name=l18 lab=sx}
C {lab_pin.sym} -1380 -50 0 1 {name=l19 lab=avdd}
T {MI2Ps: second inverter, n 1 / p 2: restores the active-low sense, drives one latch input} -1270 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 50 0 0 {name=MI2Ns L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 20 0 1 {name=l20 lab=sd_n}
C {lab_pin.sym} -1380 80 0 1 {name=l21 lab=avss}
C {lab_pin.sym} -1420 50 0 0 {name=l22 lab=sx}
C {lab_pin.sym} -1380 50 0 1 {name=l23 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} -900 -300 0 0 {name=MI1Pr L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -330 0 1 {name=l24 lab=avdd}
C {lab_pin.sym} -880 -270 0 1 {name=l25 lab=rx}
C {lab_pin.sym} -920 -300 0 0 {name=l26 lab=r_n}
C {lab_pin.sym} -880 -300 0 1 {name=l27 lab=avdd}
T {MI1Pr: isolation inverter, n 0.5 / p 0.5: equal load on outp, outn in every latch state (no hysteresis); nfet-strong so it trips only when the StrongARM has decided} -770 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -200 0 0 {name=MI1Nr L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -230 0 1 {name=l28 lab=rx}
C {lab_pin.sym} -880 -170 0 1 {name=l29 lab=avss}
C {lab_pin.sym} -920 -200 0 0 {name=l30 lab=r_n}
C {lab_pin.sym} -880 -200 0 1 {name=l31 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} -900 -50 0 0 {name=MI2Pr L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -80 0 1 {name=l32 lab=avdd}
C {lab_pin.sym} -880 -20 0 1 {name=l33 lab=rd_n}
C {lab_pin.sym} -920 -50 0 0 {name=l34 lab=rx}
C {lab_pin.sym} -880 -50 0 1 {name=l35 lab=avdd}
T {MI2Pr: second inverter, n 1 / p 2: restores the active-low sense, drives one latch input} -770 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 50 0 0 {name=MI2Nr L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 20 0 1 {name=l36 lab=rd_n}
C {lab_pin.sym} -880 80 0 1 {name=l37 lab=avss}
C {lab_pin.sym} -920 50 0 0 {name=l38 lab=rx}
C {lab_pin.sym} -880 50 0 1 {name=l39 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MA1 L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l40 lab=avdd}
C {lab_pin.sym} 20 -270 0 1 {name=l41 lab=na}
C {lab_pin.sym} -20 -300 0 0 {name=l42 lab=clr}
C {lab_pin.sym} 20 -300 0 1 {name=l43 lab=avdd}
T {MA1: clear pfet in series with the set pull-up, 2/0.15: wide so the set edge stays quick} 130 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=MA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -180 0 1 {name=l44 lab=na}
C {lab_pin.sym} -180 -120 0 1 {name=l45 lab=qi}
C {lab_pin.sym} -220 -150 0 0 {name=l46 lab=sd_n}
C {lab_pin.sym} -180 -150 0 1 {name=l47 lab=avdd}
T {MA2: set pull-up, 0.84/0.15: with MA1 sets the q rise edge} -70 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MA3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l48 lab=na}
C {lab_pin.sym} 220 -120 0 1 {name=l49 lab=qi}
C {lab_pin.sym} 180 -150 0 0 {name=l50 lab=qbi}
C {lab_pin.sym} 220 -150 0 1 {name=l51 lab=avdd}
T {MA3: hold pull-up, 0.84/0.15: equal to MA2} 330 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MA4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l52 lab=qi}
C {lab_pin.sym} -180 30 0 1 {name=l53 lab=nb}
C {lab_pin.sym} -220 0 0 0 {name=l54 lab=sd_n}
C {lab_pin.sym} -180 0 0 1 {name=l55 lab=avss}
T {MA4: set-side nfet, 1/0.15: as MB4} -70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 0 {name=MA5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 120 0 1 {name=l56 lab=nb}
C {lab_pin.sym} -180 180 0 1 {name=l57 lab=avss}
C {lab_pin.sym} -220 150 0 0 {name=l58 lab=qbi}
C {lab_pin.sym} -180 150 0 1 {name=l59 lab=avss}
T {MA5: hold nfet, 1/0.15} -70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MA6 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l60 lab=qi}
C {lab_pin.sym} 220 80 0 1 {name=l61 lab=avss}
C {lab_pin.sym} 180 50 0 0 {name=l62 lab=clr}
C {lab_pin.sym} 220 50 0 1 {name=l63 lab=avss}
T {MA6: clear nfet, 0.5/0.15: forces qi = 0 (static, speed not needed)} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MB2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l64 lab=avdd}
C {lab_pin.sym} 820 -120 0 1 {name=l65 lab=qbi}
C {lab_pin.sym} 780 -150 0 0 {name=l66 lab=rd_n}
C {lab_pin.sym} 820 -150 0 1 {name=l67 lab=avdd}
T {MB2: reset pull-up, 0.84/0.15: as MA2} 930 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MB3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l68 lab=avdd}
C {lab_pin.sym} 1220 -120 0 1 {name=l69 lab=qbi}
C {lab_pin.sym} 1180 -150 0 0 {name=l70 lab=qi}
C {lab_pin.sym} 1220 -150 0 1 {name=l71 lab=avdd}
T {MB3: hold pull-up, 0.84/0.15} 1330 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l72 lab=qbi}
C {lab_pin.sym} 820 30 0 1 {name=l73 lab=nc}
C {lab_pin.sym} 780 0 0 0 {name=l74 lab=rd_n}
C {lab_pin.sym} 820 0 0 1 {name=l75 lab=avss}
T {MB4: reset-side nfet, 1/0.15: as MA4} 930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MB5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l76 lab=nc}
C {lab_pin.sym} 820 180 0 1 {name=l77 lab=avss}
C {lab_pin.sym} 780 150 0 0 {name=l78 lab=qi}
C {lab_pin.sym} 820 150 0 1 {name=l79 lab=avss}
T {MB5: hold nfet, 1/0.15} 930 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MP1q L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l80 lab=avdd}
C {lab_pin.sym} 20 380 0 1 {name=l81 lab=q1}
C {lab_pin.sym} -20 350 0 0 {name=l82 lab=qi}
C {lab_pin.sym} 20 350 0 1 {name=l83 lab=avdd}
T {MP1q: buffer stage 1, n 0.6 / p 0.84: light load on the latch node; nfet-strong skew: q rise (one latch gate) and q fall (two) match within 0.05 ns} 130 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MN1q L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l84 lab=q1}
C {lab_pin.sym} 20 480 0 1 {name=l85 lab=avss}
C {lab_pin.sym} -20 450 0 0 {name=l86 lab=qi}
C {lab_pin.sym} 20 450 0 1 {name=l87 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2q L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l88 lab=avdd}
C {lab_pin.sym} 20 630 0 1 {name=l89 lab=q}
C {lab_pin.sym} -20 600 0 0 {name=l90 lab=q1}
C {lab_pin.sym} 20 600 0 1 {name=l91 lab=avdd}
T {MP2q: buffer stage 2, n 2 / p 4 (nf 2): 40 fF (DAC driver 30 fF + logic 10 fF) in about 0.1 ns at tt} 130 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN2q L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l92 lab=q}
C {lab_pin.sym} 20 730 0 1 {name=l93 lab=avss}
C {lab_pin.sym} -20 700 0 0 {name=l94 lab=q1}
C {lab_pin.sym} 20 700 0 1 {name=l95 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 800 350 0 0 {name=MP1qb L=0.15 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l96 lab=avdd}
C {lab_pin.sym} 820 380 0 1 {name=l97 lab=qb1}
C {lab_pin.sym} 780 350 0 0 {name=l98 lab=qbi}
C {lab_pin.sym} 820 350 0 1 {name=l99 lab=avdd}
T {MP1qb: buffer stage 1, n 0.42 / p 2.2: light load on the latch node; pfet-strong skew: qb fall (two latch gates) and qb rise (one) matched} 930 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MN1qb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l100 lab=qb1}
C {lab_pin.sym} 820 480 0 1 {name=l101 lab=avss}
C {lab_pin.sym} 780 450 0 0 {name=l102 lab=qbi}
C {lab_pin.sym} 820 450 0 1 {name=l103 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP2qb L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l104 lab=avdd}
C {lab_pin.sym} 820 630 0 1 {name=l105 lab=qb}
C {lab_pin.sym} 780 600 0 0 {name=l106 lab=qb1}
C {lab_pin.sym} 820 600 0 1 {name=l107 lab=avdd}
T {MP2qb: buffer stage 2, n 2 / p 4 (nf 2): 40 fF (DAC driver 30 fF + logic 10 fF) in about 0.1 ns at tt} 930 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MN2qb L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l108 lab=qb}
C {lab_pin.sym} 820 730 0 1 {name=l109 lab=avss}
C {lab_pin.sym} 780 700 0 0 {name=l110 lab=qb1}
C {lab_pin.sym} 820 700 0 1 {name=l111 lab=avss}
