Alacount model parameters: charge the DAC's pulses leave in the running integrator
* params: dvint_alt_v dvint_pair_v
* The core of the channel (alacount_core) converts 5 uA, but its DAC follows a fixed pattern
* instead of the comparator: this deck's own comparator subcircuit keeps the real StrongARM
* clocking on vout and vref (its kickback, into a dummy latch) and drives the DAC through a
* real SR latch set and reset by the pattern, as the StrongARM would. Everything else is the
* channel's own: OTA, Cint, the sensor through the release switch, the dump on vref, the
* test branch, the wires.
* Pattern: 1010... for 16 clocks (an on-event every second clock), then 1100... for 16
* clocks (every fourth), both half ones, so with an exact DAC the integrator returns to the
* same charge once a pattern period. dvint_alt_v and dvint_pair_v are the mean change of
* v(sum) - v(vout), the voltage on Cint, per pattern period; model/model.py turns them into
* a charge per on-event and a current with the fitted Cint.
.include $ROOT/spice/alacount_analog.spice

.global s_pat r_pat
.subckt comparator avdd avss inp inn clk clr q qb
xsa avdd avss inp inn clk outp outn strongarm
xdummy avdd avss outn outp clr q_dummy qb_dummy srlatch
xsr avdd avss s_pat r_pat clr q qb srlatch
.ends comparator

vavdd avdd_s 0 pwl(0 0 1u {vdd})
ravdd avdd_s avdd 1
vvref vref_s 0 pwl(0 0 1u 0.9)
rvref vref_s vref 100
iiref avdd iref pwl(0 0 1u 10u)
vclk clk_s 0 pulse(0 {vdd} 1.025u 1n 1n 49n 100n)
rclk clk_s clk 50
isens vref iin dc 5u
csens iin vref 10p
rsens iin vref 100meg
vrst rst 0 pwl(0 {vdd} 2.075u {vdd} 2.076u 0)
vhold hold 0 0
vtm tm 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xdut avdd 0 vref iref clk iin rst hold tm trim3 trim2 trim1 trim0 q vout vout sum alacount_core

* the pattern bit, changed 25 ns before each rising edge from 2.125 us on; the latch inputs
* go low (active) while the clock is high, like the StrongARM's outputs
vbit bit 0 pwl(0 0 2.1u 0 2.101u 1
+ 2.2u 1 2.201u 0 2.3u 0 2.301u 1 2.4u 1 2.401u 0 2.5u 0 2.501u 1 2.6u 1 2.601u 0
+ 2.7u 0 2.701u 1 2.8u 1 2.801u 0 2.9u 0 2.901u 1 3.0u 1 3.001u 0 3.1u 0 3.101u 1
+ 3.2u 1 3.201u 0 3.3u 0 3.301u 1 3.4u 1 3.401u 0 3.5u 0 3.501u 1 3.6u 1 3.601u 0
+ 3.7u 0 3.701u 1 3.9u 1 3.901u 0 4.1u 0 4.101u 1 4.3u 1 4.301u 0 4.5u 0 4.501u 1
+ 4.7u 1 4.701u 0 4.9u 0 4.901u 1 5.1u 1 5.101u 0 5.3u 0 5.301u 1 5.5u 1 5.501u 0)
bs s_pat 0 v = v(avdd) * (1 - (v(clk) / v(avdd)) * v(bit))
br r_pat 0 v = v(avdd) * (1 - (v(clk) / v(avdd)) * (1 - v(bit)))

.options klu bypass=1
.control
set num_threads=1
set xtrtol=7
tran 2n 5.62u 0 2n
let vint = v(sum) - v(vout)
* just before a rising edge that starts a pattern period
meas tran alt_0 find vint at=2.524u
meas tran alt_1 find vint at=3.524u
meas tran pair_0 find vint at=4.124u
meas tran pair_1 find vint at=5.324u
let dvint_alt_v = (alt_1 - alt_0) / 5
let dvint_pair_v = (pair_1 - pair_0) / 3
echo "dvint_alt_v = $&dvint_alt_v"
echo "dvint_pair_v = $&dvint_pair_v"
.endc
.end
