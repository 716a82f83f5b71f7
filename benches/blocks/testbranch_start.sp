testbranch_start: start-up and settling of the test branch's follower loop (itest -> lvt
* follower -> vgp -> PMOS mirror -> itest). avdd and iref ramp from 0 in 1 us, tm = 1, q = 0
* (DAC to dump): the current into sum is the test current alone. Judged: it settles to
* 1.25 uA with no sustained ringing (peak-to-peak over the last 2 us).
* Run: make block BENCH=testbranch_start CORNER=tt (or ss_cold, ff_hot, or a crossing corner of benches/crossings.toml).
Vdd avdd 0 pwl(0 0 1u {vdd})
Iref avdd iref pwl(0 0 1u 10u)
Vsum sum 0 0.9
Vdump dump 0 0.9
Rref vrefp vref 100
Vref vrefp 0 0.9
Rsen iin vref 100Meg
Csen iin vref 10p
Vq q 0 0
Vqb qb 0 pwl(0 0 1u {vdd})
Vt3 trim3 0 pwl(0 0 1u {vdd})
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vtm tm 0 pwl(0 0 1u {vdd})
Vrst rst 0 0
Xdac avdd 0 iref vgn vcn sum dump q qb trim3 trim2 trim1 trim0 itest dac
Xbias avdd 0 vgn vcn ibp_ota ibn_ota ibp_test bias
Xtb avdd 0 itest ibp_test sum dump iin vref tm rst testbranch
XMpo ibp_ota ibp_ota avdd avdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMno ibn_ota ibn_ota 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
tran 2n 12u 0 5n
let it = i(vsum)*1e6
meas tran itest_end_ua find it at=12u
meas tran itest_pp_ua pp it from=10u to=12u
meas tran t_settle when it=1.2375 cross=last
meas tran vitest_end find v(itest) at=12u
.endc
.end
