# ota: folded-cascode integrator OTA, kit device generators and hand-painted wires

drc off
snap internal
cellname rename (UNNAMED) ota
load ota

# ---- devices and their terminal geometry
# Every device has its own guard ring and one gate contact (top or bottom). Positions are
# the centre of the generated cell, in um. Left and right S/D stripes are "l" and "r".
proc dev {name model w l x y gate ring} {
  global D
  set p [string match *pfet* $model]
  box ${x}um ${y}um ${x}um ${y}um
  magic::gencell sky130::$model $name w $w l $l nf 1 guard 1 \
      topc [expr {$gate eq "top"}] botc [expr {$gate eq "bot"}] \
      viagt [expr {$ring eq "top" ? 100 : 0}] viagb [expr {$ring eq "bot" ? 100 : 0}]
  select cell $name
  lassign [box values] x1 y1 x2 y2
  move e [format %.3f [expr {$x - ($x1 + $x2) * 0.0025}]]um
  move n [format %.3f [expr {$y - ($y1 + $y2) * 0.0025}]]um
  set D($name) [list $p $w $l $x $y $gate]
}

proc sdx {name side} {
  global D
  lassign $D($name) p w l x
  expr {$side eq "l" ? $x - $l / 2.0 - 0.145 : $x + $l / 2.0 + 0.145}
}

# diffusion span and gate strap height
proc diff {name} {
  global D
  lassign $D($name) p w l x y gate
  set off [expr {($p ? 0.18 : 0.155) * ($gate eq "top" ? -1 : 1)}]
  list [expr {$y + $off - $w / 2.0}] [expr {$y + $off + $w / 2.0}]
}

proc gy {name} {
  global D
  lassign $D($name) p w l x y gate
  set d [expr {$w / 2.0 + ($p ? 0.14 : 0.12)}]
  expr {$gate eq "top" ? $y + $d : $y - $d}
}

# guard-ring met1 on the ring side
proc ry {name} {
  global D
  lassign $D($name) p w l x y gate
  set d [expr {$w / 2.0 + ($p ? 0.74 : 0.715) - 0.085}]
  expr {$gate eq "top" ? $y - $d : $y + $d}
}

proc cx {name} { global D; lindex $D($name) 3 }

# channel centre, for centroids
proc centre {name} {
  lassign [diff $name] lo hi
  list [cx $name] [expr {($lo + $hi) / 2.0}]
}

# ---- paint
proc rect {layer x1 y1 x2 y2} {
  set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
  set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
  box [format %.3f $xa]um [format %.3f $ya]um [format %.3f $xb]um [format %.3f $yb]um
  paint $layer
}

proc via {type x y} {
  set h [dict get {via1 0.13 via2 0.14 via3 0.16} $type]
  rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via1 onto a horizontal met1 line, padded so that met1 surrounds it along the line
proc v1 {x y} {
  rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  via via1 $x $y
}

# via1 onto a source/drain stripe, padded along the stripe
proc v1s {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  via via1 $x $y
}

proc m2 {x y1 y2} { rect metal2 [expr {$x - 0.14}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.14}] [expr {max($y1, $y2) + 0.2}] }
proc m3 {y x1 x2} { rect metal3 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.2}] }
proc m4 {x y1 y2} { rect metal4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.25}] }
proc m1h {y x1 x2 {h 0.115}} { rect metal1 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] }
proc m1v {x y1 y2 {h 0.15}} { rect metal1 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 }

# stripe to a met3 trunk at height t: via1 near the stripe's end, met2 up or down, via2
proc tap {name side t} {
  set x [sdx $name $side]
  lassign [diff $name] lo hi
  if {$t > $hi} {
    set v [expr {$hi - 0.2}]
  } elseif {$t < $lo} {
    set v [expr {$lo + 0.2}]
  } else {
    set v $t
  }
  v1s $x $v
  m2 $x $v $t
  via via2 $x $t
}

# gate strap to a met3 trunk
proc gtap {name t} {
  global D
  set x [cx $name]
  set g [gy $name]
  v1 $x $g
  m2 $x $g $t
  via via2 $x $t
}

