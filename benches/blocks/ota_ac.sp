ota_ac: open-loop gain of the integrator OTA and its loop gain in the three loops it sees
* (normal mode, test mode, reset), by Middlebrook's double injection at the OTA output.
* Run: make block BENCH=ota_ac CORNER=tt (or ss_cold, ff_hot, or a crossing corner of benches/crossings.toml).
* Loop break: node a = OTA output pin, node b = vout net (Cint bottom plate, comparator
* gate, wire). Copy "v" injects a series voltage (Tv = -v(a)/v(b)); copy "i" injects a
* current into a (Ti = -i_driver/i_load); T = (Tv*Ti - 1)/(Tv + Ti + 2). Each copy has its
* own vref source so that the injections do not couple. The DC loop is closed by a 1e9 H
* inductor from vout to sum (resonance with Cint near 2 Hz, far below the band).

* transmission gate of lvt devices, about 1 kohm on at 0.9 V (tt): release, park and T-switch halves;
* the same gate of nfet_01v8 8/0.15 and pfet_01v8 16/0.15 reads 100 kohm at ss 1.62 V -40 C (see doc/blocks/ota.md)
.subckt tg a b en enb avdd avss
XN a en b avss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XP a enb b avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
.ends
* comparator input: a StrongARM input gate copy, about 20 fF
.subckt cmpload g avss
XC avss g avss avss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
.ends
* one integrator channel around the OTA; relon/reloff: release switch; rst/rstb: T-switch
.subckt chan a b avdd avss vref relon reloff rst rstb csum=0.2p
Iibp ibp avss 5u
Iibn avdd ibn 5u
XO avdd avss vref sum a ibp ibn ota
XCint sum b sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
Lcl b sum 1e9
* wire estimate 50 fF on vout; DAC/switch parasitics on sum
Cwo b avss 50f
XCmp b avss cmpload
Csum sum avss {csum}
XRel sum pin relon reloff avdd avss tg
XPark pin vref reloff relon avdd avss tg
* sensor: 10 pF and 100 Mohm to vref
Csens pin vref 10p
Rsens pin vref 100Meg
XT1 b mid rst rstb avdd avss tg
XT2 mid sum rst rstb avdd avss tg
XTsh mid vref rstb rst avdd avss tg
.ends

Vdd avdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
* normal mode: release on, T-switch off, 0.2 pF at sum
VrfNv rNv 0 0.9
RrfNv rNv vrefNv 100
XNv an bn avdd 0 vrefNv hi lo lo hi chan csum=0.2p
VNv bn an dc 0 ac 1
VrfNi rNi 0 0.9
RrfNi rNi vrefNi 100
XNi ani bni avdd 0 vrefNi hi lo lo hi chan csum=0.2p
VNs bni ani dc 0
INi 0 ani dc 0 ac 1
* test mode: pin parked on vref, 0.3 pF at sum
VrfTv rTv 0 0.9
RrfTv rTv vrefTv 100
XTv at bt avdd 0 vrefTv lo hi lo hi chan csum=0.3p
VTv bt at dc 0 ac 1
VrfTi rTi 0 0.9
RrfTi rTi vrefTi 100
XTi ati bti avdd 0 vrefTi lo hi lo hi chan csum=0.3p
VTs bti ati dc 0
ITi 0 ati dc 0 ac 1
* reset: pin parked, T-switch closed across Cint (unity gain), 0.3 pF at sum
VrfRv rRv 0 0.9
RrfRv rRv vrefRv 100
XRv ar br avdd 0 vrefRv lo hi hi lo chan csum=0.3p
VRv br ar dc 0 ac 1
VrfRi rRi 0 0.9
RrfRi rRi vrefRi 100
XRi ari bri avdd 0 vrefRi lo hi hi lo chan csum=0.3p
VRs bri ari dc 0
IRi 0 ari dc 0 ac 1
* open loop: inn follows out at DC through 1e9 H, AC-grounded by 1 F; load = normal-mode
* effective load: Cint in series with 10.2 pF at sum (3.4 pF) plus 70 fF
Vro ro 0 0.9
Vin inpo ro dc 0 ac 1
Iibpo ibpo 0 5u
Iibno avdd ibno 5u
XOL avdd 0 inpo inno outo ibpo ibno ota
Lol outo inno 1e9
Col inno ro 1
Clo outo 0 3.43p

.control
set num_threads=1
op
let ron_rel = 1/(@m.xnv.xrel.xn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xnv.xrel.xp.msky130_fd_pr__pfet_01v8_lvt[gds])
print v(an) v(at) v(ar) v(outo) ron_rel
ac dec 40 10 1g
let adb = db(v(outo))
meas ac a0_db find adb at=10
meas ac gbw_hz when adb=0
* normal
let tv_n = -v(an)/v(bn)
let ib_n = -i(vns)
let ti_n = -(ib_n - 1)/ib_n
let t_n = (tv_n*ti_n - 1)/(tv_n + ti_n + 2)
let tdb_n = db(t_n)
let tph_n = 180/pi*cph(t_n)
meas ac fc_normal_hz when tdb_n=0 fall=last
meas ac ph_n find tph_n at=fc_normal_hz
let pm_deg_normal = 180 + ph_n
* test
let tv_t = -v(at)/v(bt)
let ib_t = -i(vts)
let ti_t = -(ib_t - 1)/ib_t
let t_t = (tv_t*ti_t - 1)/(tv_t + ti_t + 2)
let tdb_t = db(t_t)
let tph_t = 180/pi*cph(t_t)
meas ac fc_test_hz when tdb_t=0 fall=last
meas ac ph_t find tph_t at=fc_test_hz
let pm_deg_test = 180 + ph_t
* reset
let tv_r = -v(ar)/v(br)
let ib_r = -i(vrs)
let ti_r = -(ib_r - 1)/ib_r
let t_r = (tv_r*ti_r - 1)/(tv_r + ti_r + 2)
let tdb_r = db(t_r)
let tph_r = 180/pi*cph(t_r)
meas ac fc_reset_hz when tdb_r=0 fall=last
meas ac ph_r find tph_r at=fc_reset_hz
let pm_deg_reset = 180 + ph_r
* first crossing in normal mode (the sensor branch; the release switch lifts the gain near 0 dB later)
meas ac fc1_normal_hz when tdb_n=0 fall=1
meas ac t1k_normal_db find tdb_n at=1e3
print pm_deg_normal pm_deg_test pm_deg_reset
wrdata ota_ac_loops.txt adb tdb_n tph_n tdb_t tph_t tdb_r tph_r
.endc
.end
