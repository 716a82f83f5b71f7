Alacount model parameters: noise charge at the summing node per clock period
* params: qnoise_c
*
* An estimate from .noise of the integrator in normal mode with the DAC on (q = 1) and its
* real neighbours: the OTA with Cint and its bias tree, the dac steering into sum, the
* test branch (release switch on, test current to dump), the sensor's 10 pF and 100 Mohm
* and the vref pin's 100 ohm. The sensor current source carries the DAC's current at DC.
*
* The model adds an independent charge each period, which moves vout by -q/Cint. Its rms
* value is Cint times the rms change of vout over one period T = 100 ns:
*   qnoise_c^2 = Cint^2 * integral of Svout(f) * 4 sin^2(pi f T) df, 1 kHz to 1 GHz
* Svout is the output noise density at vout; Cint is read from the transfer itself at
* 100 kHz (Cint = 1 / (2 pi f |vout/iin|)). For a white current noise Si at sum this gives
* Si T / 2. The OTA's voltage noise does not accumulate like a current noise, so an
* independent charge of this size each period overstates its slow part.
* Above 10 MHz the weight swings with a 10 MHz period, so that part of the band runs on a
* linear grid of four points a period. Above 100 MHz the density falls as 1/f, and the
* part beyond 1 GHz would add 1 to 2 % of the variance. The deck keeps the default solver,
* because KLU breaks .noise.

Vdd avdd 0 {vdd}
Vvr vrs 0 0.9
Rvr vrs vref 100
Cvr vref 0 40f
Iref avdd iref 10u
Vq q 0 {vdd}
Vqb qb 0 0
Vtm tm 0 0
Vrst rst 0 0
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

xdac avdd 0 iref vgn vcn sum vref q qb trim3 trim2 trim1 trim0 itest dac
xbias avdd 0 vgn vcn ibp_ota ibn_ota ibp_test bias
xota avdd 0 vref sum vout ibp_ota ibn_ota ota
xcint sum vout sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xtb avdd 0 itest ibp_test sum vref iin vref tm rst testbranch
Isens vref iin dc 10u ac 1
Csens iin vref 10p
Rsens iin vref 100meg
Csum sum 0 20f
Cvout vout 0 22f

* 1 MH from vout to sum closes the integrator at DC and carries the difference between the
* sensor source and the DAC; it is noiseless and above 1 kHz it is far above Cint
Ldc vout sum 1e6

* a 160 kohm res_high_po beside an ideal resistor set to its value: the kit's poly
* resistors must make thermal noise in .noise
Ichk 0 rchk dc 1n ac 1
xrchk rchk 0 0 sky130_fd_pr__res_high_po_0p35 L=160
Iideal 0 rideal dc 0 ac 1
Rideal rideal 0 160k

.control
set num_threads=1

* low band, log grid; vectors live in their plot, so results pass on as variables
noise v(vout) Isens dec 20 1k 10meg
setplot noise1
let f = frequency
let w = 4*sin(pi*f*100e-9)^2
let part = integ(onoise_spectrum^2*w)
let slow = part[length(part) - 1]
* 100 kHz is point 40 of the grid
let cint = inoise_spectrum[40]/(2*pi*f[40]*onoise_spectrum[40])
let fchk = f[40]
set slow = "$&slow"
set cint = "$&cint"
set fchk = "$&fchk"

* high band, linear grid
noise v(vout) Isens lin 397 10meg 1g
setplot noise3
let f = frequency
let w = 4*sin(pi*f*100e-9)^2
let part = integ(onoise_spectrum^2*w)
let shigh = part[length(part) - 1]
set shigh = "$&shigh"

* poly resistor against the ideal one (a single-point run leaves one spectrum plot)
op
let rpoly = v(rchk)/1n
set rpoly = "$&rpoly"
alter Ichk dc = 0
alter Rideal $rpoly
noise v(rchk) Ichk lin 1 10k 10k
let npoly = onoise_spectrum
set npoly = "$&npoly"
noise v(rideal) Iideal lin 1 10k 10k
let rnoise = ($npoly/onoise_spectrum)^2

let qnoise_c = $cint*sqrt($slow + $shigh)
let cint_pf = $cint*1e12
let share_high = $shigh/($slow + $shigh)
echo "Cint from the transfer at $fchk Hz: $&cint_pf pF; share of the variance above 10 MHz $&share_high"
echo "res_high_po of $rpoly ohm: noise power against an ideal resistor $&rnoise"
if rnoise gt 0.95 and rnoise lt 1.05 and qnoise_c gt 0 and abs($fchk - 1e5) lt 1
  echo "qnoise_c = $&qnoise_c"
else
  echo "error: poly resistor noise or the noise integral is wrong"
  quit 1
end
.endc
.end
