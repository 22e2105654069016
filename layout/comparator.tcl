source layout/paint.tcl

set plvt sky130_fd_pr__pfet_01v8_lvt
set phvt sky130_fd_pr__pfet_01v8_hvt
set pfet sky130_fd_pr__pfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8

# ROWS
# Rows from the top, each {ring pieces}: every piece is {model w l gate left right}, one finger,
# with gate NET/top, NET/bottom or jog (tied to the left strip), and the nets of its two strips.
# Pieces of one model and width abut on a shared ring; others stand apart, rings joined on li.
# Strips and top gates rise to the channel above their row, bottom gates drop to the one below.
# Top gates need a length of 0.5 um or more, which keeps their line clear of the strips' lines.
# Rows are centred on one axis, and the StrongARM's rows are mirror images across it, its INP
# side on the left, so that the two sides' wires come out alike.
set hold [list $plvt 10 10]                 ;# MCHP and MCHN
set inp [list $plvt 6 3]                    ;# MINP, one of its two fingers a piece
set inn [list $plvt 6 3]                    ;# MINN
set pairdummy [list $plvt 6 3]
set cross [list $plvt 4 1]                  ;# MXP and MXN
set rows [list \
    [list VDD [list \
        [list {*}$hold jog VDD VDD] \
        [list {*}$hold GP/bottom VDD VDD] \
        [list {*}$hold GN/bottom VDD VDD] \
        [list {*}$hold jog VDD VDD]]] \
    [list VDD [list \
        [list $plvt 0.42 0.35 HOLD/bottom INP GP] \
        [list {*}$pairdummy jog VDD VDD] \
        [list {*}$inp GP/top XP CS] \
        [list {*}$inp GP/top XP CS] \
        [list {*}$inn GN/top CS XN] \
        [list {*}$inn GN/top CS XN] \
        [list {*}$pairdummy jog VDD VDD] \
        [list $plvt 0.42 0.35 HOLD/bottom GN INN]]] \
    [list VDD [list \
        [list $pfet 2 2 jog VDD VDD] \
        [list $pfet 2 2 XP/top VDD VDD] \
        [list {*}$cross jog VDD VDD] \
        [list {*}$cross SET/top XP RESET] \
        [list {*}$cross RESET/top SET XN] \
        [list {*}$cross jog VDD VDD] \
        [list $pfet 2 2 XN/top VDD VDD] \
        [list $pfet 2 2 jog VDD VDD]]] \
    [list VSUB [list \
        [list $nlvt 0.42 0.15 SAMPLE/bottom INP GP] \
        [list $nfet 0.42 0.15 jog VSS VSS] \
        [list $nfet 0.42 0.15 EVALB/bottom XP VSS] \
        [list $nfet 0.42 0.15 EVALB/bottom RESET VSS] \
        [list $nfet 0.42 0.15 EVALB/bottom CS VSS] \
        [list $nfet 0.42 0.15 EVALB/bottom VSS SET] \
        [list $nfet 0.42 0.15 EVALB/bottom VSS XN] \
        [list $nfet 0.42 0.15 jog VSS VSS] \
        [list $nlvt 0.42 0.15 SAMPLE/bottom GN INN]]] \
    [list VSUB [list \
        [list $nfet 0.42 0.15 SET/bottom SETB RESET] \
        [list $nlvt 2 1 jog VSS VSS] \
        [list $nlvt 2 1 SET/top RESET VSS] \
        [list $nlvt 2 1 RESET/top VSS SET] \
        [list $nlvt 2 1 jog VSS VSS] \
        [list $nfet 0.42 0.15 RESET/bottom SET RESETB]]] \
    [list VDD [list \
        [list $phvt 2 0.15 jog VDD VDD] \
        [list $phvt 2 0.15 SET/bottom VDD SETB] \
        [list $pfet 0.42 0.5 jog VDD VDD] \
        [list $pfet 0.42 0.5 SETB/top VDD Q] \
        [list $pfet 0.42 0.5 QB/top Q VDD] \
        [list $pfet 0.42 0.5 Q/top VDD QB] \
        [list $pfet 0.42 0.5 RESETB/top QB VDD] \
        [list $pfet 0.42 0.5 jog VDD VDD] \
        [list $phvt 2 0.15 RESET/bottom RESETB VDD] \
        [list $phvt 2 0.15 jog VDD VDD]]] \
    [list VDD [list \
        [list $pfet 1 1 EVALB/top CS VDD] \
        [list $pfet 1 0.15 SETB/bottom VDD ENDS] \
        [list $pfet 1 0.15 BITB/bottom ENDS END] \
        [list $pfet 1 0.15 QNN/bottom END ENDR] \
        [list $pfet 1 0.15 RESETB/bottom ENDR VDD] \
        [list $phvt 1 0.15 CLK/bottom VDD CLKB] \
        [list $phvt 1 0.15 CLKB/bottom VDD CLKT] \
        [list $phvt 1 0.15 CLKT/bottom VDD EVALB] \
        [list $phvt 1 0.15 ENDB/bottom EVALB VDD] \
        [list $phvt 1 0.15 CLKT/bottom SAMPLE VDD] \
        [list $phvt 1 0.15 ENDB/bottom VDD SAMPLEM] \
        [list $phvt 1 4 DONE/top SAMPLEM SAMPLE] \
        [list $phvt 1 0.15 SAMPLE/bottom VDD HOLD] \
        [list $phvt 1 0.15 SETB/bottom VDD DONE] \
        [list $phvt 1 0.15 RESETB/bottom DONE VDD] \
        [list $phvt 1 0.15 END/bottom VDD ENDB] \
        [list $phvt 1 0.15 Q/bottom VDD QN] \
        [list $phvt 1 0.15 QN/bottom QNN VDD] \
        [list $phvt 1 0.5 QB/top VDD BIT] \
        [list $phvt 1 0.15 BIT/bottom BITB VDD] \
        [list $phvt 0.42 4 ENDB/top END VDD]]] \
    [list VSUB [list \
        [list $nfet 0.42 0.15 CLK/bottom VSS CLKB] \
        [list $nfet 0.42 0.15 CLKB/bottom VSS CLKT] \
        [list $nfet 0.42 2 CLKT/top EVALS EVALB] \
        [list $nfet 0.42 0.15 ENDB/bottom VSS EVALS] \
        [list $nfet 0.42 4 SAMPLE/top VSS HOLD] \
        [list $nfet 0.42 8 ENDB/top VSS END] \
        [list $nfet 0.42 0.15 CLKB/bottom END VSS] \
        [list $nfet 0.42 0.15 END/bottom ENDB VSS] \
        [list $nfet 0.42 0.15 Q/bottom VSS QN] \
        [list $nfet 0.42 0.15 QN/bottom QNN VSS] \
        [list $nfet 0.42 0.15 SETB/bottom DONE DONES] \
        [list $nfet 0.42 0.15 RESETB/bottom DONES VSS] \
        [list $nfet 0.42 0.15 BIT/bottom BITB VSS]]] \
    [list VSUB [list \
        [list $nfet 0.84 0.15 CLKT/bottom SAMPLE SAMPLES] \
        [list $nfet 0.84 0.15 ENDB/bottom SAMPLES VSS] \
        [list $nfet 0.84 0.15 DONE/bottom VSS SAMPLES] \
        [list $nfet 0.42 0.5 jog VSS VSS] \
        [list $nfet 0.42 0.5 SETB/top VSS QS] \
        [list $nfet 0.42 0.5 QB/top QS Q] \
        [list $nfet 0.42 0.5 Q/top QB QBS] \
        [list $nfet 0.42 0.5 RESETB/top QBS VSS] \
        [list $nfet 0.42 0.5 jog VSS VSS] \
        [list $nfet 0.42 0.5 QB/top BIT VSS] \
        [list $nfet 1.5 1.5 jog VSS VSS] \
        [list $nfet 1.5 1.5 Q/top VSS VSS] \
        [list $nfet 1.5 1.5 QB/top VSS VSS] \
        [list $nfet 1.5 1.5 jog VSS VSS]]]]

