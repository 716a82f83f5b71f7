Alacount match: DAC full scale and test-to-full-scale ratio, DC, one mismatch draw a run
* The DAC, the bias tree and the test branch as transistors (leaf cells), with their real
* neighbours: the bias tree feeds an OTA (in unity gain at vref) and the test branch, the
* 10 uA reference comes from avdd. Sum and dump are held at vref (0.9 V) by bench sources
* that measure the currents: the DAC's sum side (q = 1) and, apart, the test branch's sum side
* (tm = 1). Trim code 8. Prints:
*   dac_fs_pct          DAC full-scale current in % of 10 uA
*   test_ratio_err_pct  (8 * Itest / IFS - 1) in %
*   ota_ibp_ua, ota_ibn_ua, ota_idd_ua  the OTA's bias currents as the bias block delivers
*                       them (design 5 and 5 uA) and the OTA's supply current (design
*                       58.6 uA at tt), the OTA on its own supply (review item R5)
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
* the channel under test
xdac avdd 0 iref vgn vcn sumd dumpd q qb trim3 trim2 trim1 trim0 itest dac
xbias avdd 0 vgn vcn ibp_ota ibn_ota ibp_test bias
xtb avdd 0 itest ibp_test sumt dumpt iin vref tm rst testbranch
xota avdd_ota 0 vref oo oo ibp_o ibn_o ota
vavdd_ota avdd_ota 0 {vdd}
* 0 V sources that read the bias currents: the bias block sinks ibp from the OTA and
* sources ibn into it
vibp ibp_o ibp_ota 0
vibn ibn_ota ibn_o 0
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
let ota_ibp_ua = i(vibp) * 1e6
let ota_ibn_ua = i(vibn) * 1e6
let ota_idd_ua = -i(vavdd_ota) * 1e6
echo "ota_ibp_ua = $&ota_ibp_ua"
echo "ota_ibn_ua = $&ota_ibn_ua"
echo "ota_idd_ua = $&ota_idd_ua"
.endc
.end
