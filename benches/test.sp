Alacount test: the whole channel on transistors in test mode, no input current
* tm_req = 1: the logic pulses rst, the pin is parked on vref and the test branch's 1.25 uA
* (one eighth of full scale) flows into sum. Prints count (ideal 32) and pass (the logic's
* flag, 1 for counts 30 to 34). {vdd} comes from the corner.

.model alacount_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/alacount_logic.vvp"]
.param tmreq=1 holdon=1 iin=0
.include $ROOT/benches/channel.inc
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/alacount_analog.spice
.save v(valid) v(pass) v(tm) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

* KLU, the faster sparse solver for this transient (the default solver stays for .noise), and
* bypass: a device whose terminal voltages have not moved is not evaluated again
.options klu bypass=1

.control
set num_threads=1
* XSPICE parts lower trtol from 7 to 1, which more than doubles the run; 7 again (on the
* first 6 us of conv the bits agree and vout at each decision within 0.3 mV: design notes)
set xtrtol=7
tran 2n 30.6u 0 20n
meas tran t_valid when v(valid)=$&vdd_c/2 rise=1
let t_read = t_valid + 50n
let cnt = (256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / vdd_c
meas tran count_raw find cnt at=$&t_read
meas tran pass_raw find v(pass) at=$&t_read
meas tran tm_raw find v(tm) at=$&t_read
let count = floor(count_raw + 0.5)
let pass = floor(pass_raw/vdd_c + 0.5)
let tm_level = floor(tm_raw/vdd_c + 0.5)
echo "count = $&count"
echo "pass = $&pass"
echo "tm_level = $&tm_level"
.endc
.end
