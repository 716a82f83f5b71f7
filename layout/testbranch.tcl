# testbranch: test current turnaround, steering and release switch, kit device generators and hand-painted wires

drc off
snap internal
cellname rename (UNNAMED) testbranch
load testbranch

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
proc m1h {y x1 x2 {h 0.115}} { rect metal1 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] }
proc m1v {x y1 y2 {h 0.15}} { rect metal1 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 }

# stripe to a met3 trunk at height t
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

# met2 from a point on a met1 line to a met3 trunk
proc drop {x y t} {
  v1 $x $y
  m2 $x $y $t
  via via2 $x $t
}

# stripe joined in met1 to a rail or gate line at height t
proc patch {name side t} {
  set x [sdx $name $side]
  lassign [diff $name] lo hi
  set e [expr {$t > $hi ? $hi - 0.1 : $lo + 0.1}]
  rect metal1 [expr {$x - 0.115}] $e [expr {$x + 0.115}] $t
}

# met1 jumper between a stripe of one device and a stripe of its neighbour
proc jump {a sa b sb y} { m1h $y [expr {[sdx $a $sa] - 0.115}] [expr {[sdx $b $sb] + 0.115}] 0.15 }

proc pin {name layer x y index} {
  box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
  paint $layer
  label $name c $layer
  port make $index
}

set P  sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set N  sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt

# ---- floor plan
# band T: the 13/13 mirror as a cross-quad and its cascodes; Cit over its upper half
# band B: PMOS row over NMOS row with their gate lines facing; bias legs and follower on
# the left, steering pair, release switch and its logic on the right
set yQb 14.67
set yQt 23.01
set yCas 18.84
set pBot 4.2
set nTop 3.68

# trunks (met3)
set tVref -0.9
set tRel 3.6
set tSum2 3.6
set tTmb 4.3
set tRelb 4.3
set tVgp 8.7
set tSum 8.7
set tItest 9.4
set tVref2 9.4
set tTbo 10.1
set tY1 18.5
set tY2 19.2

# ---- mirror pair MP1/MP2: each split in two 6.5/13 halves placed as a cross-quad, so that
# a gradient in any direction shifts both sides alike
dev MP1a $P 6.5 13 7.48 $yQt bot top
dev MP2a $P 6.5 13 22.44 $yQt bot top
dev MP2b $P 6.5 13 7.48 $yQb top bot
dev MP1b $P 6.5 13 22.44 $yQb top bot

# ---- cascodes MP1c/MP2c: 10/0.5 halves in ABBA, for the same reason
set i 0
foreach name {MP1ca MP2ca MP2cb MP1cb} {
  dev $name $P 10 0.5 [expr {31.15 + 2.46 * $i}] $yCas bot top
  incr i
}

# ---- Cit, two 28 x 30 MIMs on itest. Their met3 plates abut into one avdd plate, and
# their capm keeps 1.34 um from the y1 and y2 trunks below.
set yCit 36.0
foreach {name x} {Cita 14.93 Citb 44.79} {
  box ${x}um ${yCit}um ${x}um ${yCit}um
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 28 l 30
  select cell $name
  lassign [box values] x1 y1 x2 y2
  move e [format %.3f [expr {$x - ($x1 + $x2) * 0.0025}]]um
  move n [format %.3f [expr {$yCit - ($y1 + $y2) * 0.0025}]]um
}

# ---- band B left: ibp_test diode and its half copy, vk sink pair, lvt follower
dev MPb $PL 2 2 1.98 [expr {$pBot + 1.92}] bot top
dev MPbo $PL 1 2 5.94 [expr {$pBot + 1.42}] bot top
dev MNd $N 2 4 2.925 [expr {$nTop - 1.84}] top bot
dev MNk $N 2 4 9.075 [expr {$nTop - 1.84}] top bot
dev MSF $NL 8 1 13.725 4.84 top bot

# ---- band B right: one column pitch for both rows, so shared gates meet across the middle
set cols {}
for {set k 0} {$k < 8} {incr k} { lappend cols [expr {31.0 + 2.31 * $k}] }
foreach {name model w l k} {MSs PL 2 0.35 0  MSd PL 2 0.35 1  MI1p P 0.84 0.15 2  MNRp1 P 1.68 0.15 3
                            MNRp2 P 1.68 0.15 4  MI2p P 0.84 0.15 5  MKp PL 2 0.35 6  MRp PL 2 0.35 7} {
  dev $name [set $model] $w $l [lindex $cols $k] [expr {$pBot + $w / 2.0 + 0.92}] bot top
}
foreach {name model w l k} {MI1n N 0.42 0.15 2  MNRn1 N 0.42 0.15 3  MNRn2 N 0.42 0.15 4
                            MI2n N 0.42 0.15 5  MRn NL 2 0.15 6  MKn NL 2 0.15 7} {
  dev $name [set $model] $w $l [lindex $cols $k] [expr {$nTop - $w / 2.0 - 0.84}] top bot
}
# the row's cells sit 0.2 um apart: one well over all of them
rect nwell [expr {[lindex $cols 0] - 1.155}] $pBot [expr {[lindex $cols 7] + 1.155}] [expr {$pBot + 3.84}]

