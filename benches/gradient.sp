Alacount gradient: DAC full scale and test ratio with a linear gradient over the drawn positions
* The cells are the copies that meas/gradient.py writes, each listed device shifted by the
* gradient at its drawn centre; otherwise the match bench's circuit at one operating point:
* DAC, bias tree, test branch and an OTA load, 10 uA reference from avdd, sum and dump held at
* vref by bench sources, trim code 8, q = 1, tm = 1.
vavdd avdd 0 {vdd}
iiref avdd iref 10u
vvref vref 0 0.9
vq q 0 {vdd}
vqb qb 0 0
vtm tm 0 {vdd}
vrst rst 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xdac avdd 0 iref vgn vcn sumd dumpd q qb trim3 trim2 trim1 trim0 itest dac
xbias avdd 0 vgn vcn ibp_ota ibn_ota ibp_test bias
xtb avdd 0 itest ibp_test sumt dumpt iin vref tm rst testbranch
xota avdd 0 vref oo oo ibp_ota ibn_ota ota
csens iin vref 10p
rsens iin vref 100meg
vsumd sumd 0 0.9
vdumpd dumpd 0 0.9
vsumt sumt 0 0.9
vdumpt dumpt 0 0.9

.control
set num_threads=1
op
let ifs = -i(vsumd)
let itst = i(vsumt)
let dac_fs_pct = ifs / 10e-6 * 100
let test_ratio_err_pct = (8 * itst / ifs - 1) * 100
echo "dac_fs_pct = $&dac_fs_pct"
echo "test_ratio_err_pct = $&test_ratio_err_pct"
let dac_fs_ppm = (ifs / 10e-6 - 1) * 1e6
echo "dac_fs_ppm = $&dac_fs_ppm"
.endc
.end
