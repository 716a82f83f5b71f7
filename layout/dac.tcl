# Alacount DAC layout: unit array, fine fingers, trim and steering switches

set gen sky130::sky130_fd_pr
cellname create dac
load dac
snap internal

# ---- drawing helpers, coordinates in um (the internal grid is 5 nm) ----------------------
proc iu {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc place {name device x y args} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    magic::gencell ${::gen}__$device $name {*}$args
}

# drawn centre of an instance
proc centre {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
}

proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect met1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect met1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect met2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect met2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect met3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# vertical met1 from y1 to a via1 at y2
proc riser {x y1 y2} {
    rect met1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    via1 $x $y2
}

# via onto a row track; the track is drawn later from the leftmost via to its spine
proc tvia {t x by} {
    global track used
    via1 $x [expr {$by + $track($t)}]
    set key $by,$t
    if {![info exists used($key)] || $x < $used($key)} { set used($key) $x }
}

# horizontal met2 track and vertical met3 jumper
proc track {y x1 x2} { rect met2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] }
proc jumper {x y1 y2} {
    rect met3 [expr {$x - 0.165}] [expr {min($y1, $y2)}] [expr {$x + 0.165}] [expr {max($y1, $y2)}]
    via2 $x $y1
    via2 $x $y2
}

