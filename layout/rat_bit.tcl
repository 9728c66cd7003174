# Esstash bit cell layout, drawn with the kit's device generators

# device sizes, kept equal to xschem/rat_bit.sch
set w_pd 0.6  ;# main pull-down
set w_pu 0.6  ;# main pull-up
set w_wr 0.8  ;# write pass
set w_rd 0.5  ;# read stack
set w_cn 0.15 ;# checkpoint pull-down
set l_cn 0.5
set w_cp 0.15 ;# checkpoint pull-up
set l_cp 0.2
set w_al 0.15 ;# allocate pass
set w_sd 1.2  ;# restore data device, gate on CQB or CQ
set w_sr 1.6  ;# restore device, gate on RESTORE
set l_mn 0.13 ;# every other length

# pitch of the upper and lower Q/QB bus pairs, 0.18 over the minimum to cut the Q-QB coupling
set p_u 0.55
set p_l 0.55

# cell pitch in x and the column plan (x only, so size changes move rows, not columns)
set width 12.1
set s0 0.45           ;# left bitline of read port 0
set ck_x0 1.44        ;# first checkpoint column
set ck_pitch 2.55
set main_x 11.1        ;# main latch centre

# helpers
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}
proc off {w l} { expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)} }
proc pad {w} { expr {$w < 0.3 ? 0.08 : $w / 2.0 - 0.07} }
proc diffh {w} { expr {max($w / 2.0, 0.15)} }

# one device with its gate centred at x y
proc fet {kind name w l x y args} {
    set hx [expr {[off $w $l] + 0.15}]
    set hy [expr {max($w / 2.0 + 0.18, 0.15)}]
    if {$kind eq "p"} {
        set hx [expr {$hx + 0.31}]
        set hy [expr {max($hy, [diffh $w] + 0.31)}]
    }
    set x0 [grid [expr {$x - $hx}]]
    set y0 [grid [expr {$y - $hy}]]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sg13g2::sg13_lv_${kind}mos $name w $w l $l nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 {*}$args
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    if {abs(($bx1 + $bx2) / 2.0 - $x) > 0.003 || abs(($by1 + $by2) / 2.0 - $y) > 0.003} {
        error "$name placed off centre: $bx1 $by1 $bx2 $by2"
    }
    select clear
}

# poly contact; v gives the metal1 its extension in y, h in x
proc pcont {x y {dir v}} {
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    }
}
proc via {layer lo hi x y dlo dhi} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach m [list $lo $hi] dir [list $dlo $dhi] {
        set e [expr {$m eq "m1" ? 0.105 : 0.1}]
        if {$dir eq "h"} { set ex 0.145; set ey $e } else { set ex $e; set ey 0.145 }
        rect $m [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    }
}
proc via1 {x y {dir h}} { via via1 m1 m2 $x $y $dir $dir }
# metal3 always runs along x, so its end margin goes along x
proc via2 {x y} { via via2 m2 m3 $x $y v h }
proc wire {layer x1 y1 x2 y2 {w 0.16}} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}
proc m1 {x1 y1 x2 y2} { wire m1 $x1 $y1 $x2 $y2 0.16 }
proc po {x1 y1 x2 y2} { wire poly $x1 $y1 $x2 $y2 0.13 }
# a via column in metal2 from y1 to y2: a 0.3 wide pad when short, else a minimum wire,
# which keeps the long columns farther from the bitlines beside them
proc col {x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.1}]
    set hi [expr {max($y1, $y2) + 0.1}]
    if {$hi - $lo < 0.72} {
        if {$hi - $lo < 0.48} { set hi [expr {$lo + 0.48}] }
        rect m2 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
    } else {
        rect m2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
    }
}
proc pin {name layer x1 y1 x2 y2 {port 0}} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    if {$port > 0} { port make $port }
}

