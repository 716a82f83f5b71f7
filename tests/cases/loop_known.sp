Known loops for meas/loopgain.py: three two-pole loops of ideal controlled sources
* Each loop: g1 pushes gm1*v(y) into node a (R1 || C1), g2 pulls gm2*v(a) out of node x
* (R2 || C2); the probe breaks the loop between x and y, which carries the load Rl || Cl.
* Return ratio T = gm1 gm2 Z1 (Z2 || Zl); tests/test_loopgain.py computes it in closed form.
.param gm1=1m gm2=1m r2=10k c2=1p rl=10k cl=10p
.subckt loop x y r1=100k c1=1p
g1 0 a y 0 {gm1}
ra a 0 {r1}
ca a 0 {c1}
g2 x 0 a 0 {gm2}
rx x 0 {r2}
cx x 0 {c2}
ry y 0 {rl}
cy y 0 {cl}
.ends
* loops, in the order of meas/loopgain.py's modes
x1 x1 y1 loop r1=100k c1=1p
x2 x2 y2 loop r1=100k c1=100p
x3 x3 y3 loop r1=20k c1=20p
vp1 y1 x1 dc 0 ac 1
vp2 y2 x2 dc 0 ac 1
vp3 y3 x3 dc 0 ac 1
ip1 0 x1 dc 0 ac 0
ip2 0 x2 dc 0 ac 0
ip3 0 x3 dc 0 ac 0
.control
set num_threads=1
ac dec 40 1k 1g
wrdata stab_v.txt v(x1) i(vp1) v(x2) i(vp2) v(x3) i(vp3)
alter vp1 ac = 0
alter vp2 ac = 0
alter vp3 ac = 0
alter ip1 ac = 1
alter ip2 ac = 1
alter ip3 ac = 1
ac dec 40 1k 1g
wrdata stab_i.txt v(x1) i(vp1) v(x2) i(vp2) v(x3) i(vp3)
.endc
.end
