Known loop for meas/loopgain.py --modes: one two-pole loop of ideal controlled sources
* The loop of loop_known.sp with r1 = 50 kohm, c1 = 10 pF, alone (one mode in the files).
.param gm1=1m gm2=1m r2=10k c2=1p rl=10k cl=10p
g1 0 a y 0 {gm1}
ra a 0 50k
ca a 0 10p
g2 x 0 a 0 {gm2}
rx x 0 {r2}
cx x 0 {c2}
ry y 0 {rl}
cy y 0 {cl}
vp y x dc 0 ac 1
ip 0 x dc 0 ac 0
.control
set num_threads=1
ac dec 40 1k 1g
wrdata stab_v.txt v(x) i(vp)
alter vp ac = 0
alter ip ac = 1
ac dec 40 1k 1g
wrdata stab_i.txt v(x) i(vp)
.endc
.end
