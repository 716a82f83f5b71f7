cmp_delay: comparator (StrongARM + SR latch) decision delay against overdrive, both signs,
* kickback onto vref and vout, clear, average and static avdd current.
* Run: make block BENCH=cmp_delay CORNER=tt (or ss_cold, ff_hot, or a crossing corner of benches/crossings.toml).
*
* Stimulus (all from the bench):
*   vref: 0.9 V through 100 ohm, 10 fF wire, no decoupling (the top's vref).
*   vout: source behind 20 kohm || 5 pF (the OTA output as the comparator sees it; the 5 pF
*         passes the source's steps at once). vout = 0.9 V - sign*overdrive, as in the top
*         (inp = vref fixed, inn = vout moves). With side=1 the overdrive is put on vref
*         instead (vref = 0.9 V + sign*overdrive, vout source at 0.9 V).
*         sign alternates each clock, so q toggles every clock and both q edges are timed.
*         overdrive 1, 3, 10, 30, 100, 150 mV, four clocks each, changed mid clock-low.
*   clk : 10 MHz, 50 %, 1 ns edges, 0 to avdd, through 50 ohm.
*   clr : 1 during the supply ramp, then 0; 1 again for clocks 41, 42 (clear test).
* Loads: q 30 fF (DAC steering driver) + 10 fF (logic input), qb 30 fF.
* Printed: per clock the delay clk 50 % -> q 50 % (and -> qb 50 %), then the kickback, clear checks and currents.
.param side=0
.include $ROOT/spice/comparator.spice

* supply: ramp 0 -> vdd in 1 us
Vdd avdd 0 PWL(0 0 1u {vdd})
Vss avss 0 0

* clock: unit pulse scaled by avdd (no overdrive of the pins during the ramp); stopped low
* at 4.61 us (en), held high from 5.0 us (hi) for the static-current checks
Vck ckn 0 PULSE(0 1 50n 1n 1n 49n 100n)
Ven en 0 PWL(0 1 4.61u 1 4.611u 0)
Vhi hi 0 PWL(0 0 5.0u 0 5.001u 1)
Bck ckd 0 V = v(avdd) * (v(ckn)*v(en) + v(hi))
Rck ckd clk 50

* clear
Vcl cld 0 PWL(0 {vdd} 1.55u {vdd} 1.551u 0 4.1245u 0 4.1255u {vdd} 4.3245u {vdd} 4.3255u 0)
Rcl cld clr 50

* vref: 0.9 V (+ sgn*mag if side=1), 100 ohm, 10 fF wire
Vsg sgn 0 PULSE(1 -1 124.5n 1n 1n 99n 200n)
Vmg mag 0 PWL(0 10m 1.6245u 10m 1.6255u 1m 2.0245u 1m 2.0255u 3m 2.4245u 3m 2.4255u 10m
+ 2.8245u 10m 2.8255u 30m 3.2245u 30m 3.2255u 100m 3.6245u 100m 3.6255u 150m 4.0245u 150m 4.0255u 10m)
Bvr vrs 0 V = 0.9 + {side}*v(sgn)*v(mag)
Rvr vrs vref 100
Cvr vref 0 10f

* vout: 0.9 V (- sgn*mag if side=0) behind 20 kohm || 5 pF
Bvo vos 0 V = 0.9 - (1-{side})*v(sgn)*v(mag)
Rvo vos vout 20k
Cvo vout vos 5p

xc avdd avss vref vout clk clr q qb comparator
Cq q 0 40f
Cqb qb 0 30f

.control
set num_threads=1
save v(clk) v(q) v(qb) v(vref) v(vrs) v(vout) v(vos) i(vdd) v(clr) v(avdd) v(mag) v(sgn)
tran 5p 5.5u 0 20p
meas tran vdd_v find v(avdd) at=2u
let vh = vdd_v/2
set vh = "$&vh"
echo "corner: vdd = $&vdd_v"
echo "clk  ovd_mV  q_edge  delay_ns  q_after  qb_edge  delay_ns"
let k = 16
while k lt 40
  let t0 = 50.5e-9 + k*100e-9 - 5e-9
  let ts = t0 + 45e-9
  let tc = -1
  let tq = -1
  meas tran tc when v(clk)=$vh rise=1 td=$&t0
  meas tran tq when v(q)=$vh cross=1 td=$&t0
  let tqb = -1
  meas tran tqb when v(qb)=$vh cross=1 td=$&t0
  meas tran qv find v(q) at=$&ts
  meas tran od find v(mag) at=$&ts
  meas tran sg find v(sgn) at=$&ts
  let dly = (tq - tc)*1e9
  let dlyb = (tqb - tc)*1e9
  let odm = od*1000*sg
  if sg gt 0
    echo "$&k $&odm rise $&dly $&qv qb_fall $&dlyb"
  else
    echo "$&k $&odm fall $&dly $&qv qb_rise $&dlyb"
  end
  let k = k + 1
end
* kickback: deviation of the vref pin from its source and of vout from its 0.9 V source,
* over all the timed clocks (1.6 us to 4.6 us)
let dvr = v(vref) - v(vrs)
let dvo = v(vout) - v(vos)
meas tran kr_max max dvr from=1.6u to=4.6u
meas tran kr_min min dvr from=1.6u to=4.6u
meas tran ko_max max dvo from=1.6u to=4.6u
meas tran ko_min min dvo from=1.6u to=4.6u
let kick_vref_mv = 1000*max(abs(kr_max), abs(kr_min))
let kick_vout_mv = 1000*max(abs(ko_max), abs(ko_min))
* clear: q set by clock 40 (+10 mV), clr rises at 4.125 us -> q must be 0 at 4.14 us;
* clock 42 (+10 mV) under clr -> q stays 0; clock 44 (+10 mV) after clr -> q = 1
meas tran q40 find v(q) at=4.12u
meas tran qclr find v(q) at=4.14u
meas tran q42 find v(q) at=4.29u
meas tran qb42 find v(qb) at=4.29u
meas tran q44 find v(q) at=4.49u
* average avdd current: 8 toggling clocks (30 to 150 mV), 4 toggling clocks at 1 mV
meas tran i_tog avg i(vdd) from=2.8005u to=3.6005u
meas tran i_1mv avg i(vdd) from=1.6005u to=2.0005u
* static: clock held low, then held high
meas tran i_lo avg i(vdd) from=4.8u to=5.0u
meas tran i_hi avg i(vdd) from=5.3u to=5.5u
let i_tog_ua = -i_tog*1e6
let i_1mv_ua = -i_1mv*1e6
let i_lo_na = -i_lo*1e9
let i_hi_na = -i_hi*1e9
echo "kick_vref_mv $&kick_vref_mv  kick_vout_mv $&kick_vout_mv"
echo "clear: q before $&q40, q 15 ns after clr $&qclr, q/qb at +10 mV under clr $&q42/$&qb42, q after clr $&q44"
echo "i_avg_toggling_ua $&i_tog_ua  i_avg_1mv_ua $&i_1mv_ua  i_static_clk_low_na $&i_lo_na  i_static_clk_high_na $&i_hi_na"
.endc
.end