# vertical plan, measured down from the top rail for the latch rows and up from the
# bottom rail for the read rows; every figure follows from the rules and the widths
set d_p [expr {max(0.15 + 0.21 + [diffh $w_cp], 0.15 + 0.33 + $w_cp / 2.0)}]
set d_t1 [expr {$d_p + max([pad $w_cp] + 0.26, [diffh $w_cp] + 0.22)}]
set d_t2 [expr {$d_t1 + 0.34}]
set d_pm [expr {0.15 + 0.33 + $w_pu / 2.0}]
set d_t1m [expr {$d_pm + max([pad $w_pu] + 0.26, $w_pu / 2.0 + 0.22)}]
set d_t2m [expr {$d_t1m + 0.34}]
set d_nw [expr {max($d_p + [diffh $w_cp], $d_pm + $w_pu / 2.0) + 0.31}]
set d_n [expr {max($d_t2 + 0.22 + [diffh $w_cn], $d_nw + 0.31 + [diffh $w_cn])}]
set d_nm [expr {max($d_t2m + 0.22 + $w_pd / 2.0, $d_nw + 0.31 + $w_pd / 2.0)}]
set d_vss [expr {$d_n + [pad $w_cn] + 0.26}]
set d_jog [expr {$d_n + [diffh $w_cn] + 0.135}]
set d_r [expr {max($d_vss + 0.26 + [pad $w_sr], $d_jog + 0.425 + $w_sr / 2.0)}]
set d_rc [expr {$d_r + $w_sr / 2.0 + 0.22}]
set d_a1 [expr {$d_rc + 0.33 + 0.18 + $w_al / 2.0}]
set d_a2 [expr {$d_a1 + 2 * [diffh $w_al] + 0.21}]
set d_ac [expr {$d_a2 + max([diffh $w_al] + 0.22, 0.415)}]
set d_qb [expr {$d_ac + 0.37}]
set d_qbb [expr {$d_qb + $p_u}]

set y_c2 0.48
set y_r2 [expr {$y_c2 + 0.51 + $w_rd / 2.0}]
set y_w2 [expr {$y_c2 + 0.22 + $w_wr / 2.0}]
set y_ql [expr {max($y_r2 + $w_rd / 2.0, $y_w2 + $w_wr / 2.0) + 0.22}]
set y_qbl [expr {$y_ql + $p_l}]
set y_r1 [expr {$y_qbl + 0.22 + $w_rd / 2.0}]
set y_w1 [expr {$y_qbl + 0.22 + $w_wr / 2.0}]
set y_c1 [expr {max($y_r1 + $w_rd / 2.0 + 0.51, $y_w1 + $w_wr / 2.0 + 0.22)}]
set y_rv [expr {$y_c1 + 0.41}]
# the upper QB bus sits 0.1 farther from the VSS line below it than the rules need,
# which takes 0.6 fF off QB
set height [grid [expr {ceil(($y_rv + 0.465 + $d_qbb) * 100.0) / 100.0}]]
foreach v {d_p d_t1 d_t2 d_pm d_t1m d_t2m d_n d_nm d_vss d_jog d_r d_rc d_a1 d_a2 d_ac d_qb d_qbb} {
    set [string range $v 2 end] [grid [expr {$height - [set $v]}]]
}
foreach v {y_c2 y_r2 y_w2 y_ql y_qbl y_r1 y_w1 y_c1 y_rv} { set $v [grid [set $v]] }
set y_jl $y_rv
puts "rat_bit pitch $width $height"

# metal3 tracks. ALLOC and RESTORE lines reach their gates through one metal2 pad each,
# because metal2 columns beside the read bitlines lifted those bitlines on every ALLOC edge.
# Via1 and via2 sit at the two ends of a 0.48 um pad, so a track within 0.28 of its contact
# needs no column, and ALLOC[2], ALLOC[3] and RESTORE[3] reach theirs on metal3 spurs. Pads
# of lines 0 and 3 sit in the two 1.53 um bitline gaps, as near mid-gap as the Q strap
# allows. RESTORE[0] keeps a stub there, as no read runs during a restore. The read and
# write lines fill the lower part at one pitch, the row 1 read lines nearest their contacts.
set reach 0.28
set m3 {RWL[1] RWL[3] RWL[5] WWL[0] WWL[1] RWL[4] RWL[0] RWL[2]}
set p_lo [expr {(3.9 - 0.325) / 7.0}]
set i 0
foreach line $m3 {
    set y3($line) [grid [expr {0.325 + $p_lo * $i}]]
    incr i
}
set p_up 0.56
foreach {line y} [list ALLOC\[2\] [expr {$ac - $reach - $p_up}] ALLOC\[1\] [expr {$ac - $reach}] \
        ALLOC\[0\] [expr {$ac + $reach}] ALLOC\[3\] [expr {$ac + $reach + $p_up - 0.02}] \
        RESTORE\[2\] [expr {$rc - 0.15}] RESTORE\[1\] [expr {$rc - 0.15 + $p_up}] \
        RESTORE\[3\] [expr {$rc - 0.15 + 2 * $p_up}] RESTORE\[0\] [expr {$rc - 0.15 + 3 * $p_up}]] {
    lappend m3 $line
    set y3($line) [grid $y]
}

