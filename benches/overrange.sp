Alacount overrange: 12 uA for two windows, then 9 uA, and the recovery (review item R1)
* The conv set-up with the input at 12 uA (over the 10 uA full scale) from the start until
* the second window ends, then 9 uA. Prints the count and ovr of each of five windows; the
* ideal count at 9 uA is 230.4. Over range, vout clips and the excess charge piles on the
* sensor's capacitance; the loop pays it back at IFS - Iin once the input returns.
.model alacount_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/alacount_logic.vvp"]
.param tmreq=0 holdon=1 iin=9u
.include $ROOT/benches/channel.inc
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/alacount_analog.spice
* 3 uA more until the end of the second window (valid rises at about 29.6 and 55.2 us)
iover vref iin pwl(0 0 1u 3u 55.3u 3u 55.31u 0)
.save v(valid) v(ovr) v(xdut.vout) v(iin) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

* KLU, the faster sparse solver for this transient (the default solver stays for .noise), and
* bypass: a device whose terminal voltages have not moved is not evaluated again
.options klu bypass=1

.control
set num_threads=1
* XSPICE parts lower trtol from 7 to 1, which more than doubles the run; 7 again (on the
* first 6 us of conv the bits agree and vout at each decision within 0.3 mV: design notes)
set xtrtol=7
tran 2n 132.2u 0 20n
let cnt = (256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / vdd_c
let w = 1
while w le 5
  meas tran tv when v(valid)=$&vdd_c/2 rise=$&w
  let tr = tv + 50n
  meas tran craw find cnt at=$&tr
  meas tran oraw find v(ovr) at=$&tr
  meas tran vmin min v(iin) from=0 to=$&tr
  let c = floor(craw + 0.5)
  let o = floor(oraw / vdd_c + 0.5)
  echo "count_w$&w = $&c"
  echo "ovr_w$&w = $&o"
  echo "iin_min_v_w$&w = $&vmin"
  let w = w + 1
end
.endc
.end