# the two sides' nets, routed first and on shared tracks
set mirror {GP GN XP XN SET RESET SETB RESETB INP INN Q QB}

# ports on the edges: right-edge and left-edge pins on a met3 track, supplies on met2 or met1
set right {INP INN BIT BITB}
set left {CLK}

# GEOMETRY
# x of a piece is its ring's left centreline, y of a row its rings' top centreline. Every
# connection is an item {channel net x row dy direction start}: up rises from the row into the
# channel above it, down drops into the one below, dy is taken from the row's top, and start
# names what the met2 line leaves (strip, gate, ring, edge, or cross for a feedthrough).
proc poly {model} { expr {[string match *pfet* $model] ? 0.32 : 0.275} }

set items {}
set placed {}
set columns {}
set heights {}
set ends {}
set r 0
proc span {pieces} {
    set width 0.0
    set previous {}
    foreach piece $pieces {
        lassign $piece model w l
        if {$previous ne {} && ([lindex $previous 0] ne $model || [lindex $previous 1] != $w)} {
            set width [expr {$width + ([lindex $previous 0] eq $model ? 0.5 : 1.0)}]
        }
        set width [expr {$width + $l + 1.43}]
        set previous $piece
    }
    return $width
}

foreach row $rows {
    lassign $row ringnet pieces
    set x [expr {-[span $pieces] / 2.0}]
    set start $x
    set previous {}
    set height 0.0
    set free {}
    set here {}
    foreach piece $pieces {
        lassign $piece model w l gate leftnet rightnet
        if {$previous ne {}} {
            if {[lindex $previous 0] eq $model && [lindex $previous 1] == $w} {
                lappend free $x
            } else {
                set gap [expr {[lindex $previous 0] eq $model ? 0.5 : 1.0}]
                lappend free [expr {$x + $gap / 2.0}]
                set x [expr {$x + $gap}]
            }
        }
        set h [expr {$w + 2 * [poly $model] + 1.02}]
        set cx [expr {$x + ($l + 1.43) / 2.0}]
        set half [expr {($l + 0.29) / 2.0}]
        set sdy [expr {-$h / 2.0 + max(0.0, $w / 2.0 - 0.25)}]
        lappend items [list $r $leftnet [expr {$cx - $half}] $r $sdy up strip]
        lappend items [list $r $rightnet [expr {$cx + $half}] $r $sdy up strip]
        lassign [split $gate /] net side
        if {$side eq "top"} {
            if {$l < 0.5} { error "top gate on a piece shorter than 0.5 um" }
            lappend items [list $r $net $cx $r -0.51 up gate]
        } elseif {$side eq "bottom"} {
            lappend items [list [expr {$r + 1}] $net $cx $r [expr {-$h + 0.51}] down gate]
        }
        lappend here [list $x $h {*}$piece]
        set height [expr {max($height, $h)}]
        set x [expr {$x + $l + 1.43}]
        set previous $piece
    }
    lappend free $x
    # ring tie on the first ring's top left corner
    lappend items [list $r $ringnet $start $r 0.0 up ring]
    lappend placed $here
    lappend heights $height
    lappend ends $x
    lappend starts $start
    lappend columns $free
    incr r
}
set last $r
set widest [tcl::mathfunc::max {*}$ends]
set leftmost [tcl::mathfunc::min {*}$starts]