# pad of each line: via1 x y, via2 x y, metal2 width or shape (RESTORE[0] and RESTORE[3]
# put via1 as high as the restore row's metal1 allows)
set x_gap0 [expr {$s0 + 0.765}]
set x_gap5 8.445
# the pads in the 1.02 um gaps sit left of centre, because the gate contact under the
# bitline on their right already couples to it
set x_gap2 3.49
set x_gap3 6.035
set drop(ALLOC\[0\]) [list 1.05 $ac 1.225 [expr {$ac + $reach}] L]
set drop(ALLOC\[1\]) [list $x_gap2 $ac $x_gap2 [expr {$ac - $reach}] 0.3]
set drop(ALLOC\[2\]) [list $x_gap3 $ac $x_gap3 [expr {$ac - $reach}] 0.3]
set drop(ALLOC\[3\]) [list $x_gap5 $ac $x_gap5 [expr {$ac + $reach}] 0.3]
set drop(RESTORE\[0\]) [list $x_gap0 [expr {$rc + 0.26}] $x_gap0 $y3(RESTORE\[0\]) stub]
set drop(RESTORE\[1\]) [list $x_gap2 [expr {$y3(RESTORE\[1\]) - $reach}] $x_gap2 $y3(RESTORE\[1\]) 0.3]
set drop(RESTORE\[2\]) [list $x_gap3 $rc $x_gap3 $y3(RESTORE\[2\]) 0.3]
set drop(RESTORE\[3\]) [list $x_gap5 [expr {$rc + 0.26}] $x_gap5 [expr {$rc + 0.67}] 0.3]

# lines between a spur and its pad step aside around it. Each step clears the one inside
# it by 0.41 and turns mid-gap to keep metal3 off the bitlines.
foreach line $m3 { set jogs($line) {} }
set jogs(ALLOC\[2\]) [list [list spur $x_gap3 [expr {$ac - $reach}]] {6.825 10.705 4.36}]
set jogs(ALLOC\[1\]) {{5.295 6.825 5.44} {7.335 10.195 4.77}}
set jogs(ALLOC\[0\]) {{4.785 7.335 5.85} {7.845 9.53 5.18}}
set jogs(ALLOC\[3\]) [list {4.275 7.845 6.26} [list spur $x_gap5 [expr {$ac + $reach}]]]
set jogs(RESTORE\[3\]) [list [list spur $x_gap5 [lindex $drop(RESTORE\[3\]) 3]]]
set jogs(RESTORE\[1\]) [list [list 7.845 9.53 [expr {$rc + 0.26}]]]

cellname rename (UNNAMED) rat_bit

# supplies: rails on the cell edges, taps below them, nwell band at the top
rect m1 0 -0.15 $width 0.15
rect psd 0 -0.15 $width 0.15
rect m1 0 [expr {$height - 0.15}] $width [expr {$height + 0.15}]
rect nsd 0 [expr {$height - 0.15}] $width [expr {$height + 0.15}]
for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 1.0}]} {
    rect psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
    rect nsc [expr {$x - 0.08}] [expr {$height - 0.08}] [expr {$x + 0.08}] [expr {$height + 0.08}]
}
rect nwell -0.24 [expr {$height - $d_nw}] [expr {$width + 0.24}] [expr {$height + 0.39}]

# via tracks of the read ports and write passes
set o_rd [off $w_rd $l_mn]
set x_qs [expr {$s0 + 4 * $o_rd}]
set x_wr [expr {$s0 + 9.49}]
set x_w0 [expr {$x_wr - 0.41}]