# ---- avdd: rails on the ring tops and bottoms, joined by met2
set yTop 26.96
set yQrail [ry MP2b]
set yBP [ry MPb]
m1h $yTop 0.2 40.0 0.15
m1h $yQrail 0.2 48.3 0.15
m1h $yBP 0.2 7.7 0.15
m1h $yBP 29.9 48.3 0.15
foreach name {MP1a MP2a} { patch $name r $yTop }
foreach name {MP2b MP1b} { patch $name l $yQrail }
foreach name {MP1ca MP2ca MP2cb MP1cb} { m1v [cx $name] [ry $name] $yTop }
foreach {x y1 y2} [list [cx MP1b] $yQrail $yTop [cx MPb] $yBP $yQrail [expr {[sdx MRp r] + 0.5}] $yBP $yQrail] {
  v1 $x $y1
  v1 $x $y2
  m2 $x $y1 $y2
}
patch MPb l $yBP
patch MPbo r [ry MPbo]
m1v [cx MPbo] [ry MPbo] $yBP
foreach name {MI1p MNRp1 MI2p} { patch $name l [ry $name] }
foreach name {MI1p MNRp1 MNRp2 MI2p} { m1v [cx $name] [ry $name] $yBP 0.765 }

# avdd onto Cit's bottom plate, between the two capm
v1 29.0 $yTop
rect metal2 28.8 [expr {$yTop - 0.2}] 29.2 [expr {$yTop + 0.2}]
via via2 29.0 $yTop

# MSF's drain is on avdd too
set x [sdx MSF r]
v1s $x [expr {[lindex [diff MSF] 1] - 0.2}]
v1 $x $yQrail
m2 $x [expr {[lindex [diff MSF] 1] - 0.2}] $yQrail

# ---- avss: one rail under band B
m1h 0.21 0.1 48.4 0.15
patch MNd l 0.21
patch MNk r 0.21
foreach name {MI1n MNRn1 MI2n} { patch $name l [ry $name] }
patch MNRn2 r [ry MNRn2]
foreach name {MI1n MNRn1 MNRn2 MI2n} { m1v [cx $name] 0.21 [ry $name] }

# ---- y1, y2: mirror drains onto trunks between the quad rows, cascode sources on them
tap MP1a l $tY1
tap MP2a l $tY2
tap MP2b r $tY2
tap MP1b r $tY1
foreach name {MP1ca MP1cb} { tap $name l $tY1 }
foreach name {MP2ca MP2cb} { tap $name l $tY2 }
m3 $tY1 [sdx MP1a l] [sdx MP1cb l]
m3 $tY2 [sdx MP2b r] [sdx MP2cb l]

# ---- vgp: quad and cascode gate lines, MNk's drain, MSF's source
m1h [gy MP2b] 0.5 29.4
m1h [gy MP1a] 0.5 29.4
foreach x [list [cx MP2b] [cx MP1b]] { m1v $x [gy MP2b] [gy MP1a] }
set x [expr {[cx MP1ca] - 1.45}]
m1h [gy MP1ca] [expr {$x - 0.15}] [expr {[cx MP1cb] + 0.3}]
drop [cx MP2b] [gy MP2b] $tVgp
drop $x [gy MP1ca] $tVgp
tap MNk l $tVgp
tap MSF l $tVgp
m3 $tVgp [sdx MNk l] $x

# ---- itest: cascode drains of side 1, MSF's gate, Cit's top plates in met4
foreach name {MP1ca MP1cb} { tap $name r $tItest }
drop [cx MSF] [gy MSF] $tItest
m3 $tItest [cx MSF] [sdx MP1cb r]
foreach x {20.0 36.0} {
  via via3 $x $tItest
  rect metal4 [expr {$x - 0.25}] [expr {$tItest - 0.25}] [expr {$x + 0.25}] [expr {$yCit - 14.0}]
}

# ---- ibp_test and vk: MPb as the diode, MPbo into MNd, MNd as the diode, MNk's gate
m1h [gy MPb] [expr {[cx MPb] - 0.98}] [expr {[cx MPbo] + 0.98}]
patch MPb r [gy MPb]
m1h [gy MNd] [expr {[cx MNd] - 1.98}] [expr {[cx MNk] + 1.98}]
patch MNd r [gy MNd]
set x [sdx MPbo l]
v1s $x [expr {[lindex [diff MPbo] 0] + 0.2}]
v1 $x [gy MNd]
m2 $x [expr {[lindex [diff MPbo] 0] + 0.2}] [gy MNd]

# ---- tbo: cascode drains of side 2 to the steering pair's sources
foreach name {MP2ca MP2cb} { tap $name r $tTbo }
jump MSs r MSd l 5.6
tap MSd l $tTbo
m3 $tTbo [sdx MSd l] [sdx MP2cb r]

