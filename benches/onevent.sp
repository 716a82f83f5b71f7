Alacount onevent: charge of a DAC on-event in the running integrator
* The core converts a fixed input while its DAC follows fixed patterns of the input's duty:
* at 5 uA first 1010 and then 1100, elsewhere one run of ones every 4 clocks and then every
* 8. A real SR latch, set and reset by the pattern, drives q and qb as the StrongARM would;
* the StrongARM still clocks on vout and vref into a dummy latch. Prints the charge left on
* Cint per on-event beyond the DAC's own DC current (positive when a pulse removes less),
* and the DAC's common node and sum against vref just before the edges.

* comparator with the pattern in place of the decision
.include $ROOT/spice/alacount_analog.spice
.global s_pat r_pat
.subckt comparator avdd avss inp inn clk clr q qb
xsa avdd avss inp inn clk outp outn strongarm
xdummy avdd avss outn outp clr q_dummy qb_dummy srlatch
xsr avdd avss s_pat r_pat clr q qb srlatch
.ends comparator

* patterns: period pa then pb clocks with oa and ob ones, each for 24 clocks from tpat
.param pa = {abs(iin - 5u) < 1u ? 2 : 4}
.param pb = {2 * pa}
.param oa = {floor(0.5 + iin / 10u * pa)}
.param ob = {2 * oa}
.param tpat=1.125u nclk=24
.csparam pa_c={pa}
.csparam pb_c={pb}
.csparam oa_c={oa}
.csparam ob_c={ob}
.csparam ta_c={tpat + 800n - 1n}
.csparam tp_c={tpat + nclk * 100n + 800n - 1n}
.csparam na_c={16 / pa}
.csparam np_c={16 / pb}
.csparam tend_c={tpat + 2 * nclk * 100n + 50n}

* supply, reference, clock
* DC from the start: the operating point is the settled bias, where a supply ramp leaves
* the DAC's vgn and vcn settling for about 3 us
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vvref vref_s 0 0.9
rvref vref_s vref 100
iiref avdd iref 10u
vclk clk_s 0 pulse(0 {vdd} 1.025u 1n 1n 49n 100n)
rclk clk_s clk 50

* static pins, trim code 8, reset released 50 ns before the patterns
vrst rst 0 pwl(0 {vdd} {tpat - 50n} {vdd} {tpat - 49n} 0)
vhold hold 0 0
vtm tm 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut avdd 0 vref iref clk iin rst hold tm trim3 trim2 trim1 trim0 q vout vout sum alacount_core

* DAC copy at q = 1, sum and dump held at 0.9 V: its DC current sets the sensor's, so the
* pattern's ones balance the input exactly and only the edges leave charge on Cint
vavddr avddr 0 {vdd}
iirefr avddr irefr 10u
vsumr sumr 0 0.9
vdumpr dumpr 0 0.9
vitestr itestr 0 1.0
xdacr avddr 0 irefr vgnr vcnr sumr dumpr avddr 0 avddr 0 0 0 itestr dac

* sensor
fsens vref iin vsumr {-oa / pa}
csens iin vref 10p
rsens iin vref 100meg

* Cint's own value at this corner: a copy of the MIM charged by 1 uA
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
icref 0 cref pwl(0 0 3u 0 3.001u 1u 4u 1u 4.001u 0)
rcref cref 0 1e12

* pattern bit, changed 25 ns before each rising edge
bk kclk 0 v = floor((time - tpat + 25n) / 100n)
* (0.01 and 0.5 keep floor and the comparisons clear of rounding in the clock index)
bbit bit 0 v = v(kclk) < -0.5 ? 0 :
+ v(kclk) < nclk - 0.5 ? (v(kclk) - pa * floor(v(kclk) / pa + 0.01) < oa - 0.5 ? 1 : 0) :
+ v(kclk) < 2 * nclk - 0.5 ? (v(kclk) - nclk - pb * floor((v(kclk) - nclk) / pb + 0.01) < ob - 0.5 ? 1 : 0) : 0
bs s_pat 0 v = v(avdd) * (1 - (v(clk) / v(avdd)) * v(bit))
br r_pat 0 v = v(avdd) * (1 - (v(clk) / v(avdd)) * (1 - v(bit)))

.save v(sum) v(vout) v(vref) v(cref) v(xdut.xdac.iout) i(vsumr)

* KLU, no bypass: with bypass the DAC's slow nodes drift by a few fC over the run
.options klu
.control
set num_threads=1
let tend = tend_c
tran 1n $&tend 0 2n

* Cint from its copy
meas tran cref_a find v(cref) at=3.1u
meas tran cref_b find v(cref) at=3.9u
let cint = 1u * 0.8u / (cref_b - cref_a)
let cint_pf = cint * 1e12
meas tran idac_dc find i(vsumr) at=1u
let idac_ua = -idac_dc * 1e6
echo "cint_pf = $&cint_pf"
echo "idac_ua = $&idac_ua"

* Each pattern is judged over its last 16 clocks, whole periods from 1 ns before an on-edge
let vint = v(sum) - v(vout)
let vsd = v(sum) - v(vref)
let tb = ta_c + 1600n
let tq = tp_c + 1600n
meas tran vint_a find vint at=$&ta_c
meas tran vint_b find vint at=$&tb
meas tran vint_p find vint at=$&tp_c
meas tran vint_q find vint at=$&tq
let q_alt_fc = cint * (vint_b - vint_a) / na_c * 1e15
let q_pair_fc = cint * (vint_q - vint_p) / np_c * 1e15
echo "q_alt_fc = $&q_alt_fc"
echo "q_pair_fc = $&q_pair_fc"

* the DAC's node and sum 1 ns before each on-edge and each off-edge, on a 1 ns grid
linearize v(sum) v(vref) v(xdut.xdac.iout)
let vsd = v(sum) - v(vref)
let iout = v(xdut.xdac.iout)
let j = 0
let step = 0
let sum_on = 0
let sum_off = 0
while j < na_c
  let k_on = floor((ta_c + j * pa_c * 100n) / 1n + 0.5)
  let k_off = k_on + floor(oa_c * 100 + 0.5)
  let step = step + (iout[k_on] - iout[k_off]) / na_c * 1e3
  let sum_on = sum_on + vsd[k_on] / na_c * 1e3
  let sum_off = sum_off + vsd[k_off] / na_c * 1e3
  let j = j + 1
end
let iout_step_alt_mv = step
let sum_on_alt_mv = sum_on
let sum_off_alt_mv = sum_off
echo "iout_step_alt_mv = $&iout_step_alt_mv"
echo "sum_on_alt_mv = $&sum_on_alt_mv"
echo "sum_off_alt_mv = $&sum_off_alt_mv"

let j = 0
let step = 0
let sum_on = 0
let sum_off = 0
while j < np_c
  let k_on = floor((tp_c + j * pb_c * 100n) / 1n + 0.5)
  let k_off = k_on + floor(ob_c * 100 + 0.5)
  let step = step + (iout[k_on] - iout[k_off]) / np_c * 1e3
  let sum_on = sum_on + vsd[k_on] / np_c * 1e3
  let sum_off = sum_off + vsd[k_off] / np_c * 1e3
  let j = j + 1
end
let iout_step_pair_mv = step
let sum_on_pair_mv = sum_on
let sum_off_pair_mv = sum_off
echo "iout_step_pair_mv = $&iout_step_pair_mv"
echo "sum_on_pair_mv = $&sum_on_pair_mv"
echo "sum_off_pair_mv = $&sum_off_pair_mv"
.endc
.end