# lead from a gate contact at c y to the line's pad, then via1 and via2 at the pad's two ends
proc land {line c y} {
    global drop
    lassign $drop($line) x1 y1 x2 y2 w
    m1 $c $y $x1 $y
    if {$y1 != $y} {
        rect m1 [expr {$x1 - 0.145}] [expr {$y - 0.08}] [expr {$x1 + 0.145}] $y1
    }
    via1 $x1 $y1
    via2 $x2 $y2
    if {$w eq "L"} {
        # ALLOC[0]: the foot keeps clear of the Q strap's top pad, and the head, above
        # it, gives the area
        rect m2 [expr {$x1 - 0.145}] [expr {$y1 - 0.1}] [expr {$x1 + 0.145}] [expr {$y2 - 0.145}]
        rect m2 [expr {$x1 - 0.065}] [expr {$y2 - 0.145}] [expr {$x2 + 0.225}] [expr {$y2 + 0.145}]
    } elseif {$w eq "stub"} {
        rect m2 [expr {$x1 - 0.1}] [expr {$y1 - 0.145}] [expr {$x1 + 0.1}] $y2
    } else {
        set lo [expr {min($y1, $y2) - 0.1}]
        set hi [expr {max($lo + 0.48, max($y1, $y2) + 0.1)}]
        rect m2 [expr {$x1 - $w / 2.0}] $lo [expr {$x1 + $w / 2.0}] $hi
    }
    # a short lead needs a pad to meet the metal1 area rule
    if {abs($x1 - $c) < 0.3 && $y1 == $y} {
        rect m1 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x1 + 0.16}] [expr {$y + 0.16}]
    }
}

