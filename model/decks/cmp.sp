Alacount model parameters: comparator threshold and clock-to-q delay against overdrive
* params: vos_v tq_rise_s_1m tq_rise_s_3m tq_rise_s_10m tq_rise_s_30m tq_rise_s_100m tq_fall_s_1m tq_fall_s_3m tq_fall_s_10m tq_fall_s_30m tq_fall_s_100m
*
* The comparator (StrongARM and SR latch) sits among its neighbours from the top. vref
* comes from 0.9 V through 100 ohm with its wire, and carries the OTA's input. vout is the
* output of the real integrator (extracted OTA, Cint, sum with the release switch and the
* sensor's 10 pF and 100 Mohm). The overdrive is an ideal source in series between the
* integrator's output and the comparator's inn pin, so inn sees the integrator's own
* impedance while its level is exact. Left out: the dac's port on sum (its pulses would
* move vout), the dac's dump current through the vref pin's 100 ohm (1 mV with q, which
* moves sum and vout alike), and the off T-switch at sum and vout.
*
* d = vref - vout, with vout the integrator output's average level. q = 1 when d > -vos_v.
*   delays: d = +-1, 3, 10, 30, 100 mV on clocks 5..14 with the sign alternating, so each
*           clock times one q edge, from clk 50 % at the comparator's pin to q 50 %
*   vos_v:  from clock 15, d searches the trip point (d falls while q = 1, rises while
*           q = 0) in steps of about 1 mV x 0.6^j on decisions 15..30; vos_v is minus the
*           middle of the narrowest bracket, corrected by the integrator's average level
.include $ROOT/spice/comparator.spice

* The run starts from the operating point at full supply, with the clock low (the
* StrongARM in reset) and clr = 1 (q = 0), so no latch can start undecided. A supply ramp
* would leave the test branch settling a few nA into sum for about 6 us.
Vdd avdd_s 0 {vdd}
Rdd avdd_s avdd 1

* clock through 50 ohm, rising at 50 ns + k * 100 ns; clear released after clock 3
Vck ckn 0 PULSE(0 1 50n 1n 1n 49n 100n)
Bck ckd 0 V = v(avdd)*v(ckn)
Rck ckd clk 50
Cclk clk 0 22f
Vcl cld 0 PWL(0 {vdd} 0.425u {vdd} 0.426u 0)
Rcl cld clr 1k
Cclr clr 0 6f

* vref
Vvr vrs 0 0.9
Rvr vrs vref 100
Cvr vref 0 40f

* q and qb: the extracted dac's driver inputs (6.4 and 5.6 fF at tt, within 0.3 fF at the
* other corners) plus the top's wires. With the dac cell itself in their place every delay
* moved by 3 ps or less. Inside the dac the steering gates cross 50 % 89 / 137 / 58 ps after
* q at tt / ss_cold / ff_hot, within 10 ps of each other on the two edges, so q at 50 % times
* both DAC edges.
Cq q 0 20f
Cqb qb 0 18f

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

* d: the delay stimulus (sign times magnitude, changed mid clock-low) plus the tracking state
Vsg sgn 0 PULSE(-1 1 124.5n 1n 1n 99n 200n)
Vmg mag 0 PWL(0 1m 0.7245u 1m 0.7255u 3m 0.9245u 3m 0.9255u 10m 1.1245u 10m 1.1255u 30m
+ 1.3245u 30m 1.3255u 100m 1.5205u 100m 1.5255u 0)
Bkk kk 0 V = time < 1.575u ? 0 : 10u*pow(0.6, floor((time - 1.575u)/100n))
Bdt 0 dtr I = -v(kk)*(v(q) - v(qb))/v(avdd)
Cdt dtr 0 1n
Rdt dtr 0 1T
Bd d 0 V = v(sgn)*v(mag) + v(dtr)
Bin inn voi V = -v(d)

xc avdd 0 vref inn clk clr q qb comparator

* trtol 1 keeps the steps short while the StrongARM decides. With the default, the trip
* point moved by 0.3 mV between step limits of 0.2 and 1 ns; with trtol 1 and a 1 ns limit
* it agrees within 2 uV, and every delay within 6 ps, with a 0.2 ns limit and reltol 1e-5.
.option trtol=1

.control
set num_threads=1
save v(clk) v(q) v(qb) v(d) v(voi) v(vref) v(avdd)
tran 1n 3.1u
let tend = time[length(time) - 1]
if tend lt 3.09e-6
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran vdd_v find v(avdd) at=1u
let vh = vdd_v/2
set vh = "$&vh"
let ok = 1

* delays: rise on clock 5 + 2i, fall on clock 6 + 2i
let i = 0
foreach m 1m 3m 10m 30m 100m
  let tr0 = (5 + 2*i)*100e-9 + 40e-9
  let tf0 = tr0 + 100e-9
  let tcr = 1
  let tcf = 1
  let tqr = -1
  let tqf = -1
  meas tran tcr when v(clk)=$vh rise=1 td=$&tr0
  meas tran tqr when v(q)=$vh rise=1 td=$&tr0
  meas tran tcf when v(clk)=$vh rise=1 td=$&tf0
  meas tran tqf when v(q)=$vh fall=1 td=$&tf0
  let dlr = tqr - tcr
  let dlf = tqf - tcf
  if dlr gt 0 and dlr lt 20e-9 and dlf gt 0 and dlf lt 20e-9
    echo "tq_rise_s_$m = $&dlr"
    echo "tq_fall_s_$m = $&dlf"
  else
    echo "error: no q edge within 20 ns at $m"
    let ok = 0
  end
  let i = i + 1
end

* threshold: the trip point lies between the largest d decided 0 and the smallest decided 1
let lo = -1
let hi = 1
let k = 15
while k lt 31
  let ts = k*100e-9 + 49e-9
  let tq = k*100e-9 + 95e-9
  let dk = 99
  let qk = -99
  meas tran dk find v(d) at=$&ts
  meas tran qk find v(q) at=$&tq
  if dk gt 98 or qk lt -98
    let ok = 0
  end
  if qk gt vdd_v/2
    if dk lt hi
      let hi = dk
    end
  else
    if dk gt lo
      let lo = dk
    end
  end
  let k = k + 1
end
meas tran voi_avg avg v(voi) from=1.55u to=3.05u
let vos_v = -((lo + hi)/2 + 0.9 - voi_avg)
let gap_uv = (hi - lo)*1e6
let voi_uv = (voi_avg - 0.9)*1e6
echo "trip bracket $&gap_uv uV wide; integrator output 0.9 V + $&voi_uv uV"

* kickback over the search: largest excursion of the vref pin and of vout from 0.9 V
let dvr = v(vref) - 0.9
let dvo = v(voi) - 0.9
meas tran kr_max max dvr from=1.55u to=3.05u
meas tran kr_min min dvr from=1.55u to=3.05u
meas tran ko_max max dvo from=1.55u to=3.05u
meas tran ko_min min dvo from=1.55u to=3.05u
let kick_vref_mv = 1000*max(abs(kr_max), abs(kr_min))
let kick_vout_mv = 1000*max(abs(ko_max), abs(ko_min))
echo "kickback: vref pin $&kick_vref_mv mV, vout $&kick_vout_mv mV"
if lo lt -0.5 or hi gt 0.5 or gap_uv lt -20
  let ok = 0
end
if ok gt 0
  echo "vos_v = $&vos_v"
else
  echo "error: a decision was missing or the trip point was not bracketed"
  quit 1
end
.endc
.end
