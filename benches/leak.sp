Alacount leak: input error current from the integrator ramp, zero input, DAC held on dump
* The channel is reset to vref (rst), then rst is released with hold = 1, so q stays 0 and
* the DAC's current goes to the dump node, with no input current and the clock running.
* The integrator then ramps with whatever error current flows into sum. Two ramps in one run:
*   ramp 1, 3 to 9 us: zero input, slope s1 = -Ierr / Cint
*   ramp 2, 10 to 16 us: a known 10 nA injected into the pin, slope s2 = -(Ierr + 10 nA) / Cint
* so Ierr = 10 nA * s1 / (s2 - s1), free of Cint's corner. v(vout) - v(sum) is sampled once a
* clock at a fixed phase (60 ns after each rising edge) by meas/leakfit.py (the post script),
* which prints ierr_na and fails if vout leaves 0.6 to 1.15 V or a fit is poor.

.model alacount_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/alacount_logic.vvp"]
.param tmreq=0 holdon=2.2u iin=0
.include $ROOT/benches/channel.inc
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/alacount_analog.spice
* the known 10 nA for ramp 2, from the same return as the sensor
ical vref iin pwl(0 0 9.5u 0 9.6u 10n)
.save v(xdut.vout) v(xdut.sum) v(q) v(rst)

* KLU, the faster sparse solver for this transient (the default solver stays for .noise), and
* bypass: a device whose terminal voltages have not moved is not evaluated again
.options klu bypass=1

.control
set num_threads=1
* XSPICE parts lower trtol from 7 to 1, which more than doubles the run; 7 again (on the
* first 6 us of conv the bits agree and vout at each decision within 0.3 mV: design notes)
set xtrtol=7
tran 2n 16.2u 0 20n
let vdiff = v(xdut.vout) - v(xdut.sum)
wrdata leak_samples.txt vdiff v(xdut.vout) v(q)
.endc
.end
