v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: single-ended folded cascode integrator OTA (Alacount)} -900 -1000 0 0 0.50 0.50 {}
T {Design currents: tail 25 uA (5 x ibn), folding sources 25 uA each (5 x ibp), cascode branches 12.5 uA,} -900 -950 0 0 0.30 0.30 {}
T {vbpc leg 2.5 uA, vbnc leg 2.5 uA (ibp / 2), ibp diode 5 uA. From avdd: 2 x 25 + 5 + 2.5 + 2.5 = 60 uA design (less in fact: CLM).} -900 -920 0 0 0.30 0.30 {}
T {Measured at tt (benches/blocks/ota_op.sp): tail 23.8, folding 23.9 each, cascode branches 12.0, vbpc leg 3.3, vbnc leg 2.5, avdd 58.6 uA.} -860 -860 0 0 0.30 0.30 {}
T {Not self-biased: every current is a copy of ibp (sunk by the bias block) or ibn (sourced by it).} -900 -890 0 0 0.30 0.30 {}
C {iopin.sym} -900 -800 0 0 {name=p1 lab=avdd}
C {iopin.sym} -900 -760 0 0 {name=p2 lab=avss}
C {ipin.sym} -900 -720 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 -680 0 0 {name=p4 lab=inn}
C {opin.sym} -900 -640 0 0 {name=p5 lab=out}
C {iopin.sym} -900 -600 0 0 {name=p6 lab=ibp}
C {iopin.sym} -900 -560 0 0 {name=p7 lab=ibn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -500 0 0 {name=MPD1 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -530 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -580 -470 0 1 {name=l2 lab=ibp}
C {lab_pin.sym} -620 -500 0 0 {name=l3 lab=ibp}
C {lab_pin.sym} -580 -500 0 1 {name=l4 lab=avdd}
T {ibp diode, 2 units lvt 8/2 (2.5 uA each): lvt keeps Vsg near 0.8 V at ss -40 C, so ibp stays above 0.5 V} -510 -525 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -380 0 0 {name=MPD2 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -410 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} -580 -350 0 1 {name=l6 lab=ibp}
C {lab_pin.sym} -620 -380 0 0 {name=l7 lab=ibp}
C {lab_pin.sym} -580 -380 0 1 {name=l8 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -260 0 0 {name=MPBN L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -290 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} -580 -230 0 1 {name=l10 lab=vbnc}
C {lab_pin.sym} -620 -260 0 0 {name=l11 lab=ibp}
C {lab_pin.sym} -580 -260 0 1 {name=l12 lab=avdd}
T {vbnc leg source, 1 unit: 2.5 uA} -510 -285 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -620 0 0 {name=MPF1a L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -650 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} -180 -590 0 1 {name=l14 lab=f1}
C {lab_pin.sym} -220 -620 0 0 {name=l15 lab=ibp}
C {lab_pin.sym} -180 -620 0 1 {name=l16 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -480 0 0 {name=MPF2a L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -510 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} -180 -450 0 1 {name=l18 lab=f2}
C {lab_pin.sym} -220 -480 0 0 {name=l19 lab=ibp}
C {lab_pin.sym} -180 -480 0 1 {name=l20 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -620 0 0 {name=MPF1b L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -40 -650 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} -40 -590 0 1 {name=l22 lab=f1}
C {lab_pin.sym} -80 -620 0 0 {name=l23 lab=ibp}
C {lab_pin.sym} -40 -620 0 1 {name=l24 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -480 0 0 {name=MPF2b L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -40 -510 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} -40 -450 0 1 {name=l26 lab=f2}
C {lab_pin.sym} -80 -480 0 0 {name=l27 lab=ibp}
C {lab_pin.sym} -40 -480 0 1 {name=l28 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -620 0 0 {name=MPF1c L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -650 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 100 -590 0 1 {name=l30 lab=f1}
C {lab_pin.sym} 60 -620 0 0 {name=l31 lab=ibp}
C {lab_pin.sym} 100 -620 0 1 {name=l32 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -480 0 0 {name=MPF2c L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -510 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 100 -450 0 1 {name=l34 lab=f2}
C {lab_pin.sym} 60 -480 0 0 {name=l35 lab=ibp}
C {lab_pin.sym} 100 -480 0 1 {name=l36 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -620 0 0 {name=MPF1d L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -650 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 240 -590 0 1 {name=l38 lab=f1}
C {lab_pin.sym} 200 -620 0 0 {name=l39 lab=ibp}
C {lab_pin.sym} 240 -620 0 1 {name=l40 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -480 0 0 {name=MPF2d L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -510 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} 240 -450 0 1 {name=l42 lab=f2}
C {lab_pin.sym} 200 -480 0 0 {name=l43 lab=ibp}
C {lab_pin.sym} 240 -480 0 1 {name=l44 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -620 0 0 {name=MPF1e L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -650 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} 380 -590 0 1 {name=l46 lab=f1}
C {lab_pin.sym} 340 -620 0 0 {name=l47 lab=ibp}
C {lab_pin.sym} 380 -620 0 1 {name=l48 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -480 0 0 {name=MPF2e L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -510 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} 380 -450 0 1 {name=l50 lab=f2}
C {lab_pin.sym} 340 -480 0 0 {name=l51 lab=ibp}
C {lab_pin.sym} 380 -480 0 1 {name=l52 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -620 0 0 {name=MPF1f L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -650 0 1 {name=l53 lab=avdd}
C {lab_pin.sym} 520 -590 0 1 {name=l54 lab=f1}
C {lab_pin.sym} 480 -620 0 0 {name=l55 lab=ibp}
C {lab_pin.sym} 520 -620 0 1 {name=l56 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -480 0 0 {name=MPF2f L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -510 0 1 {name=l57 lab=avdd}
C {lab_pin.sym} 520 -450 0 1 {name=l58 lab=f2}
C {lab_pin.sym} 480 -480 0 0 {name=l59 lab=ibp}
C {lab_pin.sym} 520 -480 0 1 {name=l60 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -620 0 0 {name=MPF1g L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -650 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 660 -590 0 1 {name=l62 lab=f1}
C {lab_pin.sym} 620 -620 0 0 {name=l63 lab=ibp}
C {lab_pin.sym} 660 -620 0 1 {name=l64 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -480 0 0 {name=MPF2g L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -510 0 1 {name=l65 lab=avdd}
C {lab_pin.sym} 660 -450 0 1 {name=l66 lab=f2}
C {lab_pin.sym} 620 -480 0 0 {name=l67 lab=ibp}
C {lab_pin.sym} 660 -480 0 1 {name=l68 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -620 0 0 {name=MPF1h L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -650 0 1 {name=l69 lab=avdd}
C {lab_pin.sym} 800 -590 0 1 {name=l70 lab=f1}
C {lab_pin.sym} 760 -620 0 0 {name=l71 lab=ibp}
C {lab_pin.sym} 800 -620 0 1 {name=l72 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -480 0 0 {name=MPF2h L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -510 0 1 {name=l73 lab=avdd}
C {lab_pin.sym} 800 -450 0 1 {name=l74 lab=f2}
C {lab_pin.sym} 760 -480 0 0 {name=l75 lab=ibp}
C {lab_pin.sym} 800 -480 0 1 {name=l76 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -620 0 0 {name=MPF1i L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -650 0 1 {name=l77 lab=avdd}
C {lab_pin.sym} 940 -590 0 1 {name=l78 lab=f1}
C {lab_pin.sym} 900 -620 0 0 {name=l79 lab=ibp}
C {lab_pin.sym} 940 -620 0 1 {name=l80 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -480 0 0 {name=MPF2i L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -510 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} 940 -450 0 1 {name=l82 lab=f2}
C {lab_pin.sym} 900 -480 0 0 {name=l83 lab=ibp}
C {lab_pin.sym} 940 -480 0 1 {name=l84 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -620 0 0 {name=MPF1j L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -650 0 1 {name=l85 lab=avdd}
C {lab_pin.sym} 1080 -590 0 1 {name=l86 lab=f1}
C {lab_pin.sym} 1040 -620 0 0 {name=l87 lab=ibp}
C {lab_pin.sym} 1080 -620 0 1 {name=l88 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -480 0 0 {name=MPF2j L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -510 0 1 {name=l89 lab=avdd}
C {lab_pin.sym} 1080 -450 0 1 {name=l90 lab=f2}
C {lab_pin.sym} 1040 -480 0 0 {name=l91 lab=ibp}
C {lab_pin.sym} 1080 -480 0 1 {name=l92 lab=avdd}
T {MPF1a-j, MPF2a-j: folding sources, 10 units each = 25 uA; L=2 for output resistance (gain), Vds about 0.3 V (vdsat 0.16)} -200 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 0 {name=MPC1 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l93 lab=f1}
C {lab_pin.sym} -180 -270 0 1 {name=l94 lab=m}
C {lab_pin.sym} -220 -300 0 0 {name=l95 lab=vbpc}
C {lab_pin.sym} -180 -300 0 1 {name=l96 lab=avdd}
T {PMOS cascodes lvt 10/1: 12.5 uA, gm/gds near 75; vdsat 0.15 V} -110 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MPC2 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l97 lab=f2}
C {lab_pin.sym} 520 -270 0 1 {name=l98 lab=out}
C {lab_pin.sym} 480 -300 0 0 {name=l99 lab=vbpc}
C {lab_pin.sym} 520 -300 0 1 {name=l100 lab=avdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -60 0 0 {name=MN1 L=0.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -90 0 1 {name=l101 lab=f1}
C {lab_pin.sym} -180 -30 0 1 {name=l102 lab=tail}
C {lab_pin.sym} -220 -60 0 0 {name=l103 lab=inp}
C {lab_pin.sym} -180 -60 0 1 {name=l104 lab=avss}
T {input pair lvt 20/0.5: 12.5 uA each, near weak inversion, gm about 0.27 mS; source near 0.33 V at vref 0.9 V} -110 -85 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -60 0 0 {name=MN2 L=0.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l105 lab=f2}
C {lab_pin.sym} 520 -30 0 1 {name=l106 lab=tail}
C {lab_pin.sym} 480 -60 0 0 {name=l107 lab=inn}
C {lab_pin.sym} 520 -60 0 1 {name=l108 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MNTa L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l109 lab=tail}
C {lab_pin.sym} -180 130 0 1 {name=l110 lab=avss}
C {lab_pin.sym} -220 100 0 0 {name=l111 lab=ibn}
C {lab_pin.sym} -180 100 0 1 {name=l112 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} -60 100 0 0 {name=MNTb L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 70 0 1 {name=l113 lab=tail}
C {lab_pin.sym} -40 130 0 1 {name=l114 lab=avss}
C {lab_pin.sym} -80 100 0 0 {name=l115 lab=ibn}
C {lab_pin.sym} -40 100 0 1 {name=l116 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 80 100 0 0 {name=MNTc L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l117 lab=tail}
C {lab_pin.sym} 100 130 0 1 {name=l118 lab=avss}
C {lab_pin.sym} 60 100 0 0 {name=l119 lab=ibn}
C {lab_pin.sym} 100 100 0 1 {name=l120 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 220 100 0 0 {name=MNTd L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 70 0 1 {name=l121 lab=tail}
C {lab_pin.sym} 240 130 0 1 {name=l122 lab=avss}
C {lab_pin.sym} 200 100 0 0 {name=l123 lab=ibn}
C {lab_pin.sym} 240 100 0 1 {name=l124 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 360 100 0 0 {name=MNTe L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l125 lab=tail}
C {lab_pin.sym} 380 130 0 1 {name=l126 lab=avss}
C {lab_pin.sym} 340 100 0 0 {name=l127 lab=ibn}
C {lab_pin.sym} 380 100 0 1 {name=l128 lab=avss}
T {MNTa-e: tail, 5 NMOS units 3/1 (5 uA each) = 25 uA, vdsat 0.11 V against Vds 0.28 V at ss -40 C} -200 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 100 0 0 {name=MNB L=1 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 70 0 1 {name=l129 lab=ibn}
C {lab_pin.sym} -580 130 0 1 {name=l130 lab=avss}
C {lab_pin.sym} -620 100 0 0 {name=l131 lab=ibn}
C {lab_pin.sym} -580 100 0 1 {name=l132 lab=avss}
T {ibn diode, 1 unit 3/1 (5 uA)} -510 75 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 240 0 0 {name=MNBP L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 210 0 1 {name=l133 lab=vbpc}
C {lab_pin.sym} -580 270 0 1 {name=l134 lab=avss}
C {lab_pin.sym} -620 240 0 0 {name=l135 lab=ibn}
C {lab_pin.sym} -580 240 0 1 {name=l136 lab=avss}
T {vbpc leg sink 3/2: about 2.5 uA (half a unit by length; a bias leg, not a matched copy)} -510 215 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=MNC1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l137 lab=m}
C {lab_pin.sym} -180 330 0 1 {name=l138 lab=s1}
C {lab_pin.sym} -220 300 0 0 {name=l139 lab=vbnc}
C {lab_pin.sym} -180 300 0 1 {name=l140 lab=avss}
T {NMOS cascodes 4/0.5: 12.5 uA} -110 275 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNC2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l141 lab=out}
C {lab_pin.sym} 520 330 0 1 {name=l142 lab=s2}
C {lab_pin.sym} 480 300 0 0 {name=l143 lab=vbnc}
C {lab_pin.sym} 520 300 0 1 {name=l144 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} -200 440 0 0 {name=MNM1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 410 0 1 {name=l145 lab=s1}
C {lab_pin.sym} -180 470 0 1 {name=l146 lab=avss}
C {lab_pin.sym} -220 440 0 0 {name=l147 lab=m}
C {lab_pin.sym} -180 440 0 1 {name=l148 lab=avss}
T {mirror 4/1: gates on m (wide-swing); Vds about 0.28 V, vdsat 0.12 V} -110 415 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 440 0 0 {name=MNM2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 410 0 1 {name=l149 lab=s2}
C {lab_pin.sym} 520 470 0 1 {name=l150 lab=avss}
C {lab_pin.sym} 480 440 0 0 {name=l151 lab=m}
C {lab_pin.sym} 520 440 0 1 {name=l152 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -200 0 0 {name=MPBT L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -230 0 1 {name=l153 lab=avdd}
C {lab_pin.sym} -980 -170 0 1 {name=l154 lab=xp}
C {lab_pin.sym} -1020 -200 0 0 {name=l155 lab=vbpc}
C {lab_pin.sym} -980 -200 0 1 {name=l156 lab=avdd}
T {vbpc stack top 1/2 (triode): copies the folding source Vds, about 0.3 V} -910 -225 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -80 0 0 {name=MPBD L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -110 0 1 {name=l157 lab=xp}
C {lab_pin.sym} -980 -50 0 1 {name=l158 lab=vbpc}
C {lab_pin.sym} -1020 -80 0 0 {name=l159 lab=vbpc}
C {lab_pin.sym} -980 -80 0 1 {name=l160 lab=avdd}
T {vbpc diode 10/1, as the PMOS cascode} -910 -105 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 140 0 0 {name=MNBD L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 110 0 1 {name=l161 lab=vbnc}
C {lab_pin.sym} -980 170 0 1 {name=l162 lab=xn}
C {lab_pin.sym} -1020 140 0 0 {name=l163 lab=vbnc}
C {lab_pin.sym} -980 140 0 1 {name=l164 lab=avss}
T {vbnc diode 1.5/0.5: near the NMOS cascode density} -910 115 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 260 0 0 {name=MNBT L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 230 0 1 {name=l165 lab=xn}
C {lab_pin.sym} -980 290 0 1 {name=l166 lab=avss}
C {lab_pin.sym} -1020 260 0 0 {name=l167 lab=vbnc}
C {lab_pin.sym} -980 260 0 1 {name=l168 lab=avss}
T {vbnc stack bottom 1/8 (triode): mirror Vds about 0.28 V} -910 235 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l169 lab=out}
C {lab_pin.sym} 1000 330 0 1 {name=l170 lab=avss}
T {CC 16x16 um MIM, about 0.52 pF: holds 60 deg in test mode and reset (beta near 1, 0.3 pF at inn)} 1060 275 0 0 0.25 0.25 {}
