Alacount model parameters: OTA DC gain and output swing
* params: ota_gain vout_min_v vout_max_v
* A servo moves the OTA's inverting input until its output sits near v(tgt), which is swept
* over the output range; the gain is dvout/dvinn along the sweep. The servo's own gain is
* 0.9, so the loop is no harder than the unity-gain one the OTA is built for. The sweeps are
* slow ramps in transient, not DC sweeps: under the HSPICE compatibility that signoff sets,
* every DC point starts a fresh operating point, about 480 Newton iterations on the extracted
* OTA. 1.8 V in 100 us puts about 30 nA into the output's capacitance, small against the
* 12 uA load.

vavdd avdd 0 {vdd}
iiref avdd iref 10u
vvref vref 0 0.9
csens iin vref 10p
rsens iin vref 100meg

* bias as in the channel: the DAC's vgn and vcn into the bias block; DAC and test leg to dump
xdac avdd 0 iref vgn vcn vref vref 0 avdd avdd 0 0 0 itest dac
xbias avdd 0 vgn vcn ibp ibn ibp_test bias
xtb avdd 0 itest ibp_test vref vref iin vref 0 0 testbranch

xota avdd 0 vref inn out ibp ibn ota
vtgt tgt 0 dc 0.9 ac 1 pwl(0 0.05 100u 1.85)
bservo inn 0 v = 0.9 + 0.3 * tanh(3 * (v(out) - v(tgt)))
* positive: the OTA sources the load
iload out 0 0

.control
set num_threads=1

* gain at 0.9 V, no load: the small-signal ratio at the operating point
op
ac lin 1 1 1
let ota_gain = -real(v(out) / v(inn))
echo "ota_gain = $&ota_gain"

* swing: the OTA sources 12 uA, then sinks it; the narrower edges count. A transient starts
* from the sources' DC values, so the ramp's start is given to vtgt as its DC value.
alter vtgt dc = 0.05
alter iload dc = 12u
tran 0.1u 100u 0 0.5u
let adb = db(abs(deriv(v(out)) / deriv(v(inn))) + 1e-6)
meas tran lo find v(out) when adb = 40 rise = 1
meas tran hi find v(out) when adb = 40 fall = last
set lo_source = "$&lo"
set hi_source = "$&hi"

alter iload dc = -12u
tran 0.1u 100u 0 0.5u
let adb = db(abs(deriv(v(out)) / deriv(v(inn))) + 1e-6)
meas tran lo find v(out) when adb = 40 rise = 1
meas tran hi find v(out) when adb = 40 fall = last

echo "swing sourcing 12 uA: $lo_source to $hi_source V; sinking: $&lo to $&hi V"
let vout_min_v = ($lo_source + lo + abs($lo_source - lo)) / 2
let vout_max_v = ($hi_source + hi - abs($hi_source - hi)) / 2
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
.endc
.end
