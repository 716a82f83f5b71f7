Alacount model parameters: comparator threshold and clock-to-q delay against overdrive
* params: vos_v tq_rise_s_1m tq_rise_s_3m tq_rise_s_10m tq_rise_s_30m tq_rise_s_100m tq_fall_s_1m tq_fall_s_3m tq_fall_s_10m tq_fall_s_30m tq_fall_s_100m
*
* The comparator (StrongARM and SR latch) among its neighbours from the top: the set-up of
* benches/comparator.inc.
*
* d = vref - vout, with vout the integrator output's average level. q = 1 when d > -vos_v.
*   delays: d = +-1, 3, 10, 30, 100 mV on clocks 2..11 with the sign alternating, so each
*           clock times one q edge, from clk 50 % at the comparator's pin to q 50 %
*   vos_v:  from clock 12, d searches the trip point (d falls while q = 1, rises while
*           q = 0) in steps of about 1 mV x 0.6^j on decisions 12..23; vos_v is minus the
*           middle of the narrowest bracket, corrected by the integrator's average level;
*           decisions that contradict each other by up to 0.1 mV are still taken (a few uV
*           were seen)
.include $ROOT/spice/comparator.spice
.include $ROOT/benches/comparator.inc

* d: the delay stimulus (sign times magnitude, changed mid clock-low) plus the search state
Vsg sgn 0 PULSE(1 -1 124.5n 1n 1n 99n 200n)
Vmg mag 0 PWL(0 1m 0.4245u 1m 0.4255u 3m 0.6245u 3m 0.6255u 10m 0.8245u 10m 0.8255u 30m
+ 1.0245u 30m 1.0255u 100m 1.2205u 100m 1.2255u 0)
Bkk kk 0 V = time < 1.275u ? 0 : 10u*pow(0.6, floor((time - 1.275u)/100n))
Bd d 0 V = v(sgn)*v(mag) + v(dtr)

.control
set num_threads=1
save v(clk) v(q) v(qb) v(d) v(voi) v(vref) v(avdd)
tran 1n 2.4u
let tend = time[length(time) - 1]
if tend lt 2.39e-6
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran vdd_v find v(avdd) at=1u
let vh = vdd_v/2
set vh = "$&vh"
let ok = 1

* delays: rise on clock 2 + 2i, fall on clock 3 + 2i
let i = 0
foreach m 1m 3m 10m 30m 100m
  let tr0 = (2 + 2*i)*100e-9 + 40e-9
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
let k = 12
while k lt 24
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
meas tran voi_avg avg v(voi) from=1.25u to=2.35u
let vos_v = -((lo + hi)/2 + 0.9 - voi_avg)
let gap_uv = (hi - lo)*1e6
let voi_uv = (voi_avg - 0.9)*1e6
echo "trip bracket $&gap_uv uV wide; integrator output 0.9 V + $&voi_uv uV"

* kickback over the search: largest excursion of the vref pin and of vout from 0.9 V
let dvr = v(vref) - 0.9
let dvo = v(voi) - 0.9
meas tran kr_max max dvr from=1.25u to=2.35u
meas tran kr_min min dvr from=1.25u to=2.35u
meas tran ko_max max dvo from=1.25u to=2.35u
meas tran ko_min min dvo from=1.25u to=2.35u
let kick_vref_mv = 1000*max(abs(kr_max), abs(kr_min))
let kick_vout_mv = 1000*max(abs(ko_max), abs(ko_min))
echo "kickback: vref pin $&kick_vref_mv mV, vout $&kick_vout_mv mV"
if lo lt -0.5 or hi gt 0.5 or gap_uv lt -100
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
