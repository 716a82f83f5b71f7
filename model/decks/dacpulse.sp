Alacount model parameters: charge error of one DAC on-event
* params: qerr_c
* The comparator's srlatch cell drives q and qb, its inputs pulled low as the StrongARM pulls
* them, set at 20 ns and reset at 120 ns from a settled reset. Sum follows vref through an
* ideal source (the integrator's virtual ground). Dump is the DAC's own port on the vref wire.
* qerr_c is the charge drawn out of sum minus the DC on-current times q's width at half swing,
* so the latch's set and reset delays (the model's clock-to-q delays) stay out of it.

vavdd avdd 0 {vdd}
iiref avdd iref 10u
vvref vref_s 0 0.9
rvref vref_s vref 100
cw_vref vref 0 40f
esum sum_s 0 vref 0 1
vsum sum_s sum 0
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
csens iin vref 10p
rsens iin vref 100meg

* StrongARM outputs: high while the clock is low, one of them low while it is high. The DC
* values (set) give the operating point with q = 1 for the on-current; the transient starts
* in reset.
vsn s_n 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 70n 0 70.2n {vdd})
vrn r_n 0 dc {vdd} pwl(0 0 10n 0 10.2n {vdd} 120n {vdd} 120.2n 0 170n 0 170.2n {vdd})
xsr avdd 0 s_n r_n 0 q qb srlatch
* wires from the latch to the DAC's drivers and the logic's pin, as in the channel
cw_q q 0 14f
cw_qb qb 0 12f
cq_in q 0 5f

xdac avdd 0 iref vgn vcn sum vref q qb trim3 trim2 trim1 trim0 itest dac
xbias avdd 0 vgn vcn ibp_ota ibn_ota ibp_test bias
xtb avdd 0 itest ibp_test sum vref iin vref 0 0 testbranch
xota avdd 0 vref oo oo ibp_ota ibn_ota ota
cw_vgn vgn 0 10f
cw_vcn vcn 0 10f
cw_itest itest 0 8f

* Gear: with the trapezoidal rule the current in the source that holds sum rings from point
* to point by 0.8 uA after each edge. The integral keeps within 0.05 fC, but a sample of the
* current does not.
.options method=gear

.control
set num_threads=1

op
let ion = i(vsum)
set ion = "$&ion"

* the transient starts from the operating point in reset (q = 0)
alter vsn dc = $&v(avdd)
alter vrn dc = 0
tran 0.1n 220n 0 0.5n
* the source delivers into sum what the DAC draws
let isum = i(vsum)
let qn = v(q) / v(avdd)
meas tran ibase find isum at = 10n
meas tran qrise when qn = 0.5 rise = 1
meas tran qfall when qn = 0.5 fall = 1
meas tran qtot integ isum from = 10n to = 220n
let width = qfall - qrise
let qerr_c = qtot - ibase * 210e-9 - $ion * width
echo "on-current $ion A, q high from $&qrise to $&qfall s"
echo "qerr_c = $&qerr_c"
.endc
.end