# stripe joined in met1 to a rail or gate line at height t
proc patch {name side t} {
  set x [sdx $name $side]
  lassign [diff $name] lo hi
  set e [expr {$t > $hi ? $hi - 0.1 : $lo + 0.1}]
  rect metal1 [expr {$x - 0.115}] $e [expr {$x + 0.115}] $t
}

# met1 to met4 stack
proc stack {x y} {
  v1 $x $y
  rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  via via2 $x $y
  rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  via via3 $x $y
  rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc pin {name layer x y index} {
  box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
  label $name c $layer
  port make $index
}

set PL sky130_fd_pr__pfet_01v8_lvt
set N  sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt

# ---- rows, bottom to top
# band C: input pair, tail and bias row, all NMOS cells standing on y = 0
# band B: vbpc leg, PMOS cascodes either side of the NMOS mirror
# band A: the two rows of 16/2 lvt PMOS units on ibp, CC over the upper row's right half
set yPair 5.84
set yTail 2.34
set yP3 20.42
set yM 17.14
set yC [expr {$yM + 3.98}]
set yP2 35.26
set yP1 [expr {$yP2 + 17.84}]

# trunks (met3)
set tInp -1.2
set tInn -1.9
set tVbnc 6.1
set tTail 12.3
set tF1c 13.0
set tF2c 13.7
set tVbpc 14.4
set tS1 18.8
set tS2 19.5
set tOut 23.6
set tM 24.3
set tF1 [expr {$yP2 + 8.59}]
set tF2 [expr {$yP2 + 9.29}]

# ---- input pair: ABBA, so a gradient along the row moves both sides alike
set i 0
foreach name {MN1a MN2a MN2b MN1b} {
  dev $name $NL 10 0.5 [expr {1.175 + 2.65 * $i}] $yPair bot bot
  incr i
}

# ---- tail units, ibn diode, vbpc leg and vbnc leg
set x 10.6
foreach {name model w l} {MNBP N 3 2  MNTa N 3 1  MNTb N 3 1  MNTc N 3 1  MNTd N 3 1  MNTe N 3 1
                          MNTf N 3 1  MNB N 3 1  MNBD N 1.5 0.5  MNBT N 1 8} {
  set hw [expr {$l / 2.0 + 0.925}]
  set hh [expr {$w / 2.0 + 0.84}]
  dev $name [set $model] $w $l [expr {$x + $hw}] $hh top bot
  set x [expr {$x + 2 * $hw + 0.3}]
}

# ---- PMOS cascodes and the vbpc diode stack, tops on band A
# Each cascode is four 10/1 pieces, ABBA left of the mirror and again right of it.
set xC1 [expr {1.98 + 3.96 * 2 + 1.045}]
set xM [expr {$xC1 + 3 * 2.96 + 4.775}]
set xR [expr {$xM + 3 * 3.15 + 4.105}]
set i 0
foreach name {MPC1a MPC2a MPC2b MPC1b} {
  dev $name $PL 10 1 [expr {$xC1 + 2.96 * $i}] $yP3 top bot
  dev [string map {a c b d} $name] $PL 10 1 [expr {$xR + 2.96 * $i}] $yP3 top bot
  incr i
}
dev MPBD $PL 10 1 [expr {$xC1 - 2.96}] $yP3 top bot
dev MPBT $PL 2.5 2 [expr {$xC1 - 2.96 - 3.46}] [expr {$yP3 + 3.75}] top bot

# ---- NMOS mirror and its cascodes: ABBA columns, the cascode above its mirror device
# The cascode sits 0.25 um left so that the two source/drain stripes line up.
set cols {1a 2a 2b 1b}
for {set i 0} {$i < 4} {incr i} {
  set c [expr {$xM + 3.15 * $i}]
  set k [lindex $cols $i]
  dev MNM$k $N 2 1 $c $yM top bot
  dev MNC$k $N 2 0.5 [expr {$c - 0.25}] $yC top bot
}

# ---- folding units: two rows of ABBA, the second row mirrored, so both sides share one
# centroid in x and in y. MPD1, MPD2 and MPBN are units of the same mirror at the row ends.
set row1 {MPD1 MPF1a MPF2a MPF2b MPF1b MPF1c MPF2c MPF2d MPF1d MPF1e MPF2e MPD2}
set row2 {MPBN MPF2f MPF1f MPF1g MPF2g MPF2h MPF1h MPF1i MPF2i MPF2j MPF1j DUMP}
for {set k 0} {$k < 12} {incr k} {
  set x [expr {1.98 + 3.96 * $k}]
  dev [lindex $row1 $k] $PL 16 2 $x $yP1 bot top
  dev [lindex $row2 $k] $PL 16 2 $x $yP2 top bot
}

# ---- CC, 24 x 24 MIM over the upper unit row: top plate on out, bottom plate on avss.
# The avss plate screens the row's wiring from out. Its met3 keeps 1.34 um from the f trunks.
set xCC 35.2
set yCC [expr {$tF2 + 14.0}]
box ${xCC}um ${yCC}um ${xCC}um ${yCC}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC w 24 l 24
select cell XCC
lassign [box values] x1 y1 x2 y2
move e [format %.3f [expr {$xCC - ($x1 + $x2) * 0.0025}]]um
move n [format %.3f [expr {$yCC - ($y1 + $y2) * 0.0025}]]um

# ---- supply rails on the guard rings
set rC [ry MNTa]
set rM [ry MNM1a]
set rK [ry MNC1a]
set rP1 [ry MPD1]
set rP2 [ry MPBN]
set rP3 [ry MPC1a]
m1h $rC 0.1 49.1 0.15
m1h $rP1 0.2 47.3 0.15
m1h $rP2 0.2 47.3 0.15
m1h $rP3 6.7 [expr {[cx MPC1b] + 1.4}] 0.15
m1h $rP3 [expr {[cx MPC1c] - 1.4}] [expr {[cx MPC1d] + 1.4}] 0.15
m1h $rM [expr {$xM - 1.325}] [expr {$xM + 10.775}] 0.15
m1h $rK [expr {$xM - 1.325}] [expr {$xM + 10.275}] 0.15

foreach name {MNBP MNTa MNTb MNTc MNTd MNTe MNTf MNB MNBT} { patch $name r $rC }
foreach k $cols { patch MNM$k r $rM }
foreach name $row1 { patch $name r $rP1 }
foreach name [lrange $row2 1 end] { patch $name l $rP2 }
patch MPBN r $rP2
patch DUMP r $rP2
patch MPBT l [ry MPBT]

# avdd: row 1 to row 2 at both ends, MPBT and both cascode groups up to row 2
foreach x [list [cx MPD1] [cx MPD2]] {
  v1 $x $rP1
  v1 $x $rP2
  m2 $x $rP1 $rP2
}
set x [sdx MPBT l]
set y [expr {[lindex [diff MPBT] 1] - 0.2}]
v1s $x $y
v1 $x $rP2
m2 $x $y $rP2
foreach x [list [cx MPBD] [cx MPC1d]] {
  v1 $x $rP3
  v1 $x $rP2
  m2 $x $rP3 $rP2
}

# avss: mirror rails down to band C through MNTe's source stripe, which falls in the
# gap between the mirror's second and third columns; the CC bottom plate through a stack
# and the plate's own met4 strip at its right-hand edge
set x [sdx MNTe r]
foreach y [list $rC $rM $rK] { v1 $x $y }
m2 $x $rC $rK
set xS [expr {$xCC + 12.61}]
stack $xS $rC
m4 $xS $rC [expr {$yCC - 11.8}]

# ---- ibp: gate lines of both unit rows, jumpers between them, MPD1 and MPD2 as diodes
# DUMP keeps row 2's last unit alike for its neighbours; every terminal of it is on avdd.
m1h [gy MPD1] 0.2 47.3
m1h [gy MPBN] 0.2 [expr {1.98 + 3.96 * 10 + 1.2}]
for {set k 0} {$k < 11} {incr k} { m1v [expr {1.98 + 3.96 * $k}] [gy MPBN] [gy MPD1] }
patch MPD1 l [gy MPD1]
patch MPD2 l [gy MPD2]
rect metal1 [expr {[sdx DUMP r] - 0.36}] [expr {[lindex [diff DUMP] 1] - 0.1}] [expr {[sdx DUMP r] + 0.115}] [expr {[gy DUMP] + 0.115}]

# ---- f1, f2: unit drains (row 1 left stripe, row 2 right stripe) onto trunks between the
# rows, then down the cascode source stripes to the input pair's drains
set xs(1) {}; set xs(2) {}
foreach row [list $row1 $row2] side {l r} {
  foreach name $row {
    if {[regexp {^MPF([12])} $name -> s]} {
      tap $name $side [set tF$s]
      lappend xs($s) [sdx $name $side]
    }
  }
}
m3 $tF1 [tcl::mathfunc::min {*}$xs(1)] [tcl::mathfunc::max {*}$xs(1)]
m3 $tF2 [tcl::mathfunc::min {*}$xs(2)] [tcl::mathfunc::max {*}$xs(2)]
# MPC1a and MPC2a carry f1 and f2 up to band A; the other pieces only reach the lower trunks
foreach {name t tc} [list MPC1a $tF1 $tF1c MPC2a $tF2 $tF2c] {
  set x [sdx $name l]
  v1s $x [expr {[lindex [diff $name] 1] - 0.2}]
  m2 $x $tc $t
  via via2 $x $t
  via via2 $x $tc
}
foreach name {MPC1b MPC1c MPC1d} { tap $name l $tF1c }
foreach name {MPC2b MPC2c MPC2d} { tap $name l $tF2c }
tap MN1a l $tF1c
tap MN1b l $tF1c
tap MN2a l $tF2c
tap MN2b l $tF2c
m3 $tF1c [sdx MN1a l] [sdx MPC1d l]
m3 $tF2c [sdx MN2a l] [sdx MPC2d l]

# ---- tail
foreach name {MN1a MN2a MN2b MN1b} { tap $name r $tTail }
foreach name {MNTa MNTb MNTc MNTd MNTe MNTf} { tap $name l $tTail }
m3 $tTail [sdx MN1a r] [sdx MNTf l]

# ---- inputs
gtap MN1a $tInp
gtap MN1b $tInp
gtap MN2a $tInn
gtap MN2b $tInn
m3 $tInp [cx MN1a] [cx MN1b]
m3 $tInn [cx MN2a] [cx MN2b]

# ---- ibn: gate line of the tail row, MNB as the diode
m1h [gy MNB] [expr {[sdx MNBP l] + 0.2}] [expr {[sdx MNB r] - 0.2}]
patch MNB l [gy MNB]

# ---- vbnc: MPBN drain, down the left edge in met4, across band C to MNBD and the
# cascode gate line; MNBD is the diode, MNBT hangs under it through xn
set x [sdx MPBN l]
stack $x [expr {[lindex [diff MPBN] 0] + 0.4}]
m4 $x [expr {[lindex [diff MPBN] 0] + 0.4}] $tVbnc
via via3 $x $tVbnc
m3 $tVbnc $x [cx MNBD]
gtap MNBD $tVbnc
patch MNBD l [gy MNBD]
rect metal1 [expr {[sdx MNBD l] - 0.115}] [expr {[gy MNBD] - 0.13}] [cx MNBD] [expr {[gy MNBD] + 0.13}]
set x [expr {[sdx MNBT l] + 0.8}]
m1h [gy MNBD] [cx MNBD] $x
rect metal1 [expr {$x - 0.3}] [expr {[gy MNBT] - 0.1}] $x [expr {[gy MNBD] + 0.115}]
m1h 0.95 [expr {[sdx MNBD r] - 0.115}] [expr {[sdx MNBT l] + 0.115}] 0.15
m1h [gy MNC1a] [expr {[cx MNC1a] - 0.3}] [expr {[cx MNC1b] + 0.3}]
set x [expr {([cx MNC2b] + [cx MNC1b]) / 2.0}]
v1 $x [gy MNC1a]
m2 $x [gy MNC1a] $tVbnc
via via2 $x $tVbnc

# ---- vbpc: cascode gate lines, MPBD as the diode over MPBT, MNBP's drain; the right
# group's gate line comes down to the trunk
m1h [gy MPC1a] [expr {[cx MPBT] - 0.9}] [expr {[cx MPC1b] + 0.9}]
m1h [gy MPC1c] [expr {[cx MPC1c] - 0.9}] [expr {[cx MPC1d] + 0.9}]
gtap MPC1c $tVbpc
patch MPBD r [gy MPBD]
m1h [expr {[lindex [diff MPBT] 0] + 0.45}] [expr {[sdx MPBT r] - 0.115}] [expr {[sdx MPBD l] + 0.115}] 0.15
gtap MPBT $tVbpc
tap MNBP l $tVbpc
m3 $tVbpc [cx MPBT] [cx MPC1c]

# ---- mirror: s1, s2 between the rows, m and out above
m1h [gy MNM1a] [expr {[cx MNM1a] - 0.5}] [expr {[cx MNM1b] + 0.5}]
foreach k $cols {
  set x [sdx MNM$k l]
  set t [expr {[string index $k 0] == 1 ? $tS1 : $tS2}]
  v1s $x [expr {[lindex [diff MNM$k] 1] - 0.2}]
  v1s $x [expr {[lindex [diff MNC$k] 0] + 0.2}]
  m2 $x [expr {[lindex [diff MNM$k] 1] - 0.2}] [expr {[lindex [diff MNC$k] 0] + 0.2}]
  via via2 $x $t
  tap MNC$k r [expr {[string index $k 0] == 1 ? $tM : $tOut}]
}
m3 $tS1 [sdx MNM1a l] [sdx MNM1b l]
m3 $tS2 [sdx MNM2a l] [sdx MNM2b l]
foreach name {MPC1a MPC1b MPC1c MPC1d} { tap $name r $tM }
foreach name {MPC2a MPC2b MPC2c MPC2d} { tap $name r $tOut }
m3 $tM [sdx MPC1a r] [sdx MPC1d r]
set x [expr {([cx MNC1a] + [cx MNC2a]) / 2.0}]
v1 $x [gy MNM1a]
m2 $x [gy MNM1a] $tM
via via2 $x $tM
# out: up to CC's top plate in met4, over the lower unit row
m3 $tOut [sdx MPC2a r] [sdx MPC2d r]
set x [expr {$xCC - 6.0}]
via via3 $x $tOut
m4 $x $tOut [expr {$yCC - 11.0}]

# ---- ports
pin avdd metal1 10.0 $rP1 1
pin avss metal1 10.0 0.21 2
pin inp metal3 [cx MN1a] $tInp 3
pin inn metal3 [cx MN2a] $tInn 4
pin out metal3 20.0 $tOut 5
pin ibp metal1 24.0 [gy MPD1] 6
pin ibn metal1 20.0 [gy MNB] 7

# ---- centroids of the matched groups, and each matched device's centre
set groups {
  pair_a {MN1a MN1b}
  pair_b {MN2a MN2b}
  fold_a {MPF1a MPF1b MPF1c MPF1d MPF1e MPF1f MPF1g MPF1h MPF1i MPF1j}
  fold_b {MPF2a MPF2b MPF2c MPF2d MPF2e MPF2f MPF2g MPF2h MPF2i MPF2j}
  mirror_a {MNM1a MNM1b}
  mirror_b {MNM2a MNM2b}
  cascode_a {MNC1a MNC1b}
  cascode_b {MNC2a MNC2b}
  pcascode_a {MPC1a MPC1b MPC1c MPC1d}
  pcascode_b {MPC2a MPC2b MPC2c MPC2d}
}
set units [open ota.units.txt w]
puts $units "# group device x_um y_um"
foreach {group names} $groups {
  set sx 0.0; set sy 0.0
  foreach name $names {
    lassign [centre $name] x y
    puts $units [format "%s %s %.3f %.3f" $group $name $x $y]
    set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
  }
  puts [format "centroid ota %s %.3f %.3f" $group [expr {$sx / [llength $names]}] [expr {$sy / [llength $names]}]]
}
close $units

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "size ota %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
gds write ota
quit -noprompt
