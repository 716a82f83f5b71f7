Alacount model parameters: DAC full-scale current and output conductance
* params: idac_a gdac_s
* Trim code 8, q = 1, dump at vref, sum stepped 10 mV either side of 0.9 V. At DC the DAC's
* neighbours touch it only through gates on vgn and vcn (bias block) or on its own test leg
* (test branch), so the DAC stands alone here, with itest held where the test branch keeps it.

vavdd avdd 0 {vdd}
iiref avdd iref 10u
vdump dump 0 0.9
vsum sum 0 0.9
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
dc vsum 0.89 0.91 0.01
* the source delivers what the DAC draws out of sum
let idac = -i(vsum)
let idac_a = idac[1]
let gdac_s = (idac[2] - idac[0]) / 0.02
echo "idac_a = $&idac_a"
echo "gdac_s = $&gdac_s"
.endc
.end
