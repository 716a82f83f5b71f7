* Alacount comparator in its surroundings from the top, shared by model/decks/cmp.sp and
* benches/cmp_offset.sp (stimulus only; they share no results). The deck that includes it
* defines node d (vref - vout, V) and node kk (the search step, 0.01 A for 1 V a period),
* and includes spice/comparator.spice.
*
* vref comes from 0.9 V through 100 ohm with its wire and carries the OTA's input. vout is
* the output of the real integrator (extracted OTA, Cint, sum with the release switch and
* the sensor's 10 pF and 100 Mohm). The overdrive is an ideal source in series between
* the integrator's output (voi) and the comparator's inn pin, so inn sees the integrator's
* own impedance while its level is exact. Left out: the dac's port on sum (its pulses would
* move vout), the dac's dump current through the vref pin's 100 ohm (1 mV with q, which
* moves sum and vout alike), and the off T-switch at sum and vout.
*
* Timing: the clock rises at 50 ns + k * 100 ns; clr = 1 until 225 ns (clocks 0 and 1).

* The run starts from the operating point at full supply, with the clock low (the
* StrongARM in reset) and clr = 1 (q = 0), so no latch can start undecided. A supply ramp
* would leave the test branch settling a few nA into sum for about 6 us.
Vdd avdd_s 0 {vdd}
Rdd avdd_s avdd 1

* clock through 50 ohm; clr through the top's clear gate
Vck ckn 0 PULSE(0 1 50n 1n 1n 49n 100n)
Bck ckd 0 V = v(avdd)*v(ckn)
Rck ckd clk 50
Cclk clk 0 22f
Vcl cld 0 PWL(0 {vdd} 0.225u {vdd} 0.226u 0)
Rcl cld clr 1k
Cclr clr 0 6f

* vref
Vvr vrs 0 0.9
Rvr vrs vref 100
Cvr vref 0 40f

* q and qb: the extracted dac's driver inputs (6.4 and 5.6 fF at tt, within 0.3 fF at the
* other corners), a feed-forward switch's gate (2.3 fF) and the top's wires. With the dac cell itself in their place every delay
* moved by 3 ps or less. Inside the dac the steering gates cross 50 % 89 / 137 / 58 ps after
* q at tt / ss_cold / ff_hot, within 10 ps of each other on the two edges, so q at 50 % times
* both DAC edges.
Cq q 0 27f
Cqb qb 0 24f

* integrator in normal mode; bias currents ideal at their design values
Ibp ibp 0 5u
Ibn avdd ibn 5u
xota avdd 0 vref sum voi ibp ibn ota
xcint sum voi sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
Itst itest 0 1.25u
Itb ibp_test 0 1.25u
Vtm tm 0 0
Vrst rst 0 0
Vtdump tdump 0 0.9
xtb avdd 0 itest ibp_test sum tdump iin vref tm rst testbranch
Csens iin vref 10p
Rsens iin vref 100meg
Csum sum 0 20f
Cvout voi 0 22f

* servo current into sum: 5 uS, 1 us with Cint, far below the loop's crossover, so that it
* holds the average level and leaves the edges alone
Bsv 0 sum I = 5u*(v(voi) - 0.9)

* search state: dtr falls while q = 1 and rises while q = 0, by kk x 100 V/A a period. It
* moves only from 5 to 45 ns after each falling clock edge, so that d is still while the
* StrongARM decides (a ramp through the decision put early brackets 0.26 mV off).
Vgt gt 0 PULSE(0 1 5n 1n 1n 39n 100n)
Bdt 0 dtr I = -v(kk)*v(gt)*(v(q) - v(qb))/v(avdd)
Cdt dtr 0 0.4n
Rdt dtr 0 1T

Bin inn voi V = -v(d)
xc avdd 0 vref inn clk clr q qb comparator

* trtol 1 keeps the steps short while the StrongARM decides. With the default, the trip
* point moved by 0.3 mV between step limits of 0.2 and 1 ns; with trtol 1 and a 1 ns limit
* it agrees within 2 uV, and every delay within 6 ps, with a 0.2 ns limit and reltol 1e-5.
.options trtol=1
