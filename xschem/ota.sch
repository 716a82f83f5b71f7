v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: folded-cascode integrator OTA} 40 -1000 0 0 0.5 0.5 {}
T {By design: tail 30 uA (6 units of ibn), folding sources 25 uA each (10 units of ibp / 2), cascode branches 10 uA,
vbpc and vbnc legs 2.5 uA each, ibp diode 5 uA, so 60 uA from avdd (less in fact, from channel-length modulation).
The tail flows through the folding sources and adds nothing to the supply current.
Measured at tt (benches/blocks/ota_op.sp): tail 28.6, folding 23.9 each, cascode branches 9.6, vbpc leg 3.3,
vbnc leg 2.5, avdd 58.7 uA. Not self-biased: every current is a copy of ibp (sunk by the bias block) or ibn
(sourced by it). Bodies: NMOS on avss, PMOS on avdd.} 40 -940 0 0 0.25 0.25 {}
N 100 -700 1740 -700 {lab=avdd}
N 100 -630 100 -700 {lab=avdd}
N 260 -630 260 -700 {lab=avdd}
N 440 -630 440 -700 {lab=avdd}
N 960 -630 960 -700 {lab=avdd}
N 1440 -630 1440 -700 {lab=avdd}
N 260 220 1740 220 {lab=avss}
N 260 150 260 220 {lab=avss}
N 440 150 440 220 {lab=avss}
N 600 150 600 220 {lab=avss}
N 960 150 960 220 {lab=avss}
N 1440 150 1440 220 {lab=avss}
N 1640 0 1640 220 {lab=avss}
N 140 -600 220 -600 {lab=ibp}
N 100 -570 100 -520 {lab=ibp}
N 40 -520 180 -520 {lab=ibp}
N 180 -520 180 -600 {lab=ibp}
N 260 -570 260 -30 {lab=vbnc}
N 220 -60 260 -60 {lab=vbnc}
N 220 -60 220 120 {lab=vbnc}
N 260 30 260 90 {lab=xn}
N 440 -570 440 -530 {lab=xp}
N 400 -600 400 -440 {lab=vbpc}
N 400 -440 440 -440 {lab=vbpc}
N 440 -470 440 90 {lab=vbpc}
N 440 -440 920 -440 {lab=vbpc}
N 480 120 560 120 {lab=ibn}
N 600 90 600 60 {lab=ibn}
N 520 60 640 60 {lab=ibn}
N 520 60 520 120 {lab=ibn}
N 960 -570 960 -470 {lab=f1}
N 960 -520 1080 -520 {lab=f1}
N 1080 -520 1080 -370 {lab=f1}
N 1440 -570 1440 -470 {lab=f2}
N 1440 -520 1320 -520 {lab=f2}
N 1320 -520 1320 -370 {lab=f2}
N 1080 -310 1080 -280 {lab=tail}
N 1080 -280 1320 -280 {lab=tail}
N 1320 -280 1320 -310 {lab=tail}
N 1200 -280 1200 -230 {lab=tail}
N 960 -410 960 -30 {lab=m}
N 960 30 960 90 {lab=s1}
N 960 -100 1080 -100 {lab=m}
N 1080 -100 1080 120 {lab=m}
N 1000 120 1400 120 {lab=m}
N 1440 -410 1440 -30 {lab=out}
N 1440 30 1440 90 {lab=s2}
N 1440 -100 1740 -100 {lab=out}
N 1640 -100 1640 -60 {lab=out}
C {iopin.sym} 1740 -700 0 0 {name=p1 lab=avdd}
C {iopin.sym} 1740 220 0 0 {name=p2 lab=avss}
C {ipin.sym} 1040 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} 1360 -340 0 1 {name=p4 lab=inn}
C {opin.sym} 1740 -100 0 0 {name=p5 lab=out}
C {iopin.sym} 40 -520 0 1 {name=p6 lab=ibp}
C {iopin.sym} 640 60 0 0 {name=p7 lab=ibn}
C {lab_pin.sym} 920 -600 0 0 {name=l1 lab=ibp}
C {lab_pin.sym} 1480 -600 0 1 {name=l2 lab=ibp}
C {lab_pin.sym} 1160 -200 0 0 {name=l3 lab=ibn}
C {lab_pin.sym} 1200 -170 0 1 {name=l4 lab=avss}
C {lab_pin.sym} 1480 -440 0 1 {name=l5 lab=vbpc}
C {lab_pin.sym} 920 0 0 0 {name=l6 lab=vbnc}
C {lab_pin.sym} 1480 0 0 1 {name=l7 lab=vbnc}
C {lab_wire.sym} 260 -300 3 0 {name=l8 lab=vbnc}
C {lab_wire.sym} 680 -440 0 0 {name=l9 lab=vbpc}
C {lab_wire.sym} 260 60 3 0 {name=l10 lab=xn}
C {lab_wire.sym} 440 -550 3 0 {name=l11 lab=xp}
C {lab_wire.sym} 1020 -520 0 0 {name=l12 lab=f1}
C {lab_wire.sym} 1380 -520 0 0 {name=l13 lab=f2}
C {lab_wire.sym} 1140 -280 0 0 {name=l14 lab=tail}
C {lab_wire.sym} 1020 -100 0 0 {name=l15 lab=m}
C {lab_wire.sym} 960 60 3 0 {name=l16 lab=s1}
C {lab_wire.sym} 1440 60 3 0 {name=l17 lab=s2}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 120 -600 0 1 {name=MPD[1..2] L=2 W=16 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 240 -600 0 0 {name=MPBN L=2 W=16 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 0 0 0 {name=MNBD L=0.5 W=1.5 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 240 120 0 0 {name=MNBT L=8 W=1 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 420 -600 0 0 {name=MPBT L=2 W=2.5 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 420 -500 0 0 {name=MPBD L=1 W=10 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 460 120 0 1 {name=MNBP L=2 W=3 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 120 0 0 {name=MNB L=1 W=3 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 940 -600 0 0 {name=MPF1a,MPF1b,MPF1c,MPF1d,MPF1e,MPF1f,MPF1g,MPF1h,MPF1i,MPF1j L=2 W=16 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1460 -600 0 1 {name=MPF2a,MPF2b,MPF2c,MPF2d,MPF2e,MPF2f,MPF2g,MPF2h,MPF2i,MPF2j L=2 W=16 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 940 -440 0 0 {name=MPC1 L=1 W=40 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1460 -440 0 1 {name=MPC2 L=1 W=40 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1060 -340 0 0 {name=MN1 L=0.5 W=20 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1340 -340 0 1 {name=MN2 L=0.5 W=20 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 -200 0 0 {name=MNTa,MNTb,MNTc,MNTd,MNTe,MNTf L=1 W=3 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 940 0 0 0 {name=MNC1 L=0.5 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1460 0 0 1 {name=MNC2 L=0.5 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 980 120 0 1 {name=MNM1 L=1 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 120 0 0 {name=MNM2 L=1 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -30 0 0 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
T {MPF1a-j, MPF2a-j: folding sources, 10 lvt units 16/2 a side (25 uA).
L = 2 for output resistance (gain). W = 16 for a vdsat of 0.145 V at ff 85 C
(0.19 V at 8/2), which the upper swing at 1.62 V needs.} 1900 -640 0 0 0.2 0.2 {}
T {MPC1, MPC2: lvt cascodes 40/1 at 10 uA, drawn as four 10/1 pieces.
Vdsat 0.12 V at ff 85 C (0.23 V at 10/1): it sets the upper swing edge.} 1900 -470 0 0 0.2 0.2 {}
T {MN1, MN2: lvt pair 20/0.5, 15 uA each near weak inversion,
gm about 0.30 mS. Sources near 0.34 V at vref 0.9 V.} 1900 -370 0 0 0.2 0.2 {}
T {MNTa-f: tail, 6 units 3/1 of 5 uA (30 uA), 5 uA over each folding source.
The cascodes keep 10 uA (16 uA while the OTA sources 12 uA), which buys upper swing.
The OTA can still source or sink 2 x 25 - 30 = 20 uA.} 1900 -230 0 0 0.2 0.2 {}
T {CC: MIM 24 x 24 um, about 1.17 pF. Holds 60 deg in test mode
and reset (beta near 1, 0.3 pF at inn) against the wider
folding units' drain capacitance.} 1900 -120 0 0 0.2 0.2 {}
T {MNC1, MNC2: cascodes 4/0.5 at 10 uA} 1900 -10 0 0 0.2 0.2 {}
T {MNM1, MNM2: mirror 4/1, gates on m (wide swing).
Vds about 0.28 V, vdsat 0.12 V.} 1900 100 0 0 0.2 0.2 {}
T {MPD1, MPD2: ibp diode, 2 lvt units 16/2 of 2.5 uA. lvt keeps Vsg near 0.76 V at ss -40 C, so ibp stays above 0.5 V.
MPBN: vbnc leg source, 1 unit (2.5 uA).
MPBT: lvt 2.5/2 in triode under MPBD, the vbpc diode 10/1. With the 40/1 cascodes it holds the folding sources' Vsd at
0.20 V at ss -40 C and 0.28 V at ff 85 C, 0.10 to 0.13 V over their vdsat. MPBT 1/2 would lift it to about 0.38 V and take the upper swing.
MNBD: vbnc diode 1.5/0.5, near the NMOS cascodes' density. MNBT: 1/8 in triode, copies the mirror Vds (about 0.28 V).
MNBP: vbpc leg sink 3/2, about 2.5 uA (half a unit by length, a bias leg and not a matched copy).
MNB: ibn diode, 1 unit 3/1 (5 uA).} 40 280 0 0 0.2 0.2 {}
