Alacount model parameters: charge the DAC's pulses leave in the running integrator
* params: tq_latch_set_s tq_latch_reset_s
* The channel's core converts, but its DAC follows fixed patterns instead of the comparator:
* this deck's comparator is the real SR latch alone, set and reset by the pattern while the
* clock is high, as the StrongARM would. Everything else is the channel's own. The run writes
* loopdac_wave.txt, from which model/model.py takes each pattern's charge per on-event. The
* patterns, in the order of LOOPDAC in model/model.py, each at the input that makes its density:
*   10000000       1.25 uA  rising edges 0 to 7
*   10 10          5 uA     8 to 11 (8 and 9 a lead-in)
*   1100           5 uA     12 to 15
*   111000         5 uA     16 to 21
*   1100           5 uA     22 to 25
*   10             5 uA     26 and 27
*   111000         5 uA     28 to 33
*   0000 10000000  1.25 uA  34 to 45 (34 to 37 a lead-in)
* Rising edge k is at 225 ns + k x 100 ns, and the state is read 1 ns before each edge.
*
* The StrongARM is left out. Clocked on vout and vref it makes the run 1.7 times as long, and
* its kickback adds about 0.25 fC per on-event (1100 and one in eight at tt).
.include $ROOT/spice/alacount_analog.spice

.global s_pat r_pat
.subckt comparator avdd avss inp inn clk clr q qb
xsr avdd avss s_pat r_pat clr q qb srlatch
.ends comparator

* supplies and reference, settled from the start
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vvref vref_s 0 0.9
rvref vref_s vref 100
iiref avdd iref 10u

* clock, first rising edge at 25 ns; rst falls on the falling edge at 175 ns
vclk clk_s 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clk_s clk 50
vrst rst 0 pwl(0 {vdd} 175n {vdd} 176n 0)
vhold hold 0 0
vtm tm 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* sensor; the input steps at the reading point before the first edge of a new density
isens vref iin pwl(0 1.25u 1023.95n 1.25u 1024.05n 5u 3623.95n 5u 3624.05n 1.25u)
csens iin vref 10p
rsens iin vref 100meg

xdut avdd 0 vref iref clk iin rst hold tm trim3 trim2 trim1 trim0 q vout vout sum alacount_core

* the logic's input pin on q, as in the channel bench. Without it q's edges come 8 to 13 ps
* earlier against qb's, and each pulse leaves about 0.9 fC less on sum at ss_cold.
cq_in q 0 5f

* pattern bit, changed 25 ns before each rising edge; the latch inputs go low (active) while
* the clock is high, like the StrongARM's outputs
vbit bit 0 pwl(0 0 200n 0 201n 1 300n 1 301n 0
+ 1000n 0 1001n 1 1100n 1 1101n 0 1200n 0 1201n 1 1300n 1 1301n 0
+ 1400n 0 1401n 1 1600n 1 1601n 0
+ 1800n 0 1801n 1 2100n 1 2101n 0
+ 2400n 0 2401n 1 2600n 1 2601n 0
+ 2800n 0 2801n 1 2900n 1 2901n 0
+ 3000n 0 3001n 1 3300n 1 3301n 0
+ 4000n 0 4001n 1 4100n 1 4101n 0)
bs s_pat 0 v = v(avdd) * (1 - (v(clk) / v(avdd)) * v(bit))
br r_pat 0 v = v(avdd) * (1 - (v(clk) / v(avdd)) * (1 - v(bit)))

* solver
* A pattern's figure is a few femtocoulombs out of the picocoulomb each pulse moves. With the
* sign-off's reltol of 1e-4 one period's figure wanders by up to 1 fC from run to run of the
* same pattern, so we tighten it here (0.1 fC).
.options klu bypass=1 reltol=1e-5

* run and measure
.control
set num_threads=1
save v(sum) v(vout) v(iin) v(vref) v(q) v(clk) v(avdd)
* The run starts from the operating point with rst = 1, so the bias is settled before the
* first pattern (a supply ramp leaves vgn several millivolts low for microseconds).
tran 2n 4830n 0 5n
let tend = time[length(time) - 1]
if tend lt 4.829e-6
  echo "error: the transient stopped at $&tend s"
  quit 1
end
wrdata loopdac_wave.txt v(sum) v(vout) v(iin) v(vref)

* latch delays from the clock at the comparator's pin, on the pulse at edge 38
meas tran vdd_v find v(avdd) at=100n
let vh = vdd_v/2
set vh = "$&vh"
let tc_set = 1
let tq_set = -1
let tc_reset = 1
let tq_reset = -1
meas tran tc_set when v(clk)=$vh rise=1 td=4020n
meas tran tq_set when v(q)=$vh rise=1 td=4020n
meas tran tc_reset when v(clk)=$vh rise=1 td=4120n
meas tran tq_reset when v(q)=$vh fall=1 td=4120n
let tq_latch_set_s = tq_set - tc_set
let tq_latch_reset_s = tq_reset - tc_reset
if tq_latch_set_s gt 0 and tq_latch_set_s lt 5e-9 and tq_latch_reset_s gt 0 and tq_latch_reset_s lt 5e-9
  echo "tq_latch_set_s = $&tq_latch_set_s"
  echo "tq_latch_reset_s = $&tq_latch_reset_s"
else
  echo "error: the latch did not follow the pattern"
  quit 1
end
.endc
.end