# checkpoint column k: latch, restore pair and allocate passes, mirrored in x for odd k
# so that neighbours meet with the same storage node (Q or QB) on the restore row
proc ckpt {k} {
    global w_cn l_cn w_cp l_cp w_al w_sd w_sr l_mn ck_x0 ck_pitch
    global p t1 t2 n vss jog r rc a1 a2 ac height
    set c [expr {$ck_x0 + $ck_pitch * $k}]
    set m [expr {$k % 2 ? -1 : 1}]
    # x of local offset u; positive u is the QB side of the column
    set X [list apply {{c m u} { expr {$c + $m * $u} }} $c $m]
    set op [off $w_cp $l_cp]
    set on [off $w_cn $l_cn]
    set or [off $w_sr $l_mn]
    # the data device is narrower than the restore device beside it, so its gate
    # sits 0.03 further out to clear the wider diffusion, and both take a single
    # contact on the shared SQ diffusion, 0.345 apart in y, since their contact
    # columns are then only 0.03 apart in x
    set od [expr {$or + 2 * $or + 0.03}]
    set rd [expr {$r - 0.345}]
    set oa [off $w_al $l_mn]

    # latch: pull-ups share VDD, pull-downs share VSS, g2 is CQB and g3 is CQ
    fet p "MCP1\[$k\]" $w_cp $l_cp [{*}$X [expr {-$op}]] $p
    fet p "MCP2\[$k\]" $w_cp $l_cp [{*}$X $op] $p
    fet n "MCN1\[$k\]" $w_cn $l_cn [{*}$X [expr {-$on}]] $n
    fet n "MCN2\[$k\]" $w_cn $l_cn [{*}$X $on] $n
    foreach s {-1 1} {
        # gate from pull-up to pull-down, 0.2 wide inside both gates
        set gx [{*}$X [expr {$s * $op}]]
        rect poly [expr {$gx - 0.1}] [expr {$p - 0.1}] [expr {$gx + 0.1}] [expr {$n + 0.1}]
        # node bar from the pull-up drain to the pull-down drain
        set b1 [{*}$X [expr {$s * 0.70}]]
        set b2 [{*}$X [expr {$s * 0.86}]]
        rect m1 $b1 [expr {$n - 0.08}] $b2 [expr {$p + 0.08}]
        rect m1 [{*}$X [expr {$s * 2 * $op}]] [expr {$p - 0.08}] $b1 [expr {$p + 0.08}]
        rect m1 [{*}$X [expr {$s * 2 * $on}]] [expr {$n - 0.08}] $b2 [expr {$n + 0.08}]
    }
    # cross-coupling: g3 to the CQ bar on t1, g2 to the CQB bar on t2
    pcont [{*}$X $op] $t1 h
    m1 [{*}$X $op] $t1 [{*}$X -0.78] $t1
    pcont [{*}$X [expr {-$op}]] $t2 h
    m1 [{*}$X [expr {-$op}]] $t2 [{*}$X 0.78] $t2
    # supplies
    m1 $c $p $c $height
    m1 $c $n $c $vss

    # restore row: Q g2 SQ R VSS R SQB g3 QB
    fet n "MSQ\[$k\]" $w_sd $l_mn [{*}$X [expr {-$od}]] $rd diffcov 20
    fet n "MSQR\[$k\]" $w_sr $l_mn [{*}$X [expr {-$or}]] $r diffcov 20
    fet n "MSQBR\[$k\]" $w_sr $l_mn [{*}$X $or] $r diffcov 20
    fet n "MSQB\[$k\]" $w_sd $l_mn [{*}$X $od] $rd diffcov 20
    m1 $c $vss $c $r
    foreach s {-1 1} {
        set x1 [{*}$X [expr {$s * 2 * $or}]]
        set x2 [{*}$X [expr {$s * ($od - $or)}]]
        rect m1 [expr {min($x1, $x2) - 0.13}] [expr {$rd - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$r + 0.13}]
    }
    # g2 and g3 step out from the latch to the restore gates, then on down to the
    # allocate rows, where they feed the passes' checkpoint side
    set top_r [expr {$rd + $w_sd / 2.0 + 0.18}]
    foreach s {-1 1} {
        set xl [{*}$X [expr {$s * $on}]]
        set xr [{*}$X [expr {$s * $od}]]
        po $xl [expr {$n - 0.2}] $xl $jog
        po $xl $jog $xr $jog
        po $xr $jog $xr $top_r
    }
    set xg2 [{*}$X [expr {-$od}]]
    set xg3 [{*}$X $od]
    po $xg2 [expr {$r - 0.47}] $xg2 $a2
    po $xg3 [expr {$r - 0.47}] $xg3 $a1
    # RESTORE: both gates joined below the row, one contact in the middle
    foreach s {-1 1} {
        set xg [{*}$X [expr {$s * $or}]]
        po $xg [expr {$r - 0.47}] $xg $rc
    }
    rect poly [expr {$c - $or - 0.065}] [expr {$rc - 0.15}] [expr {$c + $or + 0.065}] [expr {$rc + 0.15}]
    pcont $c $rc h
    land RESTORE\[$k\] $c $rc

    # allocate passes: A1 = Q ALLOC CQ, A2 = CQB ALLOC QB, one ALLOC gate through both
    fet n "MAQ\[$k\]" $w_al $l_mn $c $a1
    fet n "MAQB\[$k\]" $w_al $l_mn $c $a2
    po $c [expr {$a2 - 0.15}] $c $ac
    pcont $c $ac h
    land ALLOC\[$k\] $c $ac
    # CQ from g3 into A1, CQB from g2 into A2
    pcont [{*}$X 0.665] $a1 v
    m1 [{*}$X $oa] $a1 [{*}$X 0.665] $a1
    pcont [{*}$X -0.665] $a2 v
    m1 [{*}$X -0.665] $a2 [{*}$X [expr {-$oa}]] $a2
    # storage nodes: Q at the far end of the restore row, QB at the near end
    set xq [{*}$X [expr {-$od - $or}]]
    set xqb [{*}$X [expr {$od + $or}]]
    m1 $xq $r $xq $a2
    m1 $xq $a1 [{*}$X [expr {-$oa}]] $a1
    m1 $xqb $r $xqb $a2
    m1 $xqb $a2 [{*}$X $oa] $a2

    # probe labels on the latch bars
    set k_cq [list "CQ\[$k\]" [{*}$X -0.78]]
    set k_cqb [list "CQB\[$k\]" [{*}$X 0.78]]
    foreach l [list $k_cq $k_cqb] {
        lassign $l name x
        pin $name m1 [expr {$x - 0.08}] [expr {$t1 - 0.2}] [expr {$x + 0.08}] [expr {$t1 - 0.1}]
    }
    return [list $xq $xqb]
}

