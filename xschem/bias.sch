v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: unit copies of the DAC's master for the OTA and the test branch} 100 -720 0 0 0.45 0.45 {}
T {Every leg is a DAC unit on the DAC's vgn and vcn, outside its array: 1.25 uA each, a copy of iref, nothing self-biased.
ibp_ota: 4 units sink 5 uA from the OTA's PMOS diode. ibp_test: 1 unit. ibn_ota: 4 units into a PMOS turnaround
that sources 5 uA into the OTA's NMOS diode. 16.25 uA in all. Bodies: NMOS on avss, PMOS on avdd.} 100 -660 0 0 0.25 0.25 {}
N 880 -420 1100 -420 {lab=avdd}
N 900 -350 900 -420 {lab=avdd}
N 1100 -350 1100 -420 {lab=avdd}
N 940 -320 1060 -320 {lab=pd}
N 900 -290 900 -130 {lab=pd}
N 900 -260 1000 -260 {lab=pd}
N 1000 -260 1000 -320 {lab=pd}
N 1100 -290 1100 -220 {lab=ibn_ota}
N 300 -130 300 -200 {lab=ibp_ota}
N 600 -130 600 -200 {lab=ibp_test}
N 100 -100 260 -100 {lab=vcn}
N 100 20 260 20 {lab=vgn}
N 300 -70 300 -10 {lab=xp[1..4]}
N 300 50 300 110 {lab=sp[1..4]}
N 600 -70 600 -10 {lab=xt1}
N 600 50 600 110 {lab=st1}
N 900 -70 900 -10 {lab=xn[1..4]}
N 900 50 900 110 {lab=sn[1..4]}
N 200 220 1100 220 {lab=avss}
N 300 170 300 220 {lab=avss}
N 280 140 280 220 {lab=avss}
N 600 170 600 220 {lab=avss}
N 580 140 580 220 {lab=avss}
N 900 170 900 220 {lab=avss}
N 880 140 880 220 {lab=avss}
C {iopin.sym} 1100 -420 0 0 {name=p1 lab=avdd}
C {iopin.sym} 1100 220 0 0 {name=p2 lab=avss}
C {ipin.sym} 100 20 0 0 {name=p3 lab=vgn}
C {ipin.sym} 100 -100 0 0 {name=p4 lab=vcn}
C {iopin.sym} 300 -200 0 0 {name=p5 lab=ibp_ota}
C {iopin.sym} 1100 -220 0 0 {name=p6 lab=ibn_ota}
C {iopin.sym} 600 -200 0 0 {name=p7 lab=ibp_test}
C {lab_pin.sym} 560 -100 0 0 {name=l1 lab=vcn}
C {lab_pin.sym} 560 20 0 0 {name=l2 lab=vgn}
C {lab_pin.sym} 860 -100 0 0 {name=l3 lab=vcn}
C {lab_pin.sym} 860 20 0 0 {name=l4 lab=vgn}
C {lab_wire.sym} 300 -40 0 0 {name=l5 lab=xp[1..4]}
C {lab_wire.sym} 300 80 0 0 {name=l6 lab=sp[1..4]}
C {lab_wire.sym} 600 -40 0 0 {name=l7 lab=xt1}
C {lab_wire.sym} 600 80 0 0 {name=l8 lab=st1}
C {lab_wire.sym} 900 -40 0 0 {name=l9 lab=xn[1..4]}
C {lab_wire.sym} 900 80 0 0 {name=l10 lab=sn[1..4]}
C {lab_wire.sym} 900 -180 0 0 {name=l11 lab=pd}
C {sky130_fd_pr/nfet3_01v8.sym} 280 -100 0 0 {name=MCp[1..4] L=2 W=8 nf=2 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 280 20 0 0 {name=MNp[1..4] L=16 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 140 0 0 {name=Rp[1..4] L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 580 -100 0 0 {name=MCt1 L=2 W=8 nf=2 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 20 0 0 {name=MNt1 L=16 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 140 0 0 {name=Rt1 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -100 0 0 {name=MCn[1..4] L=2 W=8 nf=2 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 20 0 0 {name=MNn[1..4] L=16 W=4 nf=1 mult=1 body=avss
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 140 0 0 {name=Rn[1..4] L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 920 -320 0 1 {name=MPd L=4 W=4 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1080 -320 0 0 {name=MPo L=4 W=4 nf=1 mult=1 body=avdd
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
T {Each unit is built as in the DAC. Cascode 8/2 nf 2
in weak inversion, Vdsat near 0.1 V. nfet 4/16 (64 um2)
with 0.4 mV sigma Vth, 0.15% of 1.25 uA under 0.2 V
of degeneration. 160 kohm (0.35 x 160, 56 um2) with
0.2 V at 1.25 uA, 0.28% sigma.} 100 280 0 0 0.2 0.2 {}
T {MPd: turnaround diode, lvt 4/4 at 5 uA, so pd
stays near 0.8 V for the legs at ss_cold.
MPo: sources 5 uA into the OTA's NMOS diode.} 1240 -360 0 0 0.2 0.2 {}
