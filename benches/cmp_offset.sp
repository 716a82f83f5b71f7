Alacount cmp_offset: comparator trip point with mismatch, one draw a run
* The comparator (StrongARM and SR latch) among its neighbours from the top, the set-up of
* benches/comparator.inc. d = vref - vout, with vout the integrator output's average level.
* From clock 2, d searches the trip point (d falls while q = 1, rises while q = 0) in steps
* of about 32 mV x 0.6^j on decisions 2..19, which reaches 90 mV either way and ends in
* steps of 5 uV. The trip point is the middle of the narrowest bracket. Decisions that
* contradict each other by up to 0.1 mV are still taken (none did over 40 draws at tt).
* Prints cmp_offset_mv: vout - vref at the trip point, so q = 1 (DAC into sum) when
* vout < vref + cmp_offset_mv.
.include $ROOT/spice/comparator.spice
.include $ROOT/benches/comparator.inc

Bkk kk 0 V = time < 0.275u ? 0 : 320u*pow(0.6, floor((time - 0.275u)/100n))
Bd d 0 V = v(dtr)

.control
set num_threads=1
save v(q) v(d) v(voi) v(avdd)
tran 1n 2.0u
let tend = time[length(time) - 1]
if tend lt 1.99e-6
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran vdd_v find v(avdd) at=1u

let ok = 1
let lo = -1
let hi = 1
let k = 2
while k lt 20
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
meas tran voi_avg avg v(voi) from=0.25u to=1.95u
let cmp_offset_mv = -1000*((lo + hi)/2 + 0.9 - voi_avg)
let gap_uv = (hi - lo)*1e6
echo "trip bracket $&gap_uv uV wide"
if lo lt -0.5 or hi gt 0.5 or gap_uv lt -100
  let ok = 0
end
if ok gt 0
  echo "cmp_offset_mv = $&cmp_offset_mv"
else
  echo "error: a decision was missing or the trip point was not bracketed"
  quit 1
end
.endc
.end