set nodes {}
for {set k 0} {$k < 4} {incr k} { lappend nodes [ckpt $k] }

# neighbouring restore rows end 0.45 apart on the same node, closer than the diffusion
# space, so their end diffusions are joined
set rd [expr {$r - 0.345}]
foreach {i j side} {0 1 1 1 2 0 2 3 1} {
    set x1 [lindex $nodes $i $side]
    set x2 [lindex $nodes $j $side]
    rect ndiff $x1 [expr {$rd - $w_sd / 2.0}] $x2 [expr {$rd + $w_sd / 2.0}]
}

# main latch: pull-ups share VDD, pull-downs share VSS, nodes on bars clear of the
# cross-coupling contacts
set om [off $w_pu $l_mn]
set xm $main_x
fet p MPU1 $w_pu $l_mn [expr {$xm - $om}] $pm
fet p MPU2 $w_pu $l_mn [expr {$xm + $om}] $pm
fet n MPD1 $w_pd $l_mn [expr {$xm - $om}] $nm
fet n MPD2 $w_pd $l_mn [expr {$xm + $om}] $nm
foreach s {-1 1} {
    set gx [expr {$xm + $s * $om}]
    po $gx [expr {$pm - $w_pu / 2.0 - 0.07}] $gx [expr {$nm + $w_pd / 2.0 + 0.07}]
    rect m1 [expr {$xm + $s * 0.565}] [expr {$nm - [pad $w_pd]}] [expr {$xm + $s * 0.725}] [expr {$pm + [pad $w_pu]}]
}
pcont [expr {$xm + $om}] $t1m h
m1 [expr {$xm + $om}] $t1m [expr {$xm - 0.645}] $t1m
pcont [expr {$xm - $om}] $t2m h
m1 [expr {$xm - $om}] $t2m [expr {$xm + 0.645}] $t2m
m1 $xm $pm $xm $height
pin Q m1 [expr {$xm - 0.725}] [expr {$t2m - 0.25}] [expr {$xm - 0.565}] [expr {$t2m - 0.15}]
pin QB m1 [expr {$xm + 0.565}] [expr {$t1m + 0.15}] [expr {$xm + 0.725}] [expr {$t1m + 0.25}]

# checkpoint VSS line, joined to the left edge rail down to the bottom rail
m1 0 $vss [expr {$ck_x0 + 3 * $ck_pitch}] $vss
m1 0 0 0 $vss

# upper Q and QB buses; QB drops cross the Q bus on poly
set y_jmp [expr {$qb + 0.37}]
set xq_main [expr {$xm - 2 * $om}]
set xqb_main [expr {$xm + 2 * $om}]
m1 [lindex $nodes 0 0] $qb $xq_main $qb
foreach x [list [lindex $nodes 0 0] [lindex $nodes 1 0] [lindex $nodes 2 0] [lindex $nodes 3 0]] {
    m1 $x $a2 $x $qb
}
m1 $xq_main $nm $xq_main $qb
set jumpers {}
foreach {i j} {0 1 2 3} {
    set x1 [lindex $nodes $i 1]
    set x2 [lindex $nodes $j 1]
    set xj [expr {($x1 + $x2) / 2.0}]
    m1 $x1 $a2 $x1 $y_jmp
    m1 $x2 $a2 $x2 $y_jmp
    m1 $x1 $y_jmp $x2 $y_jmp
    lappend jumpers $xj
}
m1 $xqb_main $nm $xqb_main $qbb
m1 [lindex $jumpers 0] $qbb $xqb_main $qbb
foreach xj $jumpers {
    pcont $xj $y_jmp h
    pcont $xj $qbb h
    po $xj $y_jmp $xj $qbb
}
# main VSS runs down between the main Q and QB drops and jumps the QB bus
m1 $xm $nm $xm $qb
pcont $xm $qb h
# it lands 0.25 to the right, clear of the write gate contacts below
set x_jl [expr {$xm + 0.25}]
pcont $x_jl $y_jl h
po $xm $qb $xm $y_jl
rect poly [expr {$xm - 0.065}] [expr {$y_jl - 0.15}] $x_jl [expr {$y_jl + 0.15}]
m1 $x_jl $y_jl $x_jl $y_rv

