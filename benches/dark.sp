Alacount dark: the first conversion after a dark period that left the integrator at its rail
* Second design review, case 2. The conv set-up with no input; after reset, 1 uA is drawn out
* of the pin for 5 us, which leaves the channel as a long dark period with an error current
* out of sum would: vout clipped high with Cint charged (about 5 pC) and sum drooped. Then
* 0.5 uA arrives just after the first window ends. Prints count_first (the dark window),
* count (the next window) and err_counts = count - 0.5 uA * 256 / 10 uA.
.model alacount_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/alacount_logic.vvp"]
.param tmreq=0 holdon=1 iin=0
.include $ROOT/benches/channel.inc
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/alacount_analog.spice
* the dark state: 1 uA out of the pin from 3 to 8 us (5 pC)
idark vref iin pwl(0 0 3u 0 3.01u -1u 8u -1u 8.01u 0)
* the light returns just after the first window ends (its valid rises at about 29.6 us)
ilight vref iin pwl(0 0 29.65u 0 29.66u 0.5u)
.save v(valid) v(xdut.vout) v(xdut.sum) v(rst) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

* KLU, the faster sparse solver for this transient (the default solver stays for .noise), and
* bypass: a device whose terminal voltages have not moved is not evaluated again
.options klu bypass=1

.control
set num_threads=1
* XSPICE parts lower trtol from 7 to 1, which more than doubles the run; 7 again (on the
* first 6 us of conv the bits agree and vout at each decision within 0.3 mV: design notes)
set xtrtol=7
tran 2n 58u 0 20n
let cnt = (256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / vdd_c
meas tran t1 when v(valid)=$&vdd_c/2 rise=1
meas tran t2 when v(valid)=$&vdd_c/2 rise=2
let tr1 = t1 + 50n
let tr2 = t2 + 50n
meas tran c1raw find cnt at=$&tr1
meas tran c2raw find cnt at=$&tr2
meas tran vout_dark max v(xdut.vout) from=9u to=29u
meas tran sum_dark min v(xdut.sum) from=9u to=29u
let count_first = floor(c1raw + 0.5)
let count = floor(c2raw + 0.5)
let err_counts = count - 0.5e-6 * 256 / 10e-6
echo "count_first = $&count_first"
echo "count = $&count"
echo "err_counts = $&err_counts"
echo "vout_dark_v = $&vout_dark"
echo "sum_dark_v = $&sum_dark"
.endc
.end
