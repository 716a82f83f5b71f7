dac_dc: DC bench of the feedback DAC with its bias block and test branch (schematics).
* sum and dump held at 0.9 V by sources, iref a 10 uA source from avdd; OTA bias loads are
* transistor copies of the OTA's diodes.
* Run: make block BENCH=dac_dc CORNER=tt (or ss_cold, ff_hot, or a crossing corner of benches/crossings.toml).

Vdd avdd 0 {vdd}
Iref avdd iref 10u
Vsum sum 0 0.9
Vdump dump 0 0.9
Rref vrefp vref 100
Vref vrefp 0 0.9
* sensor: 100 Mohm and 10 pF to vref, no input current
Rsen iin vref 100Meg
Csen iin vref 10p
Vq q 0 {vdd}
Vqb qb 0 0
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vtm tm 0 0
Vrst rst 0 0
Vit itest itest_t 0
Vibt ibp_test ibp_test_t 0
Xdac avdd 0 iref vgn vcn sum dump q qb trim3 trim2 trim1 trim0 itest dac
Xbias avdd 0 vgn vcn ibp_ota ibn_ota ibp_test bias
Xtb avdd 0 itest_t ibp_test_t sum dump iin vref tm rst testbranch
* OTA bias loads: stand-ins for the OTA's diodes (PMOS lvt 4/2, NMOS 2/2), until the OTA cell is there
Vibp pdo ibp_ota 0
XMpo pdo pdo avdd avdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibn ibn_ota ndo 0
XMno ndo ndo 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
let vddv = v(avdd)
set vddv = "$&vddv"
let ifs = -i(vsum)
set ifsv = "$&ifs"
let fs_pct = ifs/10u*100
echo "dac_fs_pct = $&fs_pct"
* spare Vds of an output unit (q = 1): mirror and cascode Vds over Vdsat
let sp_out = @m.xdac.xmno1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmno1.msky130_fd_pr__nfet_01v8[vdsat] + @m.xdac.xmco1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmco1.msky130_fd_pr__nfet_01v8[vdsat]
let sp_test = @m.xdac.xmnt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmnt1.msky130_fd_pr__nfet_01v8[vdsat] + @m.xdac.xmct1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmct1.msky130_fd_pr__nfet_01v8[vdsat]
echo "spare_out_v = $&sp_out"
echo "spare_test_v = $&sp_test"
echo "v_iref = $&v(iref) v_vgn = $&v(vgn) v_vcn = $&v(vcn) v_iout = $&v(xdac.iout) v_res = $&v(xdac.so1)"
echo "v_itest = $&v(itest) v_vgp = $&v(xtb.vgp) v_tbo = $&v(xtb.tbo) v_y1 = $&v(xtb.y1) v_ibp_test = $&v(ibp_test)"
let ibpo = i(vibp)*1e6
let ibno = i(vibn)*1e6
let ibpt = i(vibt)*1e6
let itst = i(vit)*1e6
let iavdd = -i(vdd)*1e6
echo "ibp_ota_ua = $&ibpo ibn_ota_ua = $&ibno ibp_test_ua = $&ibpt itest_ua = $&itst iavdd_ua = $&iavdd"
* test current into sum: q = 0 (DAC to dump), tm = 1
alter vq dc=0
alter vqb dc=$vddv
alter vtm dc=$vddv
op
let itest_sum = i(vsum)
let test_ratio_pct = itest_sum/$ifsv*8*100
let test_err_pct = test_ratio_pct - 100
echo "itest_sum_ua = $&itest_sum test_ratio_pct = $&test_ratio_pct test_ratio_err_pct = $&test_err_pct"
let sp_tbo = v(xtb.tbo) - 0.9
echo "v_itest_tm1 = $&v(itest) v_tbo_tm1 = $&v(xtb.tbo) v_y2 = $&v(xtb.y2)"
* leakage into sum with q = 0 and tm = 0
alter vtm dc=0
op
let ileak = i(vsum)*1e9
echo "i_sum_q0_na = $&ileak"
* trim sweep, q = 1, tm = 0
alter vq dc=$vddv
alter vqb dc=0
set prevv = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8) % 2
  let b2 = floor($code/4) % 2
  let b1 = floor($code/2) % 2
  let b0 = $code % 2
  alter vt3 dc = $vddv*$&b3
  alter vt2 dc = $vddv*$&b2
  alter vt1 dc = $vddv*$&b1
  alter vt0 dc = $vddv*$&b0
  op
  let r = -i(vsum)/$ifsv*100
  let st = r - $prevv
  echo "trim code $code ratio_pct $&r step_pct $&st"
  set prevv = "$&r"
end
* compliance: sum swept down with trim 8, q = 1
alter vt3 dc=$vddv
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
dc vsum 0.9 0.2 -0.005
let is = -i(vsum)
let lim = is[0]*0.99
meas dc vknee when is=lim fall=1
let spare_knee = 0.9 - vknee
echo "spare_compliance_v = $&spare_knee"
.endc
.end
