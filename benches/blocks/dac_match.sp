* dac_match: one mismatch draw (kit section tt_mm, MC_MM_SWITCH=1; every instance its own draw).
* DAC + bias + test branch, DC, sum and dump held at 0.9 V, trim code 8. Prints dac_fs_pct
* (IFS / iref) and test_ratio_err_pct (8 * Itest / IFS - 1). The seed: setseed below, then
* mc_source re-reads the circuit so that the draw follows the seed (set SEED per run).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vdd=1.8
.include ../../build/netlist/dac.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/testbranch.spice
Vdd avdd 0 {vdd}
Iref avdd iref 10u
Vsum sum 0 0.9
Vdump dump 0 0.9
Rref vrefp vref 100
Vref vrefp 0 0.9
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
Xdac avdd 0 iref vgn vcn sum dump q qb trim3 trim2 trim1 trim0 itest dac
Xbias avdd 0 vgn vcn ibp_ota ibn_ota ibp_test bias
Xtb avdd 0 itest ibp_test sum dump iin vref tm rst testbranch
XMpo ibp_ota ibp_ota avdd avdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMno ibn_ota ibn_ota 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
setseed 1
mc_source
op
let ifs = -i(vsum)
let dac_fs_pct = ifs/10u*100
set ifsv = "$&ifs"
echo "dac_fs_pct = $&dac_fs_pct"
alter vq dc=0
alter vqb dc=1.8
alter vtm dc=1.8
op
let test_ratio_err_pct = (i(vsum)*8/$ifsv - 1)*100
echo "test_ratio_err_pct = $&test_ratio_err_pct"
.endc
.end
