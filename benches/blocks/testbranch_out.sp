* testbranch_out: test current delivered into sum with tm = 1
* The DAC's test unit is a 1.25 uA sink on itest, the bias block sinks 1.25 uA from
* ibp_test, and sum, dump and vref sit at 0.9 V. The sensor pin is parked on vref.

Vdd avdd 0 {vdd}
Vsum sum 0 0.9
Vdump dump 0 0.9
Vref vref 0 0.9
Rsensor iin vref 100Meg
Vtm tm 0 {vdd}
Vrst rst 0 0
Itest itest 0 1.25u
Ibias ibp_test 0 1.25u
XT avdd 0 itest ibp_test sum dump iin vref tm rst testbranch

.control
set num_threads=1
op
let itest_out_ua = i(vsum) * 1e6
let dump_pa = i(vdump) * 1e12
let itest_v = v(itest)
print itest_out_ua dump_pa itest_v
.endc
.end
