v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac: never-off 10 uA DAC with 1/32-unit trim and a steering pair} 100 -900 0 0 0.5 0.5 {}
T {Units of 1.25 uA on vgn and vcn, each its own instance: master 8 (iref, a diode through its cascodes), test 1, output 7, fine cell 2.
The fine cell's drain xf is split by 64 cascode fingers of 1/32 unit: 24 to iout, 8/4/2/1 to iout or dump by trim3..trim0, 25 to dump.
Code 8 (1000b) gives exactly 8 units. q = 1 steers iout into sum, q = 0 into dump, so the current never turns off.
Dummies are a layout matter and are not drawn. Bodies: NMOS on avss, PMOS on avdd.} 100 -840 0 0 0.25 0.25 {}
T {Rb: 10 uA through about 25 kohm lifts the iref pin,
and with it vcn, over vgn by the mirrors' Vds.
Rvcn: vcn filter without DC current, about 4 MHz with MCcn.
MCgn, MCcn: MOS caps 10/10 (100 um2), about 0.9 pF.} 100 -680 0 0 0.2 0.2 {}
T {Every unit is built as the master. Cascode 8/2 nf 2 in weak inversion, Vdsat near 0.1 V.
nfet 4/16 (64 um2) with 0.4 mV sigma Vth, 0.15% of 1.25 uA under 0.2 V of degeneration.
160 kohm (0.35 x 160, 56 um2) with 0.2 V at 1.25 uA, 0.28% sigma.
The fine cell is two units (MNfa, MNfb), each with its own resistor, drains joined.} 100 340 0 0 0.2 0.2 {}
T {Fingers 1/4, each its own instance, since nf or wide devices do not split exactly:
1.8 mV sigma, 0.08% FS split error. MCfo: 24 fixed to iout. MCfb3..MCfb0: 8, 4, 2
and 1 to iout or dump by trim3..trim0. MCfd: 25 always to dump.} 1280 340 0 0 0.2 0.2 {}
T {One slice a trim bit. MTo, MTd: lvt 1/0.15, at most
0.31 uA, Vds of mV. MIp, MIn: inverter 0.84 / 0.42.} 2430 340 0 0 0.2 0.2 {}
T {MSs, MSd: lvt 4/0.15. The small drop at ss_cold keeps iout
near dump, so the fingers to iout and to dump split evenly.
MDsp, MDdp: 1/0.15, fast rise. MDsn, MDdn: 0.42/0.5, slow fall,
so the switch turning on leads and both are never off together.} 2450 -720 0 0 0.2 0.2 {}
T {master} 440 260 0 0 0.3 0.3 {}
T {test} 820 260 0 0 0.3 0.3 {}
T {output} 1000 260 0 0 0.3 0.3 {}
T {fine cell} 1230 260 0 0 0.3 0.3 {}
T {fine-cell fingers, 64 of 1/32 unit} 1600 -280 0 0 0.3 0.3 {}
T {trim switches} 2430 260 0 0 0.3 0.3 {}
T {steering} 2700 -620 0 0 0.3 0.3 {}
N 100 -380 500 -380 {lab=iref}
N 300 -340 300 -380 {lab=iref}
N 500 -340 500 -380 {lab=iref}
N 300 -280 300 20 {lab=vcn}
N 300 -100 460 -100 {lab=vcn}
N 300 -200 380 -200 {lab=vcn}
N 500 -280 500 -130 {lab=vgn}
N 500 -220 580 -220 {lab=vgn}
N 580 -220 700 -220 {lab=vgn}
N 700 -220 760 -220 {lab=vgn}
N 700 -220 700 -140 {lab=vgn}
N 580 -220 580 20 {lab=vgn}
N 580 20 540 20 {lab=vgn}
N 730 -100 730 240 {lab=avss}
N 670 -100 670 240 {lab=avss}
N 330 60 330 240 {lab=avss}
N 270 60 270 240 {lab=avss}
N 500 -70 500 -10 {lab=xm[1..8]}
N 500 50 500 120 {lab=sm[1..8]}
N 500 180 500 240 {lab=avss}
N 480 150 480 240 {lab=avss}
N 860 -130 860 -300 {lab=itest}
N 860 -70 860 -10 {lab=xt1}
N 860 50 860 120 {lab=st1}
N 860 180 860 240 {lab=avss}
N 840 150 840 240 {lab=avss}
N 1060 -130 1060 -200 {lab=iout}
N 1060 -70 1060 -10 {lab=xo[1..7]}
N 1060 50 1060 120 {lab=so[1..7]}
N 1060 180 1060 240 {lab=avss}
N 1040 150 1040 240 {lab=avss}
N 1300 -130 1300 -200 {lab=iout}
N 1300 -70 1300 -10 {lab=xf}
N 1300 50 1300 120 {lab=sfa,sfb}
N 1300 180 1300 240 {lab=avss}
N 1280 150 1280 240 {lab=avss}
N 1300 -40 2150 -40 {lab=xf}
N 1470 -70 1470 -40 {lab=xf}
N 1640 -70 1640 -40 {lab=xf}
N 1810 -70 1810 -40 {lab=xf}
N 1980 -70 1980 -40 {lab=xf}
N 2150 -70 2150 -40 {lab=xf}
N 1470 -130 1470 -160 {lab=t3}
N 1640 -130 1640 -160 {lab=t2}
N 1810 -130 1810 -160 {lab=t1}
N 1980 -130 1980 -160 {lab=t0}
N 2150 -130 2150 -160 {lab=dump}
N 1060 -200 2750 -200 {lab=iout}
N 2450 -130 2450 -200 {lab=iout}
N 2650 -130 2650 -160 {lab=dump}
N 2450 -70 2450 -40 {lab=t[3..0]}
N 2450 -40 2650 -40 {lab=t[3..0]}
N 2650 -40 2650 -70 {lab=t[3..0]}
N 2890 -60 2890 60 {lab=trim[3..0]}
N 2890 0 2950 0 {lab=trim[3..0]}
N 2850 -30 2850 30 {lab=trimb[3..0]}
N 2850 0 2730 0 {lab=trimb[3..0]}
N 2730 0 2730 -100 {lab=trimb[3..0]}
N 2730 -100 2690 -100 {lab=trimb[3..0]}
N 2850 90 2850 240 {lab=avss}
N 2750 -330 2750 -200 {lab=iout}
N 2950 -330 2950 -240 {lab=iout}
N 2950 -240 2750 -240 {lab=iout}
N 2510 -420 2510 -300 {lab=qb}
N 2450 -360 2510 -360 {lab=qb}
N 2550 -390 2550 -330 {lab=gs}
N 2550 -360 2710 -360 {lab=gs}
N 3190 -420 3190 -300 {lab=q}
N 3190 -360 3250 -360 {lab=q}
N 3150 -390 3150 -330 {lab=gd}
N 3150 -360 2990 -360 {lab=gd}
N 2750 -390 2750 -480 {lab=sum}
N 2950 -390 2950 -480 {lab=dump}
N 2550 -560 3250 -560 {lab=avdd}
N 2550 -450 2550 -560 {lab=avdd}
N 3150 -450 3150 -560 {lab=avdd}
N 270 240 3250 240 {lab=avss}
C {iopin.sym} 3250 -560 0 0 {name=p1 lab=avdd}
C {iopin.sym} 3250 240 0 0 {name=p2 lab=avss}
C {ipin.sym} 100 -380 0 0 {name=p3 lab=iref}
C {opin.sym} 760 -220 0 0 {name=p4 lab=vgn}
C {opin.sym} 380 -200 0 0 {name=p5 lab=vcn}
C {iopin.sym} 2750 -480 0 0 {name=p6 lab=sum}
C {iopin.sym} 2950 -480 0 0 {name=p7 lab=dump}
C {ipin.sym} 3250 -360 0 1 {name=p8 lab=q}
C {ipin.sym} 2450 -360 0 0 {name=p9 lab=qb}
C {ipin.sym} 3100 40 0 0 {name=p10 lab=trim3}
C {ipin.sym} 3100 80 0 0 {name=p11 lab=trim2}
C {ipin.sym} 3100 120 0 0 {name=p12 lab=trim1}
C {ipin.sym} 3100 160 0 0 {name=p13 lab=trim0}
C {opin.sym} 860 -300 0 0 {name=p14 lab=itest}
C {lab_pin.sym} 280 -310 0 0 {name=l1 lab=avss}
C {lab_pin.sym} 480 -310 0 0 {name=l2 lab=avss}
C {lab_pin.sym} 820 -100 0 0 {name=l7 lab=vcn}
C {lab_pin.sym} 820 20 0 0 {name=l8 lab=vgn}
C {lab_pin.sym} 1020 -100 0 0 {name=l9 lab=vcn}
C {lab_pin.sym} 1020 20 0 0 {name=l10 lab=vgn}
C {lab_pin.sym} 1260 20 0 0 {name=l11 lab=vgn}
C {lab_pin.sym} 1260 -100 0 0 {name=l12 lab=vcn}
C {lab_pin.sym} 1430 -100 0 0 {name=l13 lab=vcn}
C {lab_pin.sym} 1600 -100 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 1770 -100 0 0 {name=l15 lab=vcn}
C {lab_pin.sym} 1940 -100 0 0 {name=l16 lab=vcn}
C {lab_pin.sym} 2110 -100 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 1470 -160 0 1 {name=l18 lab=t3}
C {lab_pin.sym} 1640 -160 0 1 {name=l19 lab=t2}
C {lab_pin.sym} 1810 -160 0 1 {name=l20 lab=t1}
C {lab_pin.sym} 1980 -160 0 1 {name=l21 lab=t0}
C {lab_pin.sym} 2150 -160 0 1 {name=l22 lab=dump}
C {lab_pin.sym} 2410 -100 0 0 {name=l23 lab=trim[3..0]}
C {lab_pin.sym} 2650 -160 0 1 {name=l24 lab=dump}
C {lab_pin.sym} 2950 0 0 1 {name=l25 lab=trim[3..0]}
N 2850 -90 2850 -130 {lab=avdd}
C {lab_pin.sym} 2850 -130 0 1 {name=l26 lab=avdd}
C {lab_pin.sym} 2550 -270 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 3150 -270 0 0 {name=l28 lab=avss}
C {lab_wire.sym} 500 -40 0 0 {name=l29 lab=xm[1..8]}
C {lab_wire.sym} 500 90 0 0 {name=l30 lab=sm[1..8]}
C {lab_wire.sym} 860 -40 0 0 {name=l31 lab=xt1}
C {lab_wire.sym} 860 90 0 0 {name=l32 lab=st1}
C {lab_wire.sym} 1060 -40 0 0 {name=l33 lab=xo[1..7]}
C {lab_wire.sym} 1060 90 0 0 {name=l34 lab=so[1..7]}
C {lab_wire.sym} 1300 90 0 0 {name=l35 lab=sfa,sfb}
C {lab_wire.sym} 1400 -40 0 0 {name=l36 lab=xf}
C {lab_wire.sym} 1180 -200 0 0 {name=l37 lab=iout}
C {lab_wire.sym} 2550 -40 0 0 {name=l38 lab=t[3..0]}
C {lab_wire.sym} 2800 0 0 0 {name=l39 lab=trimb[3..0]}
C {lab_wire.sym} 2630 -360 0 0 {name=l40 lab=gs}
C {lab_wire.sym} 3070 -360 0 0 {name=l41 lab=gd}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -310 0 0 {name=Rvcn L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -310 0 0 {name=Rb L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 300 40 1 0 {name=MCcn L=10 W=10 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -120 1 0 {name=MCgn L=10 W=10 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 -100 0 0 {name=MCm[1..8] L=2 W=8 nf=2 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 520 20 0 1 {name=MNm[1..8] L=16 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 150 0 0 {name=Rm[1..8] L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 840 -100 0 0 {name=MCt1 L=2 W=8 nf=2 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 840 20 0 0 {name=MNt1 L=16 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 150 0 0 {name=Rt1 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 -100 0 0 {name=MCo[1..7] L=2 W=8 nf=2 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 20 0 0 {name=MNo[1..7] L=16 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 150 0 0 {name=Ro[1..7] L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 20 0 0 {name=MNfa,MNfb L=16 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 150 0 0 {name=Rfa,Rfb L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -100 0 0 {name=MCfo_[1..24] L=4 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1450 -100 0 0 {name=MCfb3_[1..8] L=4 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 -100 0 0 {name=MCfb2_[1..4] L=4 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1790 -100 0 0 {name=MCfb1_[1..2] L=4 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 -100 0 0 {name=MCfb0_1 L=4 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2130 -100 0 0 {name=MCfd_[1..25] L=4 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2430 -100 0 0 {name=MTo[3..0] L=0.15 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2670 -100 0 1 {name=MTd[3..0] L=0.15 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2870 -60 0 1 {name=MIp[3..0] L=0.15 W=0.84 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2870 60 0 1 {name=MIn[3..0] L=0.15 W=0.42 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2730 -360 0 0 {name=MSs L=0.15 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2970 -360 0 1 {name=MSd L=0.15 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2530 -420 0 0 {name=MDsp L=0.15 W=1 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2530 -300 0 0 {name=MDsn L=0.5 W=0.42 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3170 -420 0 1 {name=MDdp L=0.15 W=1 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3170 -300 0 1 {name=MDdn L=0.5 W=0.42 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
