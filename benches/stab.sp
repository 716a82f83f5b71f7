Alacount stab: integrator loop gain with its real loads in normal mode, test mode and reset
* Three copies of the channel (spice/alacount_analog.spice's alacount_core, every block as
* transistors), one a mode, each with its own bench sources. Each loop is broken between
* the OTA's output (vo, side x) and the integrator's output net (vout, side y) by Tian's
* probe: vp (series, 0 V DC) and ip (shunt into x). The DC loop is closed through the bench:
* 100 kohm from vout to sum holds the open integrator at its operating point and carries the
* test current's 1.25 uA in test mode (vout then sits 0.125 V below sum, inside the band). Its
* pole with Cint, about 0.3 MHz, lies a decade or more below every crossover, where Cint
* alone sets the feedback. meas/loopgain.py computes each loop gain and prints
* pm_deg for normal, test and reset, in that order.
*   normal: tm = 0, rst = 0, the pin on sum through the real release switch, with the
*           sensor's 10 pF and 100 Mohm; hold = 1 keeps q = 0 (DAC on dump) for a defined state
*   test:   tm = 1, rst = 0: the pin parked on vref, the test current into sum
*   reset:  rst = 1: the T-switch shorts vout to sum (unity gain), the pin parked
* The clock is held low (the comparator in precharge) and the trim code is 8.

.subckt stabmode vo vout sum tm rst hold
vavdd avdd 0 {vdd}
vvref vref_s 0 0.9
rvref vref_s vref 100
iiref avdd iref 10u
rclk clk 0 50
csens iin vref 10p
rsens iin vref 100meg
rtrim3 trim3 avdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
cq_in q 0 5f
xcore avdd 0 vref iref clk iin rst hold tm trim3 trim2 trim1 trim0 q vo vout sum alacount_core
rdc vout sum 100k
.ends

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/alacount_analog.spice

vhi hi 0 {vdd}
* normal mode
xn von voutn sumn 0 0 hi stabmode
vpn voutn von dc 0 ac 1
ipn 0 von dc 0 ac 0
* test mode
xt vot voutt sumt hi 0 hi stabmode
vpt voutt vot dc 0 ac 1
ipt 0 vot dc 0 ac 0
* reset
xr vor voutr sumr 0 hi 0 stabmode
vpr voutr vor dc 0 ac 1
ipr 0 vor dc 0 ac 0

.control
set num_threads=1
op
print v(von) v(sumn) v(vot) v(sumt) v(vor) v(sumr)
ac dec 40 1k 1g
wrdata stab_v.txt v(von) i(vpn) v(vot) i(vpt) v(vor) i(vpr)
alter vpn ac = 0
alter vpt ac = 0
alter vpr ac = 0
alter ipn ac = 1
alter ipt ac = 1
alter ipr ac = 1
ac dec 40 1k 1g
wrdata stab_i.txt v(von) i(vpn) v(vot) i(vpt) v(vor) i(vpr)
.endc
.end
