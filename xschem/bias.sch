v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: unit copies of the DAC's iref-fed master, 16.25 uA in all} -600 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vgn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ibp_ota}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ibn_ota}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ibp_test}
T {legs copy the DAC unit on vgn/vcn: ibp_ota 4 units (5 uA sunk), ibp_test 1 unit, ibn_ota 4 units into a PMOS turnaround} 0 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNp1 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xp1}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=sp1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vgn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avss}
T {unit: W/L 4/16, 64 um2: 0.4 mV sigma Vth, 0.15% of 1.25 uA under 0.2 V degeneration} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rp1 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=sp1}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=avss}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=avss}
T {160 kohm (W 0.35, L 160, 56 um2): 0.2 V at 1.25 uA, 0.28% sigma} 60 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MCp1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l8 lab=ibp_ota}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=xp1}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 20 400 0 1 {name=l11 lab=avss}
T {cascode W/L 8/2: weak inversion, Vdsat near 0.1 V} 60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNp2 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l12 lab=xp2}
C {lab_pin.sym} 20 630 0 1 {name=l13 lab=sp2}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=vgn}
C {lab_pin.sym} 20 600 0 1 {name=l15 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=Rp2 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l16 lab=sp2}
C {lab_pin.sym} 0 830 0 1 {name=l17 lab=avss}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MCp2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l19 lab=ibp_ota}
C {lab_pin.sym} 20 1030 0 1 {name=l20 lab=xp2}
C {lab_pin.sym} -20 1000 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} 20 1000 0 1 {name=l22 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNp3 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l23 lab=xp3}
C {lab_pin.sym} 20 1230 0 1 {name=l24 lab=sp3}
C {lab_pin.sym} -20 1200 0 0 {name=l25 lab=vgn}
C {lab_pin.sym} 20 1200 0 1 {name=l26 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=Rp3 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 1 {name=l27 lab=sp3}
C {lab_pin.sym} 0 1430 0 1 {name=l28 lab=avss}
C {lab_pin.sym} -20 1400 0 0 {name=l29 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MCp3 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l30 lab=ibp_ota}
C {lab_pin.sym} 20 1630 0 1 {name=l31 lab=xp3}
C {lab_pin.sym} -20 1600 0 0 {name=l32 lab=vcn}
C {lab_pin.sym} 20 1600 0 1 {name=l33 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNp4 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l34 lab=xp4}
C {lab_pin.sym} 20 1830 0 1 {name=l35 lab=sp4}
C {lab_pin.sym} -20 1800 0 0 {name=l36 lab=vgn}
C {lab_pin.sym} 20 1800 0 1 {name=l37 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=Rp4 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 1 {name=l38 lab=sp4}
C {lab_pin.sym} 0 2030 0 1 {name=l39 lab=avss}
C {lab_pin.sym} -20 2000 0 0 {name=l40 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MCp4 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l41 lab=ibp_ota}
C {lab_pin.sym} 20 2230 0 1 {name=l42 lab=xp4}
C {lab_pin.sym} -20 2200 0 0 {name=l43 lab=vcn}
C {lab_pin.sym} 20 2200 0 1 {name=l44 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNt1 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l45 lab=xt1}
C {lab_pin.sym} 420 30 0 1 {name=l46 lab=st1}
C {lab_pin.sym} 380 0 0 0 {name=l47 lab=vgn}
C {lab_pin.sym} 420 0 0 1 {name=l48 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=Rt1 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l49 lab=st1}
C {lab_pin.sym} 400 230 0 1 {name=l50 lab=avss}
C {lab_pin.sym} 380 200 0 0 {name=l51 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MCt1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l52 lab=ibp_test}
C {lab_pin.sym} 420 430 0 1 {name=l53 lab=xt1}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 420 400 0 1 {name=l55 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNn1 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l56 lab=xn1}
C {lab_pin.sym} 420 630 0 1 {name=l57 lab=sn1}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=vgn}
C {lab_pin.sym} 420 600 0 1 {name=l59 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=Rn1 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 1 {name=l60 lab=sn1}
C {lab_pin.sym} 400 830 0 1 {name=l61 lab=avss}
C {lab_pin.sym} 380 800 0 0 {name=l62 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MCn1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l63 lab=pd}
C {lab_pin.sym} 420 1030 0 1 {name=l64 lab=xn1}
C {lab_pin.sym} 380 1000 0 0 {name=l65 lab=vcn}
C {lab_pin.sym} 420 1000 0 1 {name=l66 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNn2 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l67 lab=xn2}
C {lab_pin.sym} 420 1230 0 1 {name=l68 lab=sn2}
C {lab_pin.sym} 380 1200 0 0 {name=l69 lab=vgn}
C {lab_pin.sym} 420 1200 0 1 {name=l70 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 400 1400 0 0 {name=Rn2 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1370 0 1 {name=l71 lab=sn2}
C {lab_pin.sym} 400 1430 0 1 {name=l72 lab=avss}
C {lab_pin.sym} 380 1400 0 0 {name=l73 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MCn2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l74 lab=pd}
C {lab_pin.sym} 420 1630 0 1 {name=l75 lab=xn2}
C {lab_pin.sym} 380 1600 0 0 {name=l76 lab=vcn}
C {lab_pin.sym} 420 1600 0 1 {name=l77 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MNn3 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l78 lab=xn3}
C {lab_pin.sym} 420 1830 0 1 {name=l79 lab=sn3}
C {lab_pin.sym} 380 1800 0 0 {name=l80 lab=vgn}
C {lab_pin.sym} 420 1800 0 1 {name=l81 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 400 2000 0 0 {name=Rn3 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1970 0 1 {name=l82 lab=sn3}
C {lab_pin.sym} 400 2030 0 1 {name=l83 lab=avss}
C {lab_pin.sym} 380 2000 0 0 {name=l84 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=MCn3 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l85 lab=pd}
C {lab_pin.sym} 420 2230 0 1 {name=l86 lab=xn3}
C {lab_pin.sym} 380 2200 0 0 {name=l87 lab=vcn}
C {lab_pin.sym} 420 2200 0 1 {name=l88 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNn4 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l89 lab=xn4}
C {lab_pin.sym} 820 30 0 1 {name=l90 lab=sn4}
C {lab_pin.sym} 780 0 0 0 {name=l91 lab=vgn}
C {lab_pin.sym} 820 0 0 1 {name=l92 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=Rn4 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l93 lab=sn4}
C {lab_pin.sym} 800 230 0 1 {name=l94 lab=avss}
C {lab_pin.sym} 780 200 0 0 {name=l95 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MCn4 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l96 lab=pd}
C {lab_pin.sym} 820 430 0 1 {name=l97 lab=xn4}
C {lab_pin.sym} 780 400 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 820 400 0 1 {name=l99 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MPd L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l100 lab=avdd}
C {lab_pin.sym} 820 630 0 1 {name=l101 lab=pd}
C {lab_pin.sym} 780 600 0 0 {name=l102 lab=pd}
C {lab_pin.sym} 820 600 0 1 {name=l103 lab=avdd}
T {PMOS turnaround diode, 5 uA: lvt W/L 4/4, so that pd stays near 0.8 V for the legs at ss_cold} 860 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MPo L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l104 lab=avdd}
C {lab_pin.sym} 820 830 0 1 {name=l105 lab=ibn_ota}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 820 800 0 1 {name=l107 lab=avdd}
T {sources 5 uA into the OTA's NMOS diode} 860 760 0 0 0.15 0.15 {}
