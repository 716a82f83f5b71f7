ota_op: operating point of the integrator OTA in unity gain at vref = 0.9 V (branch
* currents, node voltages, supply current), output swing with 0 and +-20 uA loads, and
* start-up from a supply ramp (the OTA is not self-biased: its bias currents ramp with avdd).
* Run: make block BENCH=ota_op CORNER=tt (or ss_cold, ff_hot, or a crossing corner of benches/crossings.toml).

Vdd avdd 0 {vdd}
* unity-gain follower at vref = 0.9 V (through 100 ohm); bias currents as the bias block gives them
Vrf rf 0 0.9
Rrf rf vref 100
Iibp ibp 0 5u
* the bias block's PMOS source (its own supply, so that i(vdd) is the OTA's alone)
Vddb avddb 0 {vdd}
Iibn avddb ibn 5u
XO avdd 0 vref out out ibp ibn ota
Cl out 0 0.1p

* swing: inverting gain -1 around 0.9 V (1 Gohm bench resistors), a load current at the output
Vdd2 avdd2 0 {vdd}
Vrf2 vref2 0 0.9
Vin vin 0 0.9
R1 vin inn2 1G
R2 inn2 out2 1G
Iibp2 ibp2 0 5u
Iibn2 avddb ibn2 5u
XS avdd2 0 vref2 inn2 out2 ibp2 ibn2 ota
Iload out2 0 0

* start-up: avdd ramps 0 to vdd in 1 us; the bias block's currents follow the supply
Vdd3 avdd3 0 pwl(0 0 1u {vdd})
Vrf3 rf3 0 pwl(0 0 1u 0.9)
Rrf3 rf3 vref3 100
Iibp3 ibp3 0 pwl(0 0 1u 5u)
Vddb3 avddb3 0 pwl(0 0 1u {vdd})
Iibn3 avddb3 ibn3 pwl(0 0 1u 5u)
XU avdd3 0 vref3 out3 out3 ibp3 ibn3 ota
Cl3 out3 0 0.1p

.control
set num_threads=1
op
echo "--- op, unity gain at vref 0.9 V"
let idd_ua = -i(vdd)*1e6
let i_tail_ua = 1e6*(@m.xo.xmnta.msky130_fd_pr__nfet_01v8[id] + @m.xo.xmntb.msky130_fd_pr__nfet_01v8[id] + @m.xo.xmntc.msky130_fd_pr__nfet_01v8[id] + @m.xo.xmntd.msky130_fd_pr__nfet_01v8[id] + @m.xo.xmnte.msky130_fd_pr__nfet_01v8[id] + @m.xo.xmntf.msky130_fd_pr__nfet_01v8[id])
let i_in1_ua = 1e6*@m.xo.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_in2_ua = 1e6*@m.xo.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let i_fold1_ua = -1e6*(@m.xo.xmpf1a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf1b.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf1c.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf1d.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf1e.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf1f.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf1g.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf1h.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf1i.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf1j.msky130_fd_pr__pfet_01v8_lvt[id])
let i_fold2_ua = -1e6*(@m.xo.xmpf2a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf2b.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf2c.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf2d.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf2e.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf2f.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf2g.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf2h.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf2i.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xo.xmpf2j.msky130_fd_pr__pfet_01v8_lvt[id])
let i_casc1_ua = -1e6*@m.xo.xmpc1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_casc2_ua = -1e6*@m.xo.xmpc2.msky130_fd_pr__pfet_01v8_lvt[id]
let i_vbpc_ua = 1e6*@m.xo.xmnbp.msky130_fd_pr__nfet_01v8[id]
let i_vbnc_ua = -1e6*@m.xo.xmpbn.msky130_fd_pr__pfet_01v8_lvt[id]
let vds_fold_v = v(avdd) - v(xo.f2)
let vds_mirror_v = v(xo.s2)
print idd_ua i_tail_ua i_in1_ua i_in2_ua i_fold1_ua i_fold2_ua i_casc1_ua i_casc2_ua i_vbpc_ua i_vbnc_ua
print v(out) v(xo.tail) v(xo.f1) v(xo.f2) v(xo.m) v(xo.s1) v(xo.s2) v(xo.vbpc) v(xo.vbnc) v(ibp) v(ibn) vds_fold_v vds_mirror_v
echo "--- swing (inverting, gain -1): incremental gain dvout/dvinn vs vout"
foreach il 0 10u -10u 20u -20u
  alter iload dc = $il
  dc vin -0.2 1.7 2m
  let dvo = deriv(v(out2))
  let dvi = deriv(v(inn2))
  let a = abs(dvo/dvi)
  let adb = db(a)
  meas dc vo_lo find v(out2) when adb=40 fall=1
  meas dc vo_hi find v(out2) when adb=40 rise=1
  meas dc a055_db find adb when v(out2)=0.55
  meas dc a120_db find adb when v(out2)=1.2
  meas dc a090_db find adb when v(out2)=0.9
  echo "iload $il above (positive: the OTA sources it): 40 dB edges, gain at 0.55/0.9/1.2 V"
end
echo "--- start-up"
tran 5n 4u
meas tran vout_3us find v(out3) at=3u
meas tran idd_3us_ua find i(vdd3) at=3u
let idd3_ua = -idd_3us_ua*1e6
print idd3_ua
.endc
.end
