* ota_drive: OTA output swing while it sources or sinks 12 uA, and its DC gain at 0.9 V
* A servo moves the inverting input until the output sits near v(tgt), which ramps over the
* output range; the swing edges are where the incremental gain dvout/dvinn falls to 40 dB.
* The ramps are slow transients, not DC sweeps: in the sign-off's HSPICE compatibility mode
* every DC point of the extracted OTA starts a fresh operating point (minutes a corner). 1.8 V
* in 100 us puts about 30 nA into the output's capacitance, small against the 12 uA load.

Vdd avdd 0 {vdd}
Vref vref 0 0.9
XO avdd 0 vref inn out ibp ibn ota
vtgt tgt 0 dc 0.9 ac 1 pwl(0 -0.1 100u 1.95)
bservo inn 0 v = 0.9 + 0.3 * tanh(3 * (v(out) - v(tgt)))
* positive: the OTA sources the load
Iload out 0 0

* bias block: a 5 uA sink on ibp, a 5 uA source into ibn from its own supply
Iibp ibp 0 5u
Vddb avddb 0 {vdd}
Iibn avddb ibn 5u

.control
set num_threads=1

* no load: DC gain at 0.9 V, the small-signal ratio at the operating point
op
ac lin 1 1 1
let dc_gain_db = db(abs(real(v(out) / v(inn))))
echo "dc_gain_db = $&dc_gain_db"

* the OTA sources 12 uA; a transient starts from the sources' DC values, so the ramp's start
* is given to vtgt as its DC value
alter vtgt dc = -0.1
alter iload dc = 12u
tran 0.1u 100u 0 0.5u
let adb = db(abs(deriv(v(out)) / deriv(v(inn))) + 1e-6)
meas tran vout_lo_src12_v find v(out) when adb = 40 rise = 1
meas tran vout_hi_src12_v find v(out) when adb = 40 fall = last

* the OTA sinks 12 uA
alter iload dc = -12u
tran 0.1u 100u 0 0.5u
let adb = db(abs(deriv(v(out)) / deriv(v(inn))) + 1e-6)
meas tran vout_lo_snk12_v find v(out) when adb = 40 rise = 1
meas tran vout_hi_snk12_v find v(out) when adb = 40 fall = last
.endc
.end
