cmp_offset: systematic input offset and hysteresis of the comparator (StrongARM + SR latch),
* no mismatch (the random part comes from the 40 draws of benches/cmp_offset.sp).
* Run: make block BENCH=cmp_offset CORNER=tt (or ss_cold, ff_hot, or a crossing corner of benches/crossings.toml).
*
* vref: 0.9 V through 100 ohm, 10 fF wire (the top's vref, no decoupling).
* vout: source behind 20 kohm || 5 pF; vout = 0.9 V - d, d = vref - vout stepped once a
*       clock (mid clock-low) from -1.5 mV to +1.5 mV in 0.1 mV steps, then back down.
* clk:  10 MHz, 50 %, 1 ns edges, 0 to avdd, through 50 ohm; clr 1 during the supply ramp.
* Loads: q 40 fF, qb 30 fF.
* Printed: d and q for each clock, the trip points up and down, offset = their mean
* (d at which q turns from 0 to 1, referred to vref - vout), hysteresis = their difference,
* and the number of q edges (must be 2: no glitch or chatter near the threshold), and the
* largest glitch of q and qb while they should hold: clocks 16..30 (d = -1.5 to -0.1 mV, q = 0)
* and clocks 47..52 (d = 1.5 to 1.0 mV, q = 1).
.include $ROOT/spice/comparator.spice

Vdd avdd 0 PWL(0 0 1u {vdd})
Vss avss 0 0
Vck ckn 0 PULSE(0 1 50n 1n 1n 49n 100n)
Bck ckd 0 V = v(avdd) * v(ckn)
Rck ckd clk 50
Vcl cld 0 PWL(0 {vdd} 1.55u {vdd} 1.551u 0)
Rcl cld clr 50

* d: -1.5 mV before clock 16; clock 16+k gets -1.5 mV + 0.1 mV*k (k = 0..30), clock 47+k gets
* 1.5 mV - 0.1 mV*k (k = 0..30); steps at 25.5 ns + n*100 ns (mid clock-low)
Bd d 0 V = (time < 1.6255u) ? -1.5m : ((time < 4.7255u) ? (-1.5m + 0.1m*floor((time-1.6255u)/100n + 1e-6))
+ : (1.5m - 0.1m*floor((time-4.7255u)/100n + 1e-6)))
Vvr vrs 0 0.9
Rvr vrs vref 100
Cvr vref 0 10f
Bvo vos 0 V = 0.9 - v(d)
Rvo vos vout 20k
Cvo vout vos 5p

xc avdd avss vref vout clk clr q qb comparator
Cq q 0 40f
Cqb qb 0 30f

.control
set num_threads=1
save v(q) v(qb) v(d) v(avdd)
tran 5p 7.8u 0 20p
meas tran vdd_v find v(avdd) at=2u
let vh = vdd_v/2
let up = 99
let dn = 99
let k = 16
while k lt 78
  let ts = 50.5e-9 + k*100e-9 + 40e-9
  meas tran qv find v(q) at=$&ts
  meas tran dv find v(d) at=$&ts
  let dmv = dv*1000
  echo "clk $&k d_mV $&dmv q $&qv"
  if k lt 47
    if qv gt vh
      if up gt 98
        let up = dmv
      end
    end
  else
    if qv lt vh
      if dn gt 98
        let dn = dmv
      end
    end
  end
  let k = k + 1
end
set vhs = "$&vh"
let nq = 0
let e = 1
while e lt 6
  let tx = -1
  meas tran tx when v(q)=$vhs cross=$&e td=1.6u
  if tx gt 0
    let nq = nq + 1
  end
  let e = e + 1
end
meas tran q0max max v(q) from=1.6u to=3.1u
meas tran qb0min min v(qb) from=1.6u to=3.1u
meas tran q1min min v(q) from=4.7u to=5.3u
meas tran qb1max max v(qb) from=4.7u to=5.3u
let gl1 = max(q0max, vdd_v - qb0min)
let gl2 = max(vdd_v - q1min, qb1max)
let glitch_mv = 1000*max(gl1, gl2)
echo "glitch_mV $&glitch_mv (largest excursion of q or qb from its held level)"
let ofs = (up + dn)/2
let hys = up - dn - 0.1
echo "trip_up_mV $&up trip_down_mV $&dn offset_mV $&ofs hysteresis_mV $&hys q_edges $&nq"
.endc
.end
