v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {testbranch: 1.25 uA cascoded PMOS mirror (test current), steering to sum/dump, release switch} -600 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=itest}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ibp_test}
C {iopin.sym} -400 160 0 0 {name=p5 lab=sum}
C {iopin.sym} -400 200 0 0 {name=p6 lab=dump}
C {iopin.sym} -400 240 0 0 {name=p7 lab=iin}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vref}
C {ipin.sym} -400 320 0 0 {name=p9 lab=tm}
C {ipin.sym} -400 360 0 0 {name=p10 lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=13 W=13 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=y1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vgp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {mirror input: W/L 13/13 (169 um2): 0.4% sigma a device (85 um2 gave 0.58%)} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1c L=0.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=y1}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=itest}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=vgp}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=avdd}
T {cascode, gate on vgp: wide, Vsg 0.2 to 0.3 V below MP1's, that is MP1's Vsd} 60 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP2 L=13 W=13 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 20 430 0 1 {name=l10 lab=y2}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=vgp}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=avdd}
T {mirror output: as MP1, same Vsd through the same cascode} 60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2c L=0.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=y2}
C {lab_pin.sym} 20 630 0 1 {name=l14 lab=tbo}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=vgp}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MSF L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 20 830 0 1 {name=l18 lab=vgp}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=itest}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=avss}
T {level shift: lvt follower, itest = vgp + 0.45..0.57 V (R7)} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MCit L=15 W=15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 20 1030 0 1 {name=l22 lab=avdd}
C {lab_pin.sym} -20 1000 0 0 {name=l23 lab=itest}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=avdd}
T {itest compensation: MOS cap about 1.8 pF, dominant pole of the follower loop} 60 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MPb L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 20 1230 0 1 {name=l26 lab=ibp_test}
C {lab_pin.sym} -20 1200 0 0 {name=l27 lab=ibp_test}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=avdd}
T {lvt diode for ibp_test: node near 0.9 V at ss_cold, leg compliance} 60 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MPbo L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 20 1430 0 1 {name=l30 lab=vk}
C {lab_pin.sym} -20 1400 0 0 {name=l31 lab=ibp_test}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=avdd}
T {half copy: 0.625 uA} 60 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNd L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=vk}
C {lab_pin.sym} 20 1630 0 1 {name=l34 lab=avss}
C {lab_pin.sym} -20 1600 0 0 {name=l35 lab=vk}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=avss}
T {NMOS diode for the follower's sink} 60 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNk L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=vgp}
C {lab_pin.sym} 20 1830 0 1 {name=l38 lab=avss}
C {lab_pin.sym} -20 1800 0 0 {name=l39 lab=vk}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=avss}
T {follower sink 0.625 uA: works down to 0.15 V (vgp 0.3 V at ss_cold)} 60 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MSs L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=tbo}
C {lab_pin.sym} 20 2030 0 1 {name=l42 lab=sum}
C {lab_pin.sym} -20 2000 0 0 {name=l43 lab=tmb}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=avdd}
T {test steering to sum (tm=1): lvt PMOS, Vsg = tbo (1 V and up); an NMOS at 0.9 V is off at ss_cold} 60 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MSd L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=tbo}
C {lab_pin.sym} 20 2230 0 1 {name=l46 lab=dump}
C {lab_pin.sym} -20 2200 0 0 {name=l47 lab=tm}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=avdd}
T {test steering to dump (tm=0)} 60 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MI1p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} 420 30 0 1 {name=l50 lab=tmb}
C {lab_pin.sym} 380 0 0 0 {name=l51 lab=tm}
C {lab_pin.sym} 420 0 0 1 {name=l52 lab=avdd}
T {tmb inverter} 460 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l53 lab=tmb}
C {lab_pin.sym} 420 230 0 1 {name=l54 lab=avss}
C {lab_pin.sym} 380 200 0 0 {name=l55 lab=tm}
C {lab_pin.sym} 420 200 0 1 {name=l56 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MNRp1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l57 lab=avdd}
C {lab_pin.sym} 420 430 0 1 {name=l58 lab=nr1}
C {lab_pin.sym} 380 400 0 0 {name=l59 lab=tm}
C {lab_pin.sym} 420 400 0 1 {name=l60 lab=avdd}
T {rel = nor(tm, rst)} 460 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MNRp2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l61 lab=nr1}
C {lab_pin.sym} 420 630 0 1 {name=l62 lab=rel}
C {lab_pin.sym} 380 600 0 0 {name=l63 lab=rst}
C {lab_pin.sym} 420 600 0 1 {name=l64 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNRn1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l65 lab=rel}
C {lab_pin.sym} 420 830 0 1 {name=l66 lab=avss}
C {lab_pin.sym} 380 800 0 0 {name=l67 lab=tm}
C {lab_pin.sym} 420 800 0 1 {name=l68 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNRn2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l69 lab=rel}
C {lab_pin.sym} 420 1030 0 1 {name=l70 lab=avss}
C {lab_pin.sym} 380 1000 0 0 {name=l71 lab=rst}
C {lab_pin.sym} 420 1000 0 1 {name=l72 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MI2p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l73 lab=avdd}
C {lab_pin.sym} 420 1230 0 1 {name=l74 lab=relb}
C {lab_pin.sym} 380 1200 0 0 {name=l75 lab=rel}
C {lab_pin.sym} 420 1200 0 1 {name=l76 lab=avdd}
T {relb inverter} 460 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MI2n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l77 lab=relb}
C {lab_pin.sym} 420 1430 0 1 {name=l78 lab=avss}
C {lab_pin.sym} 380 1400 0 0 {name=l79 lab=rel}
C {lab_pin.sym} 420 1400 0 1 {name=l80 lab=avss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MRn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l81 lab=iin}
C {lab_pin.sym} 420 1630 0 1 {name=l82 lab=sum}
C {lab_pin.sym} 380 1600 0 0 {name=l83 lab=rel}
C {lab_pin.sym} 420 1600 0 1 {name=l84 lab=avss}
T {release TG: lvt pair conducts at 0.9 V at ss_cold} 460 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MRp L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l85 lab=sum}
C {lab_pin.sym} 420 1830 0 1 {name=l86 lab=iin}
C {lab_pin.sym} 380 1800 0 0 {name=l87 lab=relb}
C {lab_pin.sym} 420 1800 0 1 {name=l88 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2000 0 0 {name=MKn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l89 lab=iin}
C {lab_pin.sym} 420 2030 0 1 {name=l90 lab=vref}
C {lab_pin.sym} 380 2000 0 0 {name=l91 lab=relb}
C {lab_pin.sym} 420 2000 0 1 {name=l92 lab=avss}
T {park TG: iin on vref while released is off} 460 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2200 0 0 {name=MKp L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l93 lab=vref}
C {lab_pin.sym} 420 2230 0 1 {name=l94 lab=iin}
C {lab_pin.sym} 380 2200 0 0 {name=l95 lab=rel}
C {lab_pin.sym} 420 2200 0 1 {name=l96 lab=avdd}
