* ota_drive: OTA output swing while it sources or sinks 12 uA, and its DC gain at 0.9 V
* Inverting gain of -1 around 0.9 V through 1 Gohm resistors; the swing edges are where the
* incremental gain dvout/dvinn falls to 40 dB. Bias currents as the bias block gives them.

Vdd avdd 0 {vdd}
Vref vref 0 0.9
Vin vin 0 0.9
R1 vin inn 1G
R2 inn out 1G
XO avdd 0 vref inn out ibp ibn ota
Iload out 0 0

* bias block: a 5 uA sink on ibp, a 5 uA source into ibn from its own supply
Iibp ibp 0 5u
Vddb avddb 0 {vdd}
Iibn avddb ibn 5u

.control
set num_threads=1

* The sweep starts below ground so that out reaches its upper edge at 1.98 V too.

* no load: DC gain at 0.9 V
dc vin -0.2 1.7 5m
let adb = db(abs(deriv(v(out)) / deriv(v(inn))))
meas dc dc_gain_db find adb when v(out)=0.9

* the OTA sources 12 uA
alter iload dc = 12u
dc vin -0.2 1.7 5m
let adb = db(abs(deriv(v(out)) / deriv(v(inn))))
meas dc vout_hi_src12_v find v(out) when adb=40 rise=1
meas dc vout_lo_src12_v find v(out) when adb=40 fall=1

* the OTA sinks 12 uA
alter iload dc = -12u
dc vin -0.2 1.7 5m
let adb = db(abs(deriv(v(out)) / deriv(v(inn))))
meas dc vout_hi_snk12_v find v(out) when adb=40 rise=1
meas dc vout_lo_snk12_v find v(out) when adb=40 fall=1
.endc
.end
