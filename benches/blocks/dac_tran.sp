dac_tran: charge per DAC on-event. q follows a 10 MHz clock pattern 1010 (one on-event every
* 200 ns, q high 100 ns = T), driven by a real inverter chain from a 50 ohm source with 1 ns
* edges; qb comes one inverter earlier, as from a latch. sum and dump held at 0.9 V by sources.
* Error = charge into sum over one 200 ns period minus IFS * T, IFS the settled on-current.
* Run: make block BENCH=dac_tran CORNER=tt (or ss_cold, ff_hot, or a crossing corner of benches/crossings.toml).

Vdd avdd 0 {vdd}
Iref avdd iref 10u
Vsum sum 0 0.9
Vdump dump 0 0.9
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vit itest 0 0.9
Vpat pat0 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
Rpat pat0 a 50
* inverter chain: a -> qb -> q (sky130 cells' sizes: P 1/0.15, N 0.65/0.15)
XP1 qb a avdd avdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 qb a 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP2 q qb avdd avdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 q qb 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xdac avdd 0 iref vgn vcn sum dump q qb trim3 trim2 trim1 trim0 itest dac
* the bias block's legs load vgn and vcn as in the channel
Xbias avdd 0 vgn vcn bp bn bt bias
Vbp avdd bp 0.9
Vbn bn 0 0.6
Vbt avdd bt 0.9

.control
set num_threads=1
tran 0.05n 1050n 0 0.05n
let isum = -i(vsum)
let idump = -i(vdump)
* settled on-current (q = 1 from about 51 ns to 151 ns of each period): at 740 ns
meas tran ifs find isum at=740n
meas tran qsum integ isum from=650n to=850n
meas tran qdump integ idump from=650n to=850n
let qerr_fc = (qsum - ifs*100n)*1e15
echo "ifs_ua = $&ifs"
echo "q_on_event_err_fc = $&qerr_fc"
meas tran idump_off find idump at=840n
let itot = ifs + idump_off
echo "i_sum_q1 = $&ifs i_dump_q0 = $&idump_off"
meas tran iout_min min v(xdac.iout) from=650n to=850n
meas tran iout_max max v(xdac.iout) from=650n to=850n
meas tran vcn_pp pp v(vcn) from=650n to=850n
meas tran vgn_pp pp v(vgn) from=650n to=850n
.endc
.end