# ---- gate lines of band B right: BP side at the bottom of its cells, BN side at the top
set gP [gy MSs]
set gN [gy MI1n]
set c [lindex $cols 0]
m1h $gP [expr {[lindex $cols 1] - 0.2}] [expr {[lindex $cols 3] + 0.2}]
m1h $gP [expr {[lindex $cols 4] - 0.2}] [expr {[lindex $cols 4] + 0.2}]
m1h $gP [expr {[lindex $cols 5] - 0.2}] [expr {[lindex $cols 6] + 0.2}]
m1h $gP [expr {[lindex $cols 7] - 0.6}] [expr {[lindex $cols 7] + 0.2}]
m1h $gN [expr {[lindex $cols 2] - 0.2}] [expr {[lindex $cols 3] + 0.2}]
m1h $gN [expr {[lindex $cols 4] - 0.2}] [expr {[lindex $cols 4] + 0.2}]
m1h $gN [expr {[lindex $cols 5] - 0.6}] [expr {[lindex $cols 6] + 0.2}]
m1h $gN [expr {[lindex $cols 7] - 0.2}] [expr {[lindex $cols 7] + 0.2}]
foreach k {2 3 4 5 6 7} { m1v [lindex $cols $k] $gN $gP }

# ---- tmb: inverter output to MSs's gate
set x [sdx MI1p r]
v1s $x [expr {[lindex [diff MI1p] 0] + 0.2}]
v1s $x [expr {[lindex [diff MI1n] 1] - 0.2}]
m2 $x [expr {[lindex [diff MI1p] 0] + 0.2}] [expr {[lindex [diff MI1n] 1] - 0.2}]
via via2 $x $tTmb
drop [cx MSs] $gP $tTmb
m3 $tTmb [cx MSs] $x

# ---- NOR: nr1 between the series PMOS, rel on the parallel NMOS
jump MNRp1 r MNRp2 l 5.6
jump MNRn1 r MNRn2 l 2.48
tap MNRp2 r $tRel
tap MNRn2 l $tRel
set x [expr {[lindex $cols 5] - 0.6}]
drop $x $gN $tRel
m3 $tRel [sdx MNRn2 l] $x

# ---- relb: second inverter to the gates of MRp and MKn
set x [sdx MI2p r]
v1s $x [expr {[lindex [diff MI2p] 0] + 0.2}]
v1s $x [expr {[lindex [diff MI2n] 1] - 0.2}]
m2 $x [expr {[lindex [diff MI2p] 0] + 0.2}] [expr {[lindex [diff MI2n] 1] - 0.2}]
via via2 $x $tRelb
set x2 [expr {[lindex $cols 7] - 0.6}]
drop $x2 $gP $tRelb
m3 $tRelb $x $x2

# ---- iin: both transmission gates meet on it
jump MKp r MRp l 5.6
jump MRn r MKn l 2.48
set x [expr {([sdx MKp r] + [sdx MRp l]) / 2.0}]
v1 $x 5.6
v1 $x 2.48
m2 $x 5.6 2.48

# ---- sum: steering switch, release switch pair
tap MSs l $tSum
tap MRp r $tSum
tap MRp r $tSum2
tap MRn l $tSum2
m3 $tSum [sdx MSs l] [sdx MRp r]
m3 $tSum2 [sdx MRn l] [sdx MRp r]

# ---- vref: park switch pair, joined round the right-hand end
tap MKp l $tVref2
tap MKn r $tVref
set x [expr {[sdx MRp r] + 1.8}]
via via2 $x $tVref2
via via2 $x $tVref
m2 $x $tVref $tVref2
m3 $tVref2 [sdx MKp l] $x
m3 $tVref [sdx MKn r] $x

# ---- ports
pin avdd metal1 10.0 $yTop 1
pin avss metal1 20.0 0.21 2
pin itest metal3 20.0 $tItest 3
pin ibp_test metal1 [cx MPb] [gy MPb] 4
pin sum metal3 40.0 $tSum 5
pin dump metal1 [sdx MSd r] [lindex [centre MSd] 1] 6
pin iin metal1 [expr {[sdx MRp l] - 0.5}] 5.6 7
pin vref metal3 48.0 $tVref2 8
pin tm metal1 [lindex $cols 2] [expr {($gN + $gP) / 2.0}] 9
pin rst metal1 [lindex $cols 4] [expr {($gN + $gP) / 2.0}] 10

# ---- centroids of the matched groups, and each matched device's centre
set groups {
  mirror_1 {MP1a MP1b}
  mirror_2 {MP2a MP2b}
  cascode_1 {MP1ca MP1cb}
  cascode_2 {MP2ca MP2cb}
}
set units [open testbranch.units.txt w]
puts $units "# group device x_um y_um"
foreach {group names} $groups {
  set sx 0.0; set sy 0.0
  foreach name $names {
    lassign [centre $name] x y
    puts $units [format "%s %s %.3f %.3f" $group $name $x $y]
    set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
  }
  puts [format "centroid testbranch %s %.3f %.3f" $group [expr {$sx / [llength $names]}] [expr {$sy / [llength $names]}]]
}
close $units

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "size testbranch %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
gds write testbranch
quit -noprompt
