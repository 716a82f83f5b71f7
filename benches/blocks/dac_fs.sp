Alacount dac_fs: full scale of the DAC alone at trim code 8, DC
* iref 10 uA from avdd, q = 1, sum and dump held at vref (0.9 V), itest held where the test
* branch keeps it (about 1 V). vgn and vcn carry only the DAC. Prints dac_fs_pct, the current
* into sum over iref in %.
vavdd avdd 0 {vdd}
iiref avdd iref 10u
vsum sum 0 0.9
vdump dump 0 0.9
vitest itest 0 1.0
vq q 0 {vdd}
vqb qb 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xdac avdd 0 iref vgn vcn sum dump q qb trim3 trim2 trim1 trim0 itest dac

.control
set num_threads=1
op
let dac_fs_pct = -i(vsum) / 10e-6 * 100
echo "dac_fs_pct = $&dac_fs_pct"
.endc
.end