# supplies leave through the top and bottom edges, right of the rows
lappend items [list 0 VDD [expr {$widest + 1.5}] top 0.0 down edge]
lappend items [list $last VSS [expr {$widest + 1.5}] bottom 0.0 up edge]
lappend items [list $last VSUB [expr {$widest + 2.5}] bottom 0.0 up edge]

# FEEDTHROUGHS
# A net in several channels crosses each row between them on met2 at a free column: a shared
# ring, a gap between rings, or beyond the row's ends.
set channels [dict create]
foreach item $items {
    lassign $item c net x
    dict lappend channels $net $c
    dict lappend targets $net $x
}
set crossings {}
foreach free $columns start $starts end $ends {
    for {set k 0} {$k < 12} {incr k} { lappend free [expr {$start - 1.0 - 0.8 * $k}] [expr {$end + 1.0 + 0.8 * $k}] }
    lappend spare $free
}
# The sampling gates' lines swing rail to rail as the inputs are let go, and each femtofarad between
# them and INN puts 1.8 fC on the integrator's output at every rising edge, so a crossing of either
# keeps 3 um from the other's lines.
set inputs {INP INN}
set switching {SAMPLE HOLD}
set apart 3.0
proc nearby {items nets c x} {
    foreach item $items {
        lassign $item ic net ix
        if {$net in $nets && ($ic == $c || $ic == $c + 1) && abs($ix - $x) < $::apart} { return 1 }
    }
    return 0
}
set others [lsort [dict keys $channels]]
foreach net [concat $mirror [lmap net $others { expr {$net in $mirror ? [continue] : $net} }]] {
    set cs [dict get $channels $net]
    set xs [dict get $targets $net]
    set target [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set avoid [expr {$net in $inputs ? $switching : $net in $switching ? $inputs : {}}]
    for {set r [tcl::mathfunc::min {*}$cs]} {$r < [tcl::mathfunc::max {*}$cs]} {incr r} {
        set free [lindex $spare $r]
        set best [lindex $free 0]
        foreach column $free {
            if {abs($column - $target) < abs($best - $target)} { set best $column }
        }
        # a line moved off its nearest column leaves that column empty, so that the other nets
        # keep their columns and the two sides their balance
        if {$avoid ne {} && [nearby $items $avoid $r $best]} {
            set free [lsearch -all -inline -not -exact $free $best]
            lset spare $r $free
            set best {}
            foreach column $free {
                if {[nearby $items $avoid $r $column]} continue
                if {$best eq {} || abs($column - $target) < abs($best - $target)} { set best $column }
            }
            if {$best eq {}} { error "row $r: no column for $net clear of $avoid" }
        }
        lset spare $r [lsearch -all -inline -not -exact $free $best]
        lappend crossings [list $net $r $best]
        lappend items [list $r $net $best $r 0.0 up cross]
        lappend items [list [expr {$r + 1}] $net $best $r [expr {-[lindex $heights $r]}] down cross]
    }
}

# TRACKS
# One met3 track a net in each channel. A net that drops near another's riser takes the
# higher track, so that their met2 lines never overlap. Where that asks for a cycle, a net gets
# a track for its drops and one for its risers, joined by a jumper clear of every other line.
proc clear {x xs jumpers} {
    foreach other $xs { if {abs($other - $x) < 0.65} { return 0 } }
    foreach other $jumpers { if {abs($other - $x) < 0.8} { return 0 } }
    return 1
}

set order [dict create]
set pinned [dict create]
set trackof [dict create]
set jumpers {}
for {set c 0} {$c <= $last} {incr c} {
    set indices [lsearch -all -index 0 -integer $items $c]
    set xs [lmap i $indices { lindex $items $i 2 }]
    set split {}
    while 1 {
        foreach i $indices {
            lassign [lindex $items $i] - net - - - kind
            dict set trackof $i [expr {$net in $split ? "$net/$kind" : $net}]
        }
        set names [lsort -unique [lmap i $indices { dict get $trackof $i }]]
        set above [dict create]
        foreach name $names { dict set above $name {} }
        foreach a $indices {
            if {[lindex $items $a 5] ne "down"} continue
            foreach b $indices {
                if {[lindex $items $b 5] ne "up" || [lindex $items $a 1] eq [lindex $items $b 1]} continue
                if {abs([lindex $items $a 2] - [lindex $items $b 2]) < 0.65} {
                    dict lappend above [dict get $trackof $b] [dict get $trackof $a]
                }
            }
        }
        set sorted {}
        while {[llength $sorted] < [llength $names]} {
            set ready {}
            foreach name $names {
                if {$name in $sorted} continue
                set waiting 0
                foreach other [dict get $above $name] { if {$other ni $sorted} { set waiting 1 } }
                if {!$waiting} {
                    set ups [llength [lmap i $indices { expr {[dict get $trackof $i] eq $name && [lindex $items $i 5] eq "up" ? 1 : [continue]} }]]
                    lappend ready [list $ups $name]
                }
            }
            if {$ready eq {}} break
            lappend sorted [lindex [lsort -index 0 -integer [lsort -index 1 $ready]] 0 1]
        }
        if {[llength $sorted] == [llength $names]} break

        # split the waiting net with the most constraints that has both drops and risers
        set best {}
        set most -1
        foreach name $names {
            if {$name in $sorted || [string match */* $name]} continue
            set kinds [lsort -unique [lmap i $indices { expr {[lindex $items $i 1] eq $name ? [lindex $items $i 5] : [continue]} }]]
            if {[llength $kinds] < 2} continue
            set count [llength [dict get $above $name]]
            if {$count > $most} { set most $count; set best $name }
        }
        if {$best eq {}} { error "channel $c: met2 lines cross in a cycle" }
        lappend split $best
        set mine [lmap i $indices { expr {[lindex $items $i 1] eq $best ? [lindex $items $i 2] : [continue]} }]
        set target [expr {([tcl::mathfunc::min {*}$mine] + [tcl::mathfunc::max {*}$mine]) / 2.0}]
        set taken [lmap one $jumpers { lindex $one 2 }]
        set x {}
        for {set step 0} {$step < 2000} {incr step} {
            set trial [expr {$target + ($step % 2 ? 1 : -1) * ($step / 2) * 0.05}]
            if {[clear $trial $xs $taken]} {
                set x $trial
                break
            }
        }
        if {$x eq {}} { error "channel $c: no room for a jumper of $best" }
        lappend jumpers [list $c $best $x]
    }

    # spans, the first of a pin's tracks reaching its edge
    set spans [dict create]
    foreach i $indices { dict lappend spans [dict get $trackof $i] [lindex $items $i 2] }
    foreach one $jumpers {
        lassign $one jc net x
        if {$jc != $c} continue
        dict lappend spans $net/down $x
        dict lappend spans $net/up $x
    }
    set reach [dict create]
    dict for {name xs} $spans {
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $low + 0.7)}]
        set net [lindex [split $name /] 0]
        if {($net in $right || $net in $left) && ![dict exists $pinned $net]} {
            dict set pinned $net [list $c $name]
            if {$net in $right} { set high 1e9 } else { set low -1e9 }
        }
        dict set reach $name [list $low $high]
    }

    # tracks filled from the top, left to right, each net below every net it must pass under;
    # the two sides' nets of a pair share a track wherever their spans allow
    set partner [dict create]
    foreach {a b} $mirror {
        foreach suffix {"" /up /down} {
            if {[dict exists $reach $a$suffix] && [dict exists $reach $b$suffix]} {
                lassign [dict get $reach $a$suffix] alow ahigh
                lassign [dict get $reach $b$suffix] blow bhigh
                if {$ahigh + 0.5 <= $blow || $bhigh + 0.5 <= $alow} {
                    dict set partner $a$suffix $b$suffix
                    dict set partner $b$suffix $a$suffix
                }
            }
        }
    }
    set byleft [lsort -command {apply {{a b} {
        upvar reach reach
        expr {[lindex [dict get $reach $a] 0] < [lindex [dict get $reach $b] 0] ? -1 : 1}
    }}} $names]
    set tracks {}
    set done {}
    while {[llength $done] < [llength $names]} {
        set track {}
        set taken {}
        foreach name $byleft {
            if {$name in $done || $name in $track} continue
            set group [list $name]
            if {[dict exists $partner $name]} { lappend group [dict get $partner $name] }
            set fits 1
            foreach one $group {
                lassign [dict get $reach $one] low high
                foreach interval $taken {
                    if {$low < [lindex $interval 1] + 0.5 && [lindex $interval 0] < $high + 0.5} { set fits 0 }
                }
                foreach other [dict get $above $one] { if {$other ni $done} { set fits 0 } }
            }
            if {!$fits} continue
            foreach one $group {
                lappend track $one
                lappend taken [dict get $reach $one]
            }
        }
        if {$track eq {}} { error "channel $c: no net fits a track" }
        lappend tracks $track
        lappend done {*}$track
    }
    dict set order $c $tracks
    dict set spanof $c $reach
}

# rows and tracks from the top down; rows of PMOS and NMOS stand further apart
set pitch 0.7                               ;# met3 tracks 0.4 um wide at their least spacing
set tracky [dict create]
set rowy {}
for {set c 0} {$c <= $last} {incr c} {
    set sorted [dict get $order $c]
    set n [llength $sorted]
    if {$c == 0} {
        set top [expr {0.6 + $pitch * ($n - 1)}]
        set ceiling $top
        lappend rowy 0.0
    } else {
        set above [expr {[lindex $rowy end] - [lindex $heights [expr {$c - 1}]]}]
        set top [expr {$above - 0.6}]
        if {$c < $last} {
            set gap [expr {max(1.4, 1.2 + $pitch * ($n - 1))}]
            if {[lindex $rows $c 0] ne [lindex $rows [expr {$c - 1}] 0]} { set gap [expr {max($gap, 2.4)}] }
            set top [expr {$above - ($gap - $pitch * ($n - 1)) / 2.0}]
            lappend rowy [expr {$above - $gap}]
        }
    }
    set k 0
    foreach track $sorted {
        foreach name $track { dict set tracky $c $name [expr {$top - $pitch * $k}] }
        incr k
    }
    set bottom [expr {$top - $pitch * ($n - 1)}]
}
set ylow [expr {$bottom - 3.0}]
set yhigh [expr {$ceiling + 3.0}]

# PAINT HELPERS
# via1 with its long enclosures along y on met2 and along x or y on met1
proc cut {x y {along y}} {
    box values [g [expr {$x - 0.13}]]um [g [expr {$y - 0.13}]]um [g [expr {$x + 0.13}]]um [g [expr {$y + 0.13}]]um
    paint via1
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    if {$along eq "y"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}
# one via2 for lines of a net that land close together, which their pads then join
set landed [dict create]
proc landing {c name x y} {
    global landed
    set key [list $c $name]
    if {[dict exists $landed $key]} {
        foreach other [dict get $landed $key] { if {abs($other - $x) < 0.6} return }
    }
    dict lappend landed $key $x
    via via2 $x $y
}
proc line {x y0 y1} { rect m2 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1 }

# DEVICES
# Each ring carries metal 1 and contact rows on all four sides, drawn here over its centreline,
# where the shared sides of abutting pieces coincide.
foreach here $placed row $rows ytop $rowy {
    set previous {}
    foreach piece $here {
        lassign $piece x h model w l gate
        set p [device $model $x [expr {$ytop - $h}] $w $l 1]
        ringmetal $x [expr {$ytop - $h}] [expr {$x + $l + 1.43}] $ytop
        # gate bars reach over the strips' ends, which gives an unused one its area
        lassign [dict get $p strips] s0 s1
        foreach side {top bottom} {
            set y [dict get $p $side]
            rect m1 [expr {$s0 - 0.115}] [expr {$y - 0.13}] [expr {$s1 + 0.115}] [expr {$y + 0.13}]
        }
        if {$gate eq "jog"} {
            rect m1 [expr {$s0 - 0.115}] [expr {[dict get $p cy] + $w / 2.0 - 0.1}] [expr {$s0 + 0.115}] [dict get $p top]
            rect m1 [expr {$s0 - 0.115}] [expr {[dict get $p top] - 0.13}] [expr {$s0 + 0.3}] [expr {[dict get $p top] + 0.13}]
        }
        if {$previous ne {} && abs([lindex $previous 0] + [lindex $previous 4] + 1.43 - $x) > 0.01} {
            rect li [expr {[lindex $previous 0] + [lindex $previous 4] + 1.43 - 0.085}] [expr {$ytop - 0.085}] \
                [expr {$x + 0.085}] [expr {$ytop + 0.085}]
        }
        set previous $piece
    }
    lappend extents [list [lindex $row 0] $ytop [expr {$ytop - [tcl::mathfunc::max {*}[lmap one $here { lindex $one 1 }]]}]]
}

# one n-well over each group of PMOS rows, so that the wells of neighbouring rows never stand too close
set group {}
foreach extent [concat $extents {{VSUB 0 0}}] start [concat $starts 0] end [concat $ends 0] {
    lassign $extent net high low
    if {$net eq "VDD"} {
        if {$group eq {}} { set group [list $high $low $start $end] }
        lset group 1 $low
        lset group 2 [expr {min([lindex $group 2], $start)}]
        lset group 3 [expr {max([lindex $group 3], $end)}]
    } elseif {$group ne {}} {
        lassign $group high low start end
        rect nwell [expr {$start - 0.6}] [expr {$low - 0.6}] [expr {$end + 0.6}] [expr {$high + 0.6}]
        set group {}
    }
}

# ITEMS AND TRACKS
set spans [dict create]
set index 0
foreach item $items {
    lassign $item c net x row dy kind via
    set name [dict get $trackof $index]
    incr index
    set ty [dict get $tracky $c $name]
    switch $row {
        top { set y $yhigh }
        bottom { set y $ylow }
        default { set y [expr {[lindex $rowy $row] + $dy}] }
    }
    switch $via {
        strip - ring { cut $x $y }
        gate { cut $x $y x }
    }
    if {$via ne "cross"} { line $x $y $ty }
    landing $c $name $x $ty
    dict lappend spans [list $c $name] $x
}
foreach one $jumpers {
    lassign $one c net x
    set y0 [dict get $tracky $c $net/down]
    set y1 [dict get $tracky $c $net/up]
    line $x $y0 $y1
    landing $c $net/down $x $y0
    landing $c $net/up $x $y1
    dict lappend spans [list $c $net/down] $x
    dict lappend spans [list $c $net/up] $x
}
foreach one $crossings {
    lassign $one net r x
    set upper [dict get $tracky $r [expr {[dict exists $tracky $r $net] ? $net : "$net/up"}]]
    set lower [dict get $tracky [expr {$r + 1}] [expr {[dict exists $tracky [expr {$r + 1}] $net] ? $net : "$net/down"}]]
    line $x $upper $lower
}

set allx [concat [lmap item $items { lindex $item 2 }] [lmap one $jumpers { lindex $one 2 }]]
set xlow [expr {min($leftmost - 1.5, [tcl::mathfunc::min {*}$allx]) - 2.0}]
set xhigh [expr {max($widest, [tcl::mathfunc::max {*}$allx]) + 2.0}]
dict for {c reach} $spanof {
    dict for {name span} $reach {
        lassign $span low high
        set ty [dict get $tracky $c $name]
        rect m3 [expr {max($low, $xlow - 0.5)}] [expr {$ty - 0.2}] [expr {min($high, $xhigh + 0.5)}] [expr {$ty + 0.2}]
    }
}
# met2 pads of one net closer than their spacing are joined
dict for {key xs} $spans {
    lassign $key c name
    set ty [dict get $tracky $c $name]
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.75} { rect m2 [expr {$a - 0.15}] [expr {$ty - 0.2}] [expr {$b + 0.15}] [expr {$ty + 0.2}] }
    }
}

# SUBSTRATE RING
# p+ taps around the cell on VSUB, the only substrate contact, under met1 on every side
box values [g $xlow]um [g $ylow]um [g $xhigh]um [g $yhigh]um
sky130::subconn_guard_draw
ringmetal $xlow $ylow $xhigh $yhigh
cut [expr {$widest + 2.5}] $ylow

# PORTS
dict for {net where} $pinned {
    lassign $where c name
    set x [expr {$net in $right ? $xhigh + 0.3 : $xlow - 0.3}]
    pin $net m3 $x [dict get $tracky $c $name]
}
line [expr {$widest + 1.5}] $yhigh [expr {$yhigh + 0.5}]
pin VDD m2 [expr {$widest + 1.5}] [expr {$yhigh + 0.3}]
line [expr {$widest + 1.5}] [expr {$ylow - 0.5}] $ylow
pin VSS m2 [expr {$widest + 1.5}] [expr {$ylow - 0.3}]
rect m1 [expr {$xlow + 2.0}] $yhigh [expr {$xlow + 3.0}] [expr {$yhigh + 0.5}]
pin VSUB m1 [expr {$xlow + 2.5}] [expr {$yhigh + 0.3}]

cellname rename (UNNAMED) comparator
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
