ota_settle: netlist-level sanity deck. The OTA integrates on Cint 5 pF with the normal-mode
* loads (release switch to the sensor 10 pF + 100 Mohm, 0.2 pF at sum, comparator gate and
* 50 fF wire at vout). Sequence: reset through the T-switch for 1 us (pin parked); then
* (1) one 10 uA DAC pulse of 100 ns (1.5 to 1.6 us): residual at the next clock edge (1.7 us)
*     against the settled value (2.4 us);
* (2) from 2.5 us, 5 uA into the pin and the 10 uA DAC on every other 100 ns period, the
*     charge-balanced pattern: sum-node deviation and vout at the clock edges.
* The DAC is an ideal current sink with 1 ns edges (stimulus); switch gates are driven
* through 50 ohm with 1 ns edges.
* Run: make block BENCH=ota_settle CORNER=tt (or ss_cold, ff_hot, or a crossing corner of benches/crossings.toml).

.subckt tg a b en enb avdd avss
XN a en b avss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XP a enb b avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
.ends
.subckt cmpload g avss
XC avss g avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
.ends

Vdd avdd 0 {vdd}
Vddb avddb 0 {vdd}
Vrf rf 0 0.9
Rrf rf vref 100
Iibp ibp 0 5u
Iibn avddb ibn 5u
XO avdd 0 vref sum vout ibp ibn ota
XCint sum vout sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
Cwo vout 0 50f
XCmp vout 0 cmpload
Csum sum 0 0.2p
* rst high 0 to 1 us; release (relon) after it
Vrst rstd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rrst rstd rst 50
Vrstb rstbd 0 pwl(0 0 1u 0 1.001u {vdd})
Rrstb rstbd rstb 50
XRel sum pin rstb rst avdd 0 tg
XPark pin vref rst rstb avdd 0 tg
Csens pin vref 10p
Rsens pin vref 100Meg
XT1 vout mid rst rstb avdd 0 tg
XT2 mid sum rst rstb avdd 0 tg
XTsh mid vref rstb rst avdd 0 tg
* DAC (sinks from sum): one pulse, then every other period from 2.6 us to 4.6 us
Idac sum 0 pwl(0 0 1.5u 0 1.501u 10u 1.6u 10u 1.601u 0
+ 2.6u 0 2.601u 10u 2.7u 10u 2.701u 0 2.8u 0 2.801u 10u 2.9u 10u 2.901u 0
+ 3.0u 0 3.001u 10u 3.1u 10u 3.101u 0 3.2u 0 3.201u 10u 3.3u 10u 3.301u 0
+ 3.4u 0 3.401u 10u 3.5u 10u 3.501u 0 3.6u 0 3.601u 10u 3.7u 10u 3.701u 0
+ 3.8u 0 3.801u 10u 3.9u 10u 3.901u 0 4.0u 0 4.001u 10u 4.1u 10u 4.101u 0
+ 4.2u 0 4.201u 10u 4.3u 10u 4.301u 0 4.4u 0 4.401u 10u 4.5u 10u 4.501u 0)
* sensor current into the pin from 2.5 us
Iin 0 pin pwl(0 0 2.5u 0 2.501u 5u)

.control
set num_threads=1
tran 0.5n 4.8u
let verr = v(sum) - v(vref)
meas tran vout_1p7 find v(vout) at=1.7u
meas tran vout_2p4 find v(vout) at=2.4u
let resid_mv = (vout_1p7 - vout_2p4)*1e3
meas tran step_mv find v(vout) at=1.5u
let step_mv = (vout_2p4 - step_mv)*1e3
print resid_mv step_mv
* periodic pattern: edges after an off period (4.4, 4.6 us) and after an on period (4.5 us)
meas tran vo_4p4 find v(vout) at=4.4u
meas tran vo_4p5 find v(vout) at=4.5u
meas tran vo_4p6 find v(vout) at=4.6u
meas tran es_4p4 find verr at=4.4u
meas tran es_4p5 find verr at=4.5u
meas tran es_max max verr from=2.6u to=4.6u
meas tran es_min min verr from=2.6u to=4.6u
let drift_mv = (vo_4p6 - vo_4p4)*1e3
print drift_mv
wrdata ota_settle_wave.txt v(vout) v(sum)
.endc
.end
