Alacount model parameters: DC leakage into the summing node
* params: ileak_a
* The whole core at DC with the clock stopped low. hold = 1 clears the latch, so q = 0 and the
* DAC runs into dump. tm = 0 and rst = 0 send the test current to dump, release the pin onto
* sum and open the T-switch. Sum and vout are held at vref by 0 V sources, so every switch on
* sum sees Vds near 0 as in operation.
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/alacount_analog.spice

vavdd avdd 0 {vdd}
iiref avdd iref 10u
vvref vref_s 0 0.9
rvref vref_s vref 100
vsum vref sum 0
vvout vref vout 0
vclk clk 0 0
vhold hold 0 {vdd}
vt3 trim3 0 {vdd}
csens iin vref 10p
rsens iin vref 100meg

xcore avdd 0 vref iref clk iin 0 hold 0 trim3 0 0 0 q vout vout sum alacount_core

.control
set num_threads=1
op
* vsum takes out of sum whatever the circuit puts in
let ileak_a = -i(vsum)
let q_v = v(q)
if q_v < 0.1
  echo "ileak_a = $&ileak_a"
else
  echo "leak.sp: q is $&q_v V, not 0: the latch did not clear"
end
.endc
.end