# read ports: RBL RWL RA QB VSS Q RC RWL RBLB, row 1 above the Q/QB buses, row 2 below
proc readport {i s y row} {
    global w_rd l_mn y_c1 y_c2 y_ql y_qbl y_rv y3
    set o [off $w_rd $l_mn]
    fet n "MRA\[$i\]" $w_rd $l_mn [expr {$s + $o}] $y
    fet n "MRB\[$i\]" $w_rd $l_mn [expr {$s + 3 * $o}] $y
    fet n "MRD\[$i\]" $w_rd $l_mn [expr {$s + 5 * $o}] $y
    fet n "MRC\[$i\]" $w_rd $l_mn [expr {$s + 7 * $o}] $y
    via1 $s $y v
    via1 [expr {$s + 8 * $o}] $y v
    set e [expr {$w_rd / 2.0 + 0.07}]
    if {$row == 1} {
        set yb $y_c1; set xc [expr {$s + 2 * $o}]; set dir 1
        m1 [expr {$s + 4 * $o}] $y [expr {$s + 4 * $o}] $y_rv
    } else {
        set yb $y_c2; set xc [expr {$s + 6 * $o}]; set dir -1
        m1 [expr {$s + 4 * $o}] $y [expr {$s + 4 * $o}] 0
    }
    # RWL gates joined on the far side of the row
    foreach g {1 7} {
        po [expr {$s + $g * $o}] [expr {$y + $dir * $e}] [expr {$s + $g * $o}] $yb
    }
    po [expr {$s + $o}] $yb [expr {$s + 7 * $o}] $yb
    pcont $xc $yb h
    rect poly [expr {$s + ($row == 1 ? 1 : 7) * $o}] [expr {$yb - 0.15}] $xc [expr {$yb + 0.15}]
    rect m1 [expr {$xc - 0.15}] [expr {$yb - 0.15}] [expr {$xc + 0.15}] [expr {$yb + 0.15}]
    via1 $xc $yb
    via2 $xc $y3(RWL\[$i\])
    col $xc $yb $y3(RWL\[$i\])
    # QB and Q gates reach their buses on the near side
    foreach {g ybus} [list 3 $y_qbl 5 $y_ql] {
        set xg [expr {$s + $g * $o}]
        po $xg [expr {$y - $dir * $e}] $xg $ybus
        pcont $xg $ybus h
    }
}
set pitch_rd [expr {10 * $o_rd}]
foreach {i s y row} [list 0 $s0 $y_r1 1 2 [expr {$s0 + $pitch_rd}] $y_r1 1 4 [expr {$s0 + 2 * $pitch_rd}] $y_r1 1 \
        1 [expr {$s0 + 6 * $o_rd}] $y_r2 2 3 [expr {$s0 + 16 * $o_rd}] $y_r2 2 5 [expr {$s0 + 26 * $o_rd}] $y_r2 2] {
    readport $i $s $y $row
    set xs($i) $s
}

# read-row buses: Q nearer row 2, QB nearer row 1
set x_qbs [expr {$s0 + 30 * $o_rd}]
m1 $x_qs $y_ql [expr {$x_wr + 4 * $o_rd}] $y_ql
m1 [expr {$s0 + 3 * $o_rd}] $y_qbl [expr {$x_wr + 2 * $o_rd}] $y_qbl
m1 0 $y_rv [expr {$xm + 0.25}] $y_rv

