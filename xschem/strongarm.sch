v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch: NMOS input, reset (all four nodes to avdd) while clk = 0, evaluate on the rising edge.} -400 -520 0 0 0.3 0.3 {}
T {inp > inn: xp falls first, outn falls to 0, outp stays at avdd (outp = 1 means inp > inn).} -400 -490 0 0 0.3 0.3 {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -390 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -330 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -270 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M0 L=0.15 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l8 lab=tail}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=avss}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 400 0 1 {name=l11 lab=avss}
T {M0: tail switch, 2/0.15: quick turn-on, on-resistance under 1/gm of the pair} 130 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 250 0 0 {name=M1 L=0.3 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 220 0 1 {name=l12 lab=xp}
C {lab_pin.sym} -280 280 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -320 250 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -280 250 0 1 {name=l15 lab=avss}
T {M1: input, lvt 2/0.3: lvt for overdrive at 0.9 V, ss_cold (delay less dependent on which input moves); WL 0.6 um2: sigma Vos about 10 mV (kit 5.5 mV um); small gate charge: kick offset from the 100 ohm vref under 1 mV} -170 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 250 0 0 {name=M2 L=0.3 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l16 lab=xn}
C {lab_pin.sym} 320 280 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 280 250 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 320 250 0 1 {name=l19 lab=avss}
T {M2: input, 2/0.3: matched copy of M1 (own instance)} 430 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l20 lab=outn}
C {lab_pin.sym} -280 130 0 1 {name=l21 lab=xp}
C {lab_pin.sym} -320 100 0 0 {name=l22 lab=outp}
C {lab_pin.sym} -280 100 0 1 {name=l23 lab=avss}
T {M3: latch nfet, 1/0.15: regeneration gm; small to keep output cap low} -170 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l24 lab=outp}
C {lab_pin.sym} 320 130 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 320 100 0 1 {name=l27 lab=avss}
T {M4: latch nfet, 1/0.15: matched copy of M3} 430 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -50 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l28 lab=avdd}
C {lab_pin.sym} -280 -20 0 1 {name=l29 lab=outn}
C {lab_pin.sym} -320 -50 0 0 {name=l30 lab=outp}
C {lab_pin.sym} -280 -50 0 1 {name=l31 lab=avdd}
T {M5: latch pfet, 1/0.15: restores the winning output to avdd} -170 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -50 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l32 lab=avdd}
C {lab_pin.sym} 320 -20 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 280 -50 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 320 -50 0 1 {name=l35 lab=avdd}
T {M6: latch pfet, 1/0.15: matched copy of M5} 430 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -50 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -80 0 1 {name=l36 lab=avdd}
C {lab_pin.sym} -680 -20 0 1 {name=l37 lab=outn}
C {lab_pin.sym} -720 -50 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -680 -50 0 1 {name=l39 lab=avdd}
T {M7: reset outn, 0.5/0.15: precharge in << 50 ns, little load} -570 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -50 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l40 lab=avdd}
C {lab_pin.sym} 720 -20 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 680 -50 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 720 -50 0 1 {name=l43 lab=avdd}
T {M8: reset outp, 0.5/0.15: as M7} 830 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 150 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 120 0 1 {name=l44 lab=avdd}
C {lab_pin.sym} -680 180 0 1 {name=l45 lab=xp}
C {lab_pin.sym} -720 150 0 0 {name=l46 lab=clk}
C {lab_pin.sym} -680 150 0 1 {name=l47 lab=avdd}
T {M9: reset xp, 0.5/0.15: no memory of the last decision} -570 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l48 lab=avdd}
C {lab_pin.sym} 720 180 0 1 {name=l49 lab=xn}
C {lab_pin.sym} 680 150 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 720 150 0 1 {name=l51 lab=avdd}
T {M10: reset xn, 0.5/0.15: as M9} 830 140 0 0 0.2 0.2 {}
