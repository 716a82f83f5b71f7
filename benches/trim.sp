Alacount trim: DAC full scale against the trim code, 0 to 15 (review item R2)
* The DAC with the bias tree and its loads (an OTA, the test branch), the 10 uA reference
* from avdd, sum and dump held at vref by bench sources, q = 1. Each code's full scale is
* printed as fs_codeN (% of 10 uA), then the smallest and largest step between codes
* (% of full scale) and whether the sweep is monotonic.
vavdd avdd 0 {vdd}
iiref avdd iref 10u
vvref vref 0 0.9
vq q 0 {vdd}
vqb qb 0 0
vtm tm 0 0
vrst rst 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xdac avdd 0 iref vgn vcn sumd dumpd q qb trim3 trim2 trim1 trim0 itest dac
xbias avdd 0 vgn vcn ibp_ota ibn_ota ibp_test bias
xtb avdd 0 itest ibp_test vref vref iin vref tm rst testbranch
xota avdd 0 vref oo oo ibp_ota ibn_ota ota
rsens iin vref 100meg
vsumd sumd 0 0.9
vdumpd dumpd 0 0.9

.control
set num_threads=1
let fs = vector(16)
let code = 0
while code lt 16
  let b3 = floor(code / 8)
  let b2 = floor(code / 4) - 2 * b3
  let b1 = floor(code / 2) - 4 * b3 - 2 * b2
  let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
  alter vt3 dc = b3 * $&vdd_c
  alter vt2 dc = b2 * $&vdd_c
  alter vt1 dc = b1 * $&vdd_c
  alter vt0 dc = b0 * $&vdd_c
  op
  let fsv = -i(vsumd) / 10e-6 * 100
  let fs[code] = fsv
  echo "fs_code$&code = $&fsv"
  let code = code + 1
end
let steps = fs[1,15] - fs[0,14]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let monotonic = step_min gt 0
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
echo "monotonic = $&monotonic"
.endc
.csparam vdd_c={vdd}
.end