# write passes: WBLB0 WWL0 QB WWL1 WBLB1 in row 1, WBL0 WWL0 Q WWL1 WBL1 in row 2,
# each gate led out to a via column that spans both rows
set o_wr [off $w_wr $l_mn]
set x_w1 [expr {$x_wr + 1.94}]
foreach {row y x0 yc nm0 nm1 bus} [list 1 $y_w1 $x_wr $y_c1 MWQB\[0\] MWQB\[1\] $y_qbl \
        2 $y_w2 [expr {$x_wr + 2 * $o_wr}] $y_c2 MWQ\[0\] MWQ\[1\] $y_ql] {
    fet n $nm0 $w_wr $l_mn [expr {$x0 + $o_wr}] $y
    fet n $nm1 $w_wr $l_mn [expr {$x0 + 3 * $o_wr}] $y
    via1 $x0 $y v
    via1 [expr {$x0 + 4 * $o_wr}] $y v
    m1 [expr {$x0 + 2 * $o_wr}] $y [expr {$x0 + 2 * $o_wr}] $bus
    set dir [expr {$row == 1 ? 1 : -1}]
    foreach g {1 3} xcol [list $x_w0 $x_w1] {
        set xg [expr {$x0 + $g * $o_wr}]
        po $xg [expr {$y + $dir * ($w_wr / 2.0 + 0.07)}] $xg $yc
        pcont $xg $yc h
        m1 $xg $yc $xcol $yc
        via1 $xcol $yc v
    }
}
wire m2 $x_w0 $y_c2 $x_w0 $y_c1 0.2
wire m2 $x_w1 $y_c2 $x_w1 $y_c1 0.2
via2 $x_w0 $y3(WWL\[0\])
via2 $x_w1 $y3(WWL\[1\])

# straps from the read-row buses up to the upper buses
via1 $x_qs $y_ql
via1 $x_qs $qb
wire m2 $x_qs $y_ql $x_qs $qb 0.2
via1 $x_qbs $y_qbl
via1 $x_qbs $qbb
wire m2 $x_qbs $y_qbl $x_qbs $qbb 0.2

# bitlines on metal2, one track each, pins on both edges
set port 1
foreach line {RWL[5] RWL[4] RWL[3] RWL[2] RWL[1] RWL[0] WWL[1] WWL[0]} {
    set num($line) $port; incr port
}
for {set i 5} {$i >= 0} {incr i -1} {
    set bl(RBL\[$i\]) $xs($i)
    set bl(RBLB\[$i\]) [expr {$xs($i) + 8 * $o_rd}]
}
set bl(WBL\[0\]) [expr {$x_wr + 2 * $o_wr}]
set bl(WBL\[1\]) [expr {$x_wr + 6 * $o_wr}]
set bl(WBLB\[0\]) $x_wr
set bl(WBLB\[1\]) [expr {$x_wr + 4 * $o_wr}]
foreach line {RBL[5] RBL[4] RBL[3] RBL[2] RBL[1] RBL[0] RBLB[5] RBLB[4] RBLB[3] RBLB[2] RBLB[1] RBLB[0]
              WBL[1] WBL[0] WBLB[1] WBLB[0]} {
    set x $bl($line)
    rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
    pin $line m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.2 $port
    pin $line m2 [expr {$x - 0.1}] [expr {$height - 0.2}] [expr {$x + 0.1}] $height $port
    incr port
}
foreach line {ALLOC[3] ALLOC[2] ALLOC[1] ALLOC[0] RESTORE[3] RESTORE[2] RESTORE[1] RESTORE[0]} {
    set num($line) $port; incr port
}
foreach line $m3 {
    set y $y3($line)
    set x 0
    foreach jog $jogs($line) {
        if {[lindex $jog 0] eq "spur"} {
            lassign $jog - x_spur y_spur
            rect m3 [expr {$x_spur - 0.145}] $y [expr {$x_spur + 0.145}] $y_spur
            continue
        }
        lassign $jog xa xb yj
        rect m3 $x [expr {$y - 0.1}] $xa [expr {$y + 0.1}]
        wire m3 $xa $y $xa $yj 0.2
        wire m3 $xa $yj $xb $yj 0.2
        wire m3 $xb $yj $xb $y 0.2
        set x $xb
    }
    rect m3 $x [expr {$y - 0.1}] $width [expr {$y + 0.1}]
    pin $line m3 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}] $num($line)
    pin $line m3 [expr {$width - 0.2}] [expr {$y - 0.1}] $width [expr {$y + 0.1}] $num($line)
}
pin VDD m1 0 [expr {$height - 0.15}] 0.3 [expr {$height + 0.15}] $port
pin VDD m1 [expr {$width - 0.3}] [expr {$height - 0.15}] $width [expr {$height + 0.15}] $port
incr port
pin VSS m1 0 -0.15 0.3 0.15 $port
pin VSS m1 [expr {$width - 0.3}] -0.15 $width 0.15 $port

select top cell
save rat_bit
gds write rat_bit
quit -noprompt