# substrate (p) and well (n) tap rails with met1 on top
proc rail {x1 x2 y {diff psd} {cont psc}} {
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect met1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc pin {name layer x1 y1 x2 y2} {
    global pins
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name c $layer
    port make [expr {[lsearch $pins $name] + 1}]
}
set pins {avdd avss iref vgn vcn sum dump q qb trim3 trim2 trim1 trim0 itest}

# ---- unit array --------------------------------------------------------------------------
# Unit: mirror nfet 4/16 on its own snake resistor, the cascode 8/2 beside the resistor.
# The snake has 13 fingers of 12.51 um: Magic extracts it as l = 160.03 um, the schematic's
# 160 (it counts about 0.13 um more a finger and 4.29 um less for the two end regions).
set PX 17.2
set PY 19.0
set mx 0.5
set my 0.45
set cx [expr {$mx + 11.71}]
set cy [expr {$my + 4.9}]
set rx [expr {$mx + 0.2}]
set ry [expr {$my + 5.25}]

# row tracks on met2, y above the row's rail
set track(vgn_g) [expr {$my + 0.2}]
set track(avss_m) [expr {$my + 1.6}]
set track(xf) [expr {$my + 2.8}]
set track(vgn) [expr {$cy + 0.7}]
set track(iout) [expr {$cy + 1.6}]
set track(itest) [expr {$cy + 2.5}]
set track(avss) [expr {$cy + 3.4}]
set track(vcn) [expr {$cy + 4.45}]

# Unit pattern (each mirror with its resistor), top row first: M master, O output, F fine,
# T test, D dummy. Output against master sets the full scale and test against master the
# test ratio, so every group is point-symmetric about the array centre and a linear
# gradient of threshold or sheet resistance cancels in master, output and fine alike. The
# output's odd unit and the test unit share the pair next to the centre: the output
# centroid moves by PX/14, the test unit by PX/2. The ring of dummies gives every active
# unit the same neighbours; its corners hold the decoupling caps (C on vgn, K on vcn) and
# the bias resistors (R).
set pattern {
    {R D D D D D D K}
    {D M O M F M O D}
    {D M O O T O M D}
    {D O M F M O M D}
    {D D D D D D D C}
}
set NC 8
set NR 5
array set group {M master O output F fine T test D dummy}
array set prefix {M m O o F f T t D d}
array set drain {M vgn O iout T itest D avss}

proc unit {kind name bx by} {
    global mx my cx cy rx ry PY track drain
    set X [expr {$bx + $mx}]
    set Y [expr {$by + $my}]
    place MN$name nfet_01v8 $X $Y w 4 l 16 nf 1 guard 0 topc 0 botc 1
    place R$name res_high_po_0p35 [expr {$bx + $rx}] [expr {$by + $ry}] l 12.51 nx 13 snake 1 guard 0

    # source to the resistor's lower end, upper end to the rail above
    mcon [expr {$bx + $rx + 0.175}] [expr {$by + $ry + 0.2}]
    rect met1 [expr {$X + 0.03}] [expr {$Y + 4.4}] [expr {$X + 0.26}] [expr {$by + $ry + 0.3}]
    rect li [expr {$bx + $rx + 9.96}] [expr {$by + $ry + 10.35}] [expr {$bx + $rx + 10.31}] [expr {$by + $PY}]

    # dummy: gate to the rail below, source and drain to avss
    set sx [expr {$X + 0.145}]
    set dx [expr {$X + 16.435}]
    if {$kind eq "D"} {
        rect met1 [expr {$X + 8.0}] $by [expr {$X + 8.6}] [expr {$Y + 0.28}]
        tvia avss_m $sx $by
        tvia avss_m $dx $by
    } else {
        tvia vgn_g [expr {$X + 8.29}] $by
    }
    if {$kind eq "F"} {
        tvia xf $dx $by
        return
    }

    # cascode: the outer strips are its source, the middle strip its drain
    set C [expr {$bx + $cx}]
    set K [expr {$by + $cy}]
    place MC$name nfet_01v8 $C $K w 4 l 2 nf 2 guard 0 topc 1 botc 0
    rect met1 [expr {$C + 4.61}] [expr {$Y + 4.4}] [expr {$C + 4.84}] [expr {$K + 0.2}]
    rect met1 [expr {$C + 0.03}] [expr {$K - 0.25}] [expr {$C + 0.26}] [expr {$K + 0.2}]
    rect met1 [expr {$C + 0.03}] [expr {$K - 0.25}] [expr {$C + 4.84}] [expr {$K - 0.02}]
    rect met1 [expr {$C + 0.31}] [expr {$K + 4.29}] [expr {$C + 4.56}] [expr {$K + 4.52}]
    tvia $drain($kind) [expr {$C + 2.435}] $by
    if {$kind eq "D"} {
        rect met1 [expr {$C + 1.0}] [expr {$K + 4.4}] [expr {$C + 1.4}] [expr {$by + $PY}]
    } else {
        tvia vcn [expr {$C + 1.3}] $by
    }
}

# MOS caps: gate on vgn (lower contact, on the row's vgn track) or vcn (upper contact, to
# the vcn spine), source and drain on avss
proc moscap {name net bx by} {
    global mx my track spine
    set X [expr {$bx + $mx}]
    set Y [expr {$by + $my}]
    if {$net eq "vgn"} {
        place $name nfet_01v8 $X $Y w 10 l 10 nf 1 guard 0 topc 0 botc 1
        tvia vgn_g [expr {$X + 5.29}] $by
    } else {
        place $name nfet_01v8 $X $Y w 10 l 10 nf 1 guard 0 topc 1 botc 0
        set g [expr {$Y + 10.405}]
        via1 [expr {$X + 9.9}] $g
        rect met2 [expr {$X + 9.74}] [expr {$g - 0.16}] $spine(vcn) [expr {$g + 0.16}]
        via2 $spine(vcn) $g
    }
    tvia avss_m [expr {$X + 0.145}] $by
    tvia avss_m [expr {$X + 10.435}] $by
}

# Rb (vgn to iref, L 25) and Rvcn (vcn to iref, L 50) as snakes, lower ends on iref
proc biasres {bx by} {
    global track
    set y [expr {$by + 4.35}]
    set xb [expr {$bx + 1.0}]
    set xv [expr {$bx + 4.5}]
    place Rb res_high_po_0p35 $xb $y l 9.63 nx 3 snake 1 guard 0
    place Rvcn res_high_po_0p35 $xv $y l 10.73 nx 5 snake 1 guard 0
    set yi [expr {$y + 0.25}]
    mcon [expr {$xb + 0.175}] $yi
    mcon [expr {$xv + 0.175}] $yi
    rect met1 [expr {$xb + 0.03}] [expr {$yi - 0.115}] [expr {$xv + 0.32}] [expr {$yi + 0.115}]
    via1 [expr {$xb + 0.175}] $yi
    rect met2 0 [expr {$yi - 0.16}] [expr {$xb + 0.2}] [expr {$yi + 0.16}]
    pin iref met2 0 [expr {$yi - 0.16}] 0.4 [expr {$yi + 0.16}]
    foreach {x yt t} [list [expr {$xb + 1.835}] [expr {$y + 9.38}] vgn [expr {$xv + 3.495}] [expr {$y + 10.48}] vcn] {
        mcon $x $yt
        rect met1 [expr {$x - 0.115}] [expr {$by + $track($t)}] [expr {$x + 0.115}] $yt
        tvia $t $x $by
    }
}

set AW [expr {$NC * $PX}]
set spine(avss) [expr {$AW + 1.5}]
set spine(vgn) [expr {$AW + 3.0}]
set spine(vcn) [expr {$AW + 4.5}]
set spine(iout) [expr {$AW + 6.0}]
set spine(itest) [expr {$AW + 7.5}]
set spine(xf) [expr {$AW + 9.0}]

foreach k {M O F T D} { set count($k) 0 }
set units {}
for {set r 0} {$r < $NR} {incr r} {
    set row [lindex $pattern [expr {$NR - 1 - $r}]]
    for {set c 0} {$c < $NC} {incr c} {
        set k [lindex $row $c]
        set bx [expr {$c * $PX}]
        set by [expr {$r * $PY}]
        switch $k {
            C { moscap MCgn vgn $bx $by; continue }
            K { moscap MCcn vcn $bx $by; continue }
            R { biasres $bx $by; continue }
        }
        incr count($k)
        if {$k eq "F"} {
            set name $prefix($k)[string index ab [expr {$count($k) - 1}]]
        } else {
            set name $prefix($k)$count($k)
        }
        unit $k $name $bx $by
        lappend units [list $group($k) MN$name] [list $group($k) R$name]
    }
}

# rails, and the row tracks that carry a via, ending on the spines right of the array (met3)
set tracknet {vgn_g vgn avss_m avss xf xf vgn vgn iout iout itest itest avss avss vcn vcn}
for {set r 0} {$r <= $NR} {incr r} {
    set y [expr {$r * $PY}]
    rail 0 [expr {$AW - 0.3}] $y
}
for {set r 0} {$r < $NR} {incr r} {
    set by [expr {$r * $PY}]
    foreach {t net} $tracknet {
        if {![info exists used($by,$t)]} continue
        set y [expr {$by + $track($t)}]
        track $y [expr {$used($by,$t) - 0.3}] [expr {$spine($net) + 0.185}]
        via2 $spine($net) $y
    }
}

# ---- fine fingers --------------------------------------------------------------------
# The 64 cascode fingers 1/4 split xf's current by count, so the fixed groups (O iout,
# D dump) and the trim bits (0..3) are each point-symmetric about the block centre; t0 (one
# finger) pairs with a dump finger next to it. 4 rows of 16, two rows facing each band.
set fingers {
    {D O D 3 O D O 2 O D O D 3 O D O}
    {D O D O 3 D O 1 D D 2 O D 3 O D}
    {D O 3 D O 2 D 0 1 O D 3 O D O D}
    {O D O 3 D O D O 2 O D O 3 D O D}
}
array set fnet {O iout D dump 0 t0 1 t1 2 t2 3 t3}
array set fname {iout MCfo_ dump MCfd_ t0 MCfb0_ t1 MCfb1_ t2 MCfb2_ t3 MCfb3_}
set FX0 47.0
set FP 5.2
set FYB -18.0
set band {t0 t1 t2 t3 dump iout xf}
set fend [expr {$FX0 + 86.0}]
set jx [expr {$fend + 0.6}]
foreach n {t0 t1 t2 t3 dump} { set fjump($n) $jx; set jx [expr {$jx + 0.9}] }
foreach n [array names fname] { set fcount($n) 0 }
for {set p 0} {$p < 2} {incr p} {
    set B [expr {$FYB + 9.0 * $p}]
    for {set i 0} {$i < 7} {incr i} { set ty([lindex $band $i]) [expr {$B + 2.3 + 0.7 * $i}] }
    foreach side {lo hi} {
        set r [expr {2 * $p + ($side eq "hi")}]
        set map [lindex $fingers [expr {3 - $r}]]
        for {set c 0} {$c < 16} {incr c} {
            set net $fnet([lindex $map $c])
            set name $fname($net)[incr fcount($net)]
            if {$side eq "lo"} {
                set x [expr {$FX0 + 2.6 + $FP * $c}]
                set y [expr {$B + 0.45}]
                place $name nfet_01v8 $x $y w 1 l 4 nf 1 guard 0 topc 0 botc 1
                set ys [expr {$y + 1.0}]
            } else {
                set x [expr {$FX0 + $FP * $c}]
                set y [expr {$B + 7.0}]
                place $name nfet_01v8 $x $y w 1 l 4 nf 1 guard 0 topc 1 botc 0
                set ys [expr {$y + 0.6}]
            }
            riser [expr {$x + 0.145}] $ys $ty(xf)
            riser [expr {$x + 4.435}] $ys $ty($net)
            lappend units [list finger_$net $name]
        }
    }
    # gate bars on vcn
    foreach {x1 yb} [list [expr {$FX0 + 2.91}] [expr {$B + 0.615}] [expr {$FX0 + 0.31}] [expr {$B + 8.405}]] {
        rect met1 $x1 [expr {$yb - 0.115}] $fend [expr {$yb + 0.115}]
        via1 [expr {$fend - 0.16}] $yb
        track $yb [expr {$fend - 0.3}] [expr {$spine(vcn) + 0.185}]
        via2 $spine(vcn) $yb
    }
    foreach n {iout xf} {
        track $ty($n) [expr {$FX0 - 0.5}] [expr {$spine($n) + 0.185}]
        via2 $spine($n) $ty($n)
    }
    foreach n {t0 t1 t2 t3 dump} {
        track $ty($n) [expr {$FX0 - 0.5}] [expr {$fjump($n) + 0.185}]
    }
    set bandy($p) [array get ty]
}
array set ty0 $bandy(0)
array set ty1 $bandy(1)
foreach n {t0 t1 t2 t3 dump} { jumper $fjump($n) $ty0($n) $ty1($n) }
rail [expr {$FX0 - 0.5}] [expr {$AW - 0.3}] [expr {$FYB + 9.0}]
rail 0 [expr {$AW - 0.3}] $FYB

# ---- trim and steering switches --------------------------------------------------------
# Two rows under the array, left of the fingers: nfet switches (gates up, source and drain
# down onto the band shared with the fingers) and the inverters (gates down, drains up).
# Each net crosses between the three bands on a met3 jumper.
set yN -11.8
set yP -5.9
set ntap -1.6
foreach k {0 1 2 3} {
    set tg(trim$k) [expr {-9.8 + 0.5 * $k}]
    set tg(trimb$k) [expr {-7.8 + 0.5 * $k}]
    set tp(trimb$k) [expr {-4.0 + 0.5 * $k}]
}
array set tg {gs -8.8 gd -8.3 q -7.8 qb -7.3}
array set tp {gs -4.0 gd -3.5}
set ysum $ty0(t0)

# nfet with its gate contact on top: source and drain to band tracks below, gate above
proc nsw {name x w s d g} {
    global yN ty0 ysum tg
    place $name nfet_01v8_lvt $x $yN w $w l 0.15 nf 1 guard 0 topc 1 botc 0
    foreach {sx net} [list [expr {$x + 0.145}] $s [expr {$x + 0.585}] $d] {
        set y [expr {$net eq "sum" ? $ysum : $ty0($net)}]
        riser $sx [expr {$yN + 0.6}] $y
    }
    riser [expr {$x + 0.365}] [expr {$yN + $w + 0.4}] $tg($g)
}

# inverter half with its gate contact below: gate down, drain up to its band track, source
# up to its rail
proc inv {name device x w l g d} {
    global yP ntap tg tp
    place $name $device $x $yP w $w l $l nf 1 guard 0 topc 0 botc 1
    if {[string match pfet* $device]} {
        set xs [expr {$x + 0.325}]
        set xd [expr {$x + 0.765}]
        set xg [expr {$x + 0.545}]
        set ys $ntap
    } else {
        set xs [expr {$x + 0.145}]
        set xd [expr {$x + 0.435 + $l}]
        set xg [expr {$x + 0.29 + $l / 2.0}]
        set ys 0.0
    }
    rect met1 [expr {$xs - 0.115}] [expr {$yP + 0.6}] [expr {$xs + 0.115}] $ys
    riser $xd [expr {$yP + 0.6}] $tp($d)
    riser $xg [expr {$yP + 0.17}] $tg($g)
}

# Steering pair and its drivers. Each switch is two parallel 2/0.15 halves: the generator's
# nf 2 at L 0.15 puts one gate contact below, in the way of the risers. LVS merges them.
nsw MSs_a 1.0 2 iout sum gs
nsw MSs_b 2.6 2 iout sum gs
nsw MSd_a 5.0 2 iout dump gd
nsw MSd_b 6.6 2 iout dump gd
inv MDsp pfet_01v8 1.0 1 0.15 qb gs
inv MDdp pfet_01v8 3.0 1 0.15 q gd
inv MDsn nfet_01v8 6.0 0.42 0.5 qb gs
inv MDdn nfet_01v8 8.5 0.42 0.5 q gd
rect nwell 0.4 -6.3 4.6 -1.0
rail 0.6 4.4 $ntap nsd nsc
via1 2.5 $ntap
track $ysum 0 3.4
track $tg(qb) 0 6.7
track $tg(q) 0 9.2
track $tg(gs) 1.2 10.7
track $tg(gd) 5.2 11.5
track $tp(gs) 1.6 10.7
track $tp(gd) 3.6 11.5
jumper 10.5 $tg(gs) $tp(gs)
jumper 11.3 $tg(gd) $tp(gd)

# trim bits: switch pair on t_k, inverter for trimb_k
foreach k {0 1 2 3} {
    set x0 [expr {13.0 + 8.0 * $k}]
    nsw MTo$k [expr {$x0 + 0.5}] 1 t$k iout trim$k
    nsw MTd$k [expr {$x0 + 3.5}] 1 t$k dump trimb$k
    inv MIp$k pfet_01v8 [expr {$x0 + 0.5}] 0.84 0.15 trim$k trimb$k
    inv MIn$k nfet_01v8 [expr {$x0 + 4.0}] 0.42 0.15 trim$k trimb$k
    rect nwell [expr {$x0 - 0.1}] -6.3 [expr {$x0 + 2.6}] -1.0
    rail [expr {$x0 + 0.1}] [expr {$x0 + 2.4}] $ntap nsd nsc
    via1 [expr {$x0 + 1.9}] $ntap
    track $tg(trim$k) 12.4 [expr {$x0 + 4.6}]
    track $tg(trimb$k) [expr {$x0 + 3.7}] [expr {$x0 + 6.7}]
    track $tp(trimb$k) [expr {$x0 + 1.1}] [expr {$x0 + 6.7}]
    jumper [expr {$x0 + 6.5}] $tg(trimb$k) $tp(trimb$k)
    track $ty0(t$k) [expr {$x0 + 0.4}] $FX0
    pin trim$k met2 12.4 [expr {$tg(trim$k) - 0.16}] 12.8 [expr {$tg(trim$k) + 0.16}]
}
track $ty0(dump) 0 $FX0
track $ty0(iout) 1.0 $FX0
track $ntap 0 45.0

# ---- spines and pins ---------------------------------------------------------------------
set ytop [expr {$NR * $PY + 0.2}]
foreach y [list $FYB [expr {$FYB + 9.0}]] {
    rect met1 [expr {$AW - 0.4}] [expr {$y - 0.2}] [expr {$spine(avss) + 0.2}] [expr {$y + 0.2}]
    via1 $spine(avss) $y
    via2 $spine(avss) $y
}
for {set r 0} {$r <= $NR} {incr r} {
    set y [expr {$r * $PY}]
    rect met1 [expr {$AW - 0.4}] [expr {$y - 0.2}] [expr {$spine(avss) + 0.2}] [expr {$y + 0.2}]
    via1 $spine(avss) $y
    via2 $spine(avss) $y
}
foreach net {avss vgn vcn iout itest xf} {
    rect met3 [expr {$spine($net) - 0.3}] [expr {$FYB - 0.2}] [expr {$spine($net) + 0.3}] $ytop
}
foreach net {avss vgn vcn itest} {
    pin $net met3 [expr {$spine($net) - 0.3}] [expr {$ytop - 0.6}] [expr {$spine($net) + 0.3}] $ytop
}
pin avdd met2 0 [expr {$ntap - 0.16}] 0.4 [expr {$ntap + 0.16}]
pin sum met2 0 [expr {$ysum - 0.16}] 0.4 [expr {$ysum + 0.16}]
pin dump met2 0 [expr {$ty0(dump) - 0.16}] 0.4 [expr {$ty0(dump) + 0.16}]
pin q met2 0 [expr {$tg(q) - 0.16}] 0.4 [expr {$tg(q) + 0.16}]
pin qb met2 0 [expr {$tg(qb) - 0.16}] 0.4 [expr {$tg(qb) + 0.16}]

# ---- drawn positions: unit list and group centroids ------------------------------------
set out [open dac.units.txt w]
puts $out "# group device x_um y_um (drawn centre; MN mirror, R its resistor, MCf fine finger)"
foreach u $units {
    lassign $u g name
    lassign [centre $name] x y
    puts $out [format "%s %s %.3f %.3f" $g $name $x $y]
    if {[string match MN* $name]} {
        lappend gx($g) $x
        lappend gy($g) $y
    }
}
close $out
foreach g {master output fine test} {
    set n [llength $gx($g)]
    set sx 0.0
    set sy 0.0
    foreach x $gx($g) y $gy($g) { set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}] }
    puts [format "centroid dac %s %.3f %.3f" $g [expr {$sx / $n}] [expr {$sy / $n}]]
}
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "size dac %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]

gds write dac
quit -noprompt
