Alacount conv: the whole channel on transistors converts one input current over a 256-clock window
* Prints count (the logic's count after its first window), err_counts (count minus
* Iin*256/10 uA), pavdd_uw (avdd power averaged over the window) and cint_pf (Cint at this
* corner). Trim at code 8.
* {iin} and {vdd} come from the row and the corner.

.model alacount_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/alacount_logic.vvp"]
.param tmreq=0 holdon=1
.include $ROOT/benches/channel.inc
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/alacount_analog.spice
.csparam iin_c={iin}

* Cint's value at this corner: a copy of the same MIM on its own node, ramped at 1 mV/us
* around 0 V, so that 1 nA of its current is 1 pF
xcintcopy cintcopy 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
vcintcopy cintcopy 0 pwl(0 -15.1m 30.2u 15.1m)

.save v(xdut.vout) v(xdut.sum) v(iin) v(vref) i(vcintcopy) i(vavdd) v(q) v(rst) v(valid) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(pass) v(ovr)

* KLU, the faster sparse solver for this transient (the default solver stays for .noise), and
* bypass: a device whose terminal voltages have not moved is not evaluated again
.options klu bypass=1

.control
set num_threads=1
* XSPICE parts lower trtol from 7 to 1, which more than doubles the run; 7 again (on the
* first 6 us of conv the bits agree and vout at each decision within 0.3 mV: design notes)
set xtrtol=7
tran 2n 30.2u 0 20n
* the first window ends where valid first rises; read the count half a period later
meas tran t_valid when v(valid)=$&vdd_c/2 rise=1
let t_read = t_valid + 50n
let cnt = (256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / vdd_c
meas tran count_raw find cnt at=$&t_read
let count = floor(count_raw + 0.5)
let err_counts = count - iin_c*256/10e-6
* the window: its 256 bits were sampled on the falling edges from t_valid - 255 T on
let t_ws = t_valid - 25.6u
meas tran iavdd avg i(vavdd) from=$&t_ws to=$&t_valid
let pavdd_uw = -iavdd * vdd_c * 1e6
meas tran icintcopy avg i(vcintcopy) from=1u to=30u
let cint_pf = -icintcopy * 1e9
echo "count = $&count"
echo "err_counts = $&err_counts"
echo "pavdd_uw = $&pavdd_uw"
echo "cint_pf = $&cint_pf"
* the logic's rst and valid, to show where a window went if no count is read
wrdata conv_logic.txt v(rst) v(valid)
* vout and q for the datasheet's plot (make demo), then sum, the pin and vref for the charge
* held at the window's ends (meas/residue.py)
linearize v(xdut.vout) v(q) v(xdut.sum) v(iin) v(vref)
wrdata conv_wave.txt v(xdut.vout) v(q) v(xdut.sum) v(iin) v(vref)
.endc
.end
