cmp_range: the comparator decides correctly with either input anywhere in 0.55 to 1.25 V and
* the other at 0.9 V (the top's vout swing against vref), with delay and kickback per case.
* Run: make block BENCH=cmp_range CORNER=tt (or ss_cold, ff_hot, or a crossing corner of benches/crossings.toml).
*
* clocks 16..23: vref = 0.9 V; vout = 0.55 1.25 0.65 1.15 0.8 1.0 0.899 0.901 V
* clocks 24..31: vout = 0.9 V; vref = 1.25 0.55 1.15 0.65 1.0 0.8 0.901 0.899 V
* expected q: 1 on even clocks, 0 on odd clocks (q = 1 when vref > vout), so q toggles.
* vref: source through 100 ohm, 10 fF wire.  vout: source behind 20 kohm || 5 pF.
* clk: 10 MHz, 50 %, 1 ns edges, 0 to avdd, through 50 ohm.  Loads: q 40 fF, qb 30 fF.
* Inputs change mid clock-low (25 ns before the rising edge).
.include $ROOT/spice/comparator.spice

Vdd avdd 0 PWL(0 0 1u {vdd})
Vss avss 0 0
Vck ckn 0 PULSE(0 1 50n 1n 1n 49n 100n)
Bck ckd 0 V = v(avdd) * v(ckn)
Rck ckd clk 50
Vcl cld 0 PWL(0 {vdd} 1.55u {vdd} 1.551u 0)
Rcl cld clr 50

Vvr vrs 0 PWL(0 0.9 2425.0n 0.9 2426.0n 1.25 2525.0n 1.25 2526.0n 0.55 2625.0n 0.55 2626.0n 1.15
+ 2725.0n 1.15 2726.0n 0.65 2825.0n 0.65 2826.0n 1.0 2925.0n 1.0 2926.0n 0.8 3025.0n 0.8 3026.0n 0.901
+ 3125.0n 0.901 3126.0n 0.899 3225.0n 0.899 3226.0n 0.9)
Rvr vrs vref 100
Cvr vref 0 10f
Vvo vos 0 PWL(0 0.9 1625.0n 0.9 1626.0n 0.55 1725.0n 0.55 1726.0n 1.25 1825.0n 1.25 1826.0n 0.65
+ 1925.0n 0.65 1926.0n 1.15 2025.0n 1.15 2026.0n 0.8 2125.0n 0.8 2126.0n 1.0 2225.0n 1.0 2226.0n 0.899
+ 2325.0n 0.899 2326.0n 0.901 2425.0n 0.901 2426.0n 0.9)
Rvo vos vout 20k
Cvo vout vos 5p

xc avdd avss vref vout clk clr q qb comparator
Cq q 0 40f
Cqb qb 0 30f

.control
set num_threads=1
save v(clk) v(q) v(vref) v(vrs) v(vout) v(vos) v(avdd) i(vdd)
tran 5p 3.4u 0 20p
meas tran vdd_v find v(avdd) at=1.5u
let vh = vdd_v/2
set vh = "$&vh"
let dvr = v(vref) - v(vrs)
let dvo = v(vout) - v(vos)
let nerr = 0
let dmax = 0
let kmax = 0
let k = 16
while k lt 32
  let t0 = 50.5e-9 + k*100e-9 - 5e-9
  let ts = t0 + 45e-9
  let t1 = t0 + 20e-9
  let tc = -1
  let tq = -1
  meas tran tc when v(clk)=$vh rise=1 td=$&t0
  meas tran tq when v(q)=$vh cross=1 td=$&t0
  meas tran qv find v(q) at=$&ts
  meas tran vr find v(vrs) at=$&ts
  meas tran vo find v(vos) at=$&ts
  meas tran kr1 max dvr from=$&t0 to=$&t1
  meas tran kr2 min dvr from=$&t0 to=$&t1
  meas tran ko1 max dvo from=$&t0 to=$&t1
  meas tran ko2 min dvo from=$&t0 to=$&t1
  let dly = (tq - tc)*1e9
  let kr = 1000*max(abs(kr1), abs(kr2))
  let ko = 1000*max(abs(ko1), abs(ko2))
  let qexp = 1 - (k - 2*floor(k/2))
  let qgot = qv gt vh
  if qgot ne qexp
    let nerr = nerr + 1
  end
  if dly gt dmax
    let dmax = dly
  end
  if kr gt kmax
    let kmax = kr
  end
  if ko gt kmax
    let kmax = ko
  end
  echo "clk $&k vref $&vr vout $&vo q $&qgot expected $&qexp delay_ns $&dly kick_vref_mV $&kr kick_vout_mV $&ko"
  let k = k + 1
end
meas tran iav avg i(vdd) from=1.6005u to=3.2005u
let iav_ua = -iav*1e6
echo "wrong_decisions = $&nerr"
echo "max_delay_ns = $&dmax"
echo "max_kick_mv = $&kmax"
echo "i_avg_ua = $&iav_ua"
.endc
.end
