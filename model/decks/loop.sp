Alacount model parameters: the integrator loop's response to current steps at sum
* params: vs_start_v vo_start_v
* The core as in the channel (ota, dac, bias, test branch, Cint, T-switch, comparator), reset
* and then released with hold = 1, so the DAC stays on dump and the comparator is cleared.
* A bench source then steps the current into sum like the DAC and the sensor do. The
* waveform goes to loop_wave.txt, where model/loopfit.py fits the loop's network to it.
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/alacount_analog.spice

vavdd avdd 0 pwl(0 0 1u {vdd})
vvref vref_s 0 pwl(0 0 1u 0.9)
rvref vref_s vref 100
iiref avdd iref pwl(0 0 1u 10u)
vclk clk 0 0
csens iin vref 10p
rsens iin vref 100meg
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vhold hold 0 {vdd}
vtm tm 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xdut avdd 0 vref iref clk iin rst hold tm trim3 trim2 trim1 trim0 q vout vout sum alacount_core

* steps of 5 and 10 uA, each reversed before vout leaves its band
isum 0 sum pwl(0 0 2.2u 0 2.201u 5u 2.5u 5u 2.501u -5u 2.8u -5u 2.801u 0 3.2u 0
+ 3.201u 10u 3.3u 10u 3.301u -10u 3.4u -10u 3.401u 0)

.options klu bypass=1
.control
set num_threads=1
tran 1n 3.86u 0 2n
meas tran vs_start find v(sum) at=2.19u
meas tran vo_start find v(vout) at=2.19u
meas tran vr_start find v(vref) at=2.19u
let vs_start_v = vs_start - vr_start
let vo_start_v = vo_start - vr_start
echo "vs_start_v = $&vs_start_v"
echo "vo_start_v = $&vo_start_v"
linearize v(sum) v(vout) v(vref)
wrdata loop_wave.txt v(sum) v(vout) v(vref)
.endc
.end
