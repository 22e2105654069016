set buses [dict create]
set tracks [dict create]
set reach [dict create]

source layout/paint.tcl

# A row holds devices side by side with shared guard rings, their top gate contacts on one line.
# The ring is tied to a net on the left of the row, or on its right for NET/right.
# Each piece is {model w l nf gate strips ?options?}: gate is NET/top, NET/bottom, -/none or two
# nets A,B/split (fingers of a minimum-length pair, contacts below and above); strips names the
# net of every strip, "." for none, NET@y for a level of its own. Options: jog ties the gate to strip 0, link joins strip 0 to
# the last strip of the piece before it on met1 across the shared ring, ring adds a contact from
# that link to the ring; other options go to the generator.
proc row {x ytop levels ring pieces} {
    set placed {}
    set lowest $ytop
    foreach spec $pieces {
        lassign $spec model w l nf gate nets
        set options [lrange $spec 6 end]
        set keys [lsearch -all -inline -not -regexp $options {^(link|ring|jog)$}]
        set poly [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
        lassign [split $ring /] ringnet ringside
        set extra {}
        if {$ringnet ne "" && $ringside eq "right" && [llength $placed] == [llength $pieces] - 1} {
            set extra {viagr 100}
        } elseif {$ringnet ne "" && $ringside ne "right" && $placed eq {}} {
            set extra {viagl 100}
        }
        set y [expr {$ytop - $w - 2 * $poly - 0.51}]
        # Pieces of unequal width stand apart, with their rings joined on li along the top.
        if {$placed ne {} && $w != [dict get [lindex $placed end] w]} {
            rect li [expr {$x - 0.085}] [expr {$ytop + 0.425}] [expr {$x + 0.585}] [expr {$ytop + 0.595}]
            set x [expr {$x + 0.5}]
        }
        set piece [device $model $x $y $w $l $nf {*}$extra {*}$keys]
        set x [expr {[dict get $piece cx] + [dict get $piece half]}]
        set lowest [expr {min($lowest, $y)}]
        set strips [dict get $piece strips]
        set low [expr {[dict get $piece cy] - $w / 2.0}]
        set high [expr {[dict get $piece cy] + $w / 2.0}]

        # gate
        lassign [split $gate /] net side
        switch $side {
            top - bottom - none {
                foreach edge {top bottom} {
                    lassign [gatebar $piece $edge] gx gy
                    if {$edge eq $side} {
                        via via1 $gx $gy
                        tap $net $gx $gy
                    }
                }
            }
            split {
                # the contacts leave on met1 past the ring, clear of the strip's own bus
                lassign [split $net ,] first second
                lassign [gatebar $piece bottom 0 0] gx gy
                rect m1 [expr {$gx - 0.115}] [expr {$gy - 0.45}] [expr {$gx + 0.115}] $gy
                via via1 $gx [expr {$gy - 0.45}]
                tap $first $gx [expr {$gy - 0.45}]
                lassign [gatebar $piece top 1 1] gx gy
                rect m1 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] [expr {$gy + 0.45}]
                via via1 $gx [expr {$gy + 0.45}]
                tap $second $gx [expr {$gy + 0.45}]
            }
        }

        # gate tied to strip 0
        if {[lsearch -exact $options jog] >= 0} {
            set s0 [lindex $strips 0]
            rect m1 [expr {$s0 - 0.115}] [expr {$high - 0.1}] [expr {$s0 + 0.115}] [dict get $piece top]
            rect m1 [expr {$s0 - 0.115}] [expr {[dict get $piece top] - 0.13}] [expr {$s0 + 0.3}] [expr {[dict get $piece top] + 0.13}]
        }

        # strips
        foreach sx $strips net $nets {
            if {$net eq "."} continue
            lassign [split $net @] net level
            if {$level eq ""} { set level [dict get $levels $net] }
            set sy [expr {$ytop + $level}]
            if {$sy < $low + 0.179 || $sy > $high - 0.179} { error "level of $net outside its strip" }
            via via1 $sx $sy
            tap $net $sx $sy
        }

        # link across the shared ring
        if {[lsearch -exact $options link] >= 0} {
            set previous [lindex $placed end]
            set from [lindex [dict get $previous strips] end]
            set top [expr {min($high, [dict get $previous cy] + [dict get $previous w] / 2.0)}]
            set ly [expr {$top - 0.21}]
            rect m1 [expr {$from - 0.115}] [expr {$ly - 0.13}] [expr {[lindex $strips 0] + 0.115}] [expr {$ly + 0.13}]
            if {[lsearch -exact $options ring] >= 0} {
                via mcon [expr {[dict get $piece cx] - [dict get $piece half]}] $ly
            }
        }
        lappend placed $piece
    }

    # ring tie on the left side of the first piece, or the right side of the last
    if {$ringnet ne ""} {
        if {$ringside eq "right"} {
            set end [lindex $placed end]
            set rx [expr {[dict get $end cx] + [dict get $end half]}]
        } else {
            set end [lindex $placed 0]
            set rx [expr {[dict get $end cx] - [dict get $end half]}]
        }
        set ry [expr {$ytop + [dict get $levels $ringnet]}]
        via via1 $rx $ry
        tap $ringnet $rx $ry
    }
    return [list $x $lowest $placed]
}

# OTA
# Rows from the top: tail mirror, input pair in its own n-well on CS (two rows, common centroid)
# and PMOS cascodes; below, in the deep n-well, the NMOS cascodes with the cascode-gate bias and
# the load mirror. Rows are read out on met2 buses into the channel on their right.
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set ytop 100.0

set tail [list $pfet 2 1]
lassign [row 0 $ytop {OTAP -0.7 CS -1.3 VDD -1.9} VDD [list \
    [list {*}$tail 1 VDD/none {VDD VDD} jog] \
    [list {*}$tail 6 OTAP/top {CS VDD CS VDD CS VDD CS}] \
    [list {*}$tail 1 OTAP/top {OTAP VDD}] \
    [list {*}$tail 7 OTAP/top {CS VDD CS VDD CS VDD CS VDD}] \
    [list {*}$tail 1 VDD/none {VDD VDD} jog]]] right(tail) bottom

# input pair: four 32 um pieces a side, ABBA over BAAB, dummies at the ends
set pair [list $pfet 8 0.35]
set a [list {*}$pair 4 INP/top {D1 CS D1 CS D1}]
set b [list {*}$pair 4 INN/bottom {D2 CS D2 CS D2}]
set dummy [list {*}$pair 1 CS/none {CS CS} jog]
set levels {D1 -1.0 CS -4.3 D2 -7.6}
set pairtop [expr {$bottom - 2.0 - 0.51}]
lassign [row 0 $pairtop $levels CS [list $dummy $a $b $b $a $dummy]] right(pair) bottom
lassign [row 0 [expr {$bottom - 0.51}] $levels "" [list $dummy $b $a $a $b $dummy]] right(pair) bottom
set pairbottom $bottom

set cascode [list $plvt 10 3 2 VCP/top]
lassign [row 0 [expr {$bottom - 2.0 - 0.51}] {CS -0.67 X1 -1.6 OUT -3.0 D1 -4.4 D2 -5.8 VDD -7.2} VDD [list \
    [list {*}$cascode {X1 D1 X1}] \
    [list {*}$cascode {OUT D2 OUT}] \
    [list {*}$cascode {OUT D2 OUT}] \
    [list {*}$cascode {X1 D1 X1}] \
    [list $plvt 0.7 4 1 VCP/top {. CS} jog]]] right(casc) pbottom

# The deep n-well's edge lies 2.4 um below the PMOS rows, whose n-well reaches over to its ring.
set dtop [expr {$pbottom - 2.4}]
set ntop [expr {$dtop - 1.6}]
set ncascode [list $nfet 5 1 1 OTAN/top]
lassign [row 0 [expr {$ntop - 0.51}] {VCP -0.7 X1 -1.4 OUT -2.2 N1 -3.0 N2 -3.8 VSS -4.6} VSS [list \
    [list {*}$ncascode {X1 N1}] \
    [list {*}$ncascode {OUT N2}] \
    [list {*}$ncascode {N2 OUT}] \
    [list {*}$ncascode {N1 X1}] \
    [list $nfet 1.6 0.5 1 OTAN/top {. .} jog] \
    [list $nfet 0.42 10 1 OTAN/top {. .} link] \
    [list $nfet 0.42 10 1 OTAN/top {. .} link ring] \
    [list $nfet 1.6 0.5 1 OTAN/top {. VCP} link]]] right(ncas) bottom

# load mirror ABBA with dummies
set load [list $nfet 4 4 1 X1/top]
set dummy [list $nfet 4 4 1 VSS/none {VSS VSS} jog]
lassign [row 0 [expr {$bottom - 1.0 - 0.51}] {N1 -1.0 N2 -2.0 VSS -3.0} VSS [list \
    $dummy [list {*}$load {N1 VSS}] [list {*}$load {N2 VSS}] [list {*}$load {VSS N2}] [list {*}$load {VSS N1}] $dummy]] \
    right(load) nbottom
rect nwell -1.2 [expr {$dtop - 0.5}] [expr {$right(casc) + 0.265}] [expr {$pbottom + 0.1}]

# OTA CHANNEL AND INTEGRATING CAPACITOR
# ELEC and OUT take the two tracks nearest the MIM, whose bottom plate (OUT) is fed on met3 and
# whose top plate (ELEC) on met4. The MIM sits just above the deep n-well's edge, beside the DAC
# switches. Its bottom plate also reaches met4 along its right side, which ELEC must avoid.
set channel [expr {max($right(tail), $right(pair), $right(casc), $right(ncas), $right(load)) + 3.6}]
# tracks of the OTA channel, um from its left edge
set otatracks {
    VDD 0   VSS 1   CS 2    OTAP 3  OTAN 4  VCP 5   D1 6
    D2 7    N1 8    N2 9    X1 10   INP 11  INN 12  OUT 13
}
dict for {net offset} $otatracks { dict set tracks $net [g [expr {$channel + $offset}]] }

# The inverting-input buses leave the pair's n-well for the INN track. The well is carried on to
# the track at the pair's own height, on CS, so that their capacitance, which ELEC would carry
# into the bulk-to-input transfer, stays off the substrate.
rect nwell [expr {$right(pair) - 0.5}] [expr {$pairbottom - 0.265}] [expr {[dict get $tracks INN] + 0.5}] [expr {$pairtop + 0.665}]

set elecy [expr {$dtop + 1.2}]
set mimx [expr {[dict get $tracks OUT] + 3.0}]
box values [g $mimx]um [g [expr {$elecy + 1.0}]]um [g $mimx]um [g [expr {$elecy + 1.0}]]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 22.4 l 22.4 bconnect 0 ccov -10
lassign [extent] mx0 my0 mx1 my1
set outy [expr {$my0 + 12.0}]
extend OUT $outy
rect m3 [expr {[dict get $tracks OUT] - 0.2}] [expr {$outy - 1.0}] [expr {$mx0 + 1.0}] [expr {$outy + 1.0}]
# The top plate's contact covers a tenth of the plate at its right edge, where ELEC lands, and the
# inverting input joins ELEC's met4 line below the MIM. Met4 over the plate would add to Cint in
# the extraction, which sees no shield in the top plate.
extend INN $elecy
via via3 [dict get $tracks INN] $elecy 0.4

# DAC
# Every unit is a stack of long segments with its cascode, one row each, the supply end at the
# left and the cascode at the right beside the DAC's channel. The rows of a half form one column
# in common-centroid order between dummy rows: the PMOS column above the OTA, the NMOS column in
# the deep n-well below it. The switch pairs sit right of the MIM, on either side of the deep
# n-well's edge, with ELEC between them.
set cascode {1 1 1}                ;# width, length and fingers of every cascode
set long [lrepeat 10 20]
set trimmed [list 17.35 {*}[lrepeat 9 20]]   ;# source-end length trims each half to 10.13 nA

# unit roles {gate source middle cascode-gate drain} and their segment lengths from the supply end;
# a middle node shared by the units of a role gets its own line
set pwidth 8
set proles {
    D {d.VDD d.VDD d.VDD d.VDD d.VDD}
    M {d.PSRC d.VDD d.pmaster d.PCAS d.PSRC}
    S {d.PSRC d.VDD . d.PCAS d.psource}
}
set psegments [list D $long M $long S $trimmed]

set nwidth 4
set nroles {
    D {d.VSS d.VSS d.VSS d.VSS d.VSS}
    M {d.IREF d.VSS d.nmaster d.NCAS d.IREF}
    F {d.NSNK d.VSS d.nfeed d.NCAS d.PSRC}
    S {d.NSNK d.VSS . d.NCAS d.nsink}
}
set nsegments [list D $long M $long F $long S $trimmed]

# Column orders from the supply straps outwards. Each role is symmetric about the middle row,
# which holds the unit of its half, so every centroid falls on the masters'.
set porder {D M M S M M D}
set norder {D M M F M M F M S M F M M F M M D}

# A stack row: the source-end segment alone, then the other segments of equal length grouped into
# one device, the cascode last. A trimmed unit and a master then differ only in that first segment.
# A dummy has every strip and gate on its source.
proc stack {model w lengths role drainlevel} {
    global cascode
    lassign $role gate source middle bias drain
    set dummy [expr {$gate eq $source}]
    set groups [list [list [lindex $lengths 0] 1]]
    foreach l [lrange $lengths 1 end] {
        if {[llength $groups] > 1 && [lindex $groups end 0] == $l} {
            lset groups end 1 [expr {[lindex $groups end 1] + 1}]
        } else {
            lappend groups [list $l 1]
        }
    }
    set pieces {}
    foreach group $groups {
        lassign $group l n
        set nets [lrepeat [expr {$n + 1}] [expr {$dummy ? $source : "."}]]
        if {$pieces eq {}} { lset nets 0 $source }
        if {[llength $pieces] == [llength $groups] - 1 && $middle ne "."} { lset nets end $middle }
        lappend pieces [list $model $w $l $n $gate/top $nets {*}[expr {$pieces eq {} ? "" : "link"}]]
    }
    lassign $cascode cw cl cf
    lappend pieces [list $model $cw $cl $cf $bias/bottom [list . $drain@$drainlevel] link]
    return $pieces
}

# Rows stand 0.5 um apart at one pitch, their rings joined on local interconnect at the left. A
# trimmed row starts half its missing length to the right, which keeps its centroid on the
# masters'. Direction -1 stacks downwards.
proc column {model x ytop direction w roles segments order} {
    global cascode
    set poly [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set pitch [expr {$w + 2 * $poly + 1.02 + 0.5}]
    set full [tcl::mathfunc::max {*}[concat {*}[dict values $segments]]]

    # Met2 lines of a row stay 0.475 um apart, the least that clears a via2 beside a line. The
    # cascode's lines start at the cascode; the stack's pass over it, below its gate contacts.
    set cascodegate [expr {-2 * $poly - [lindex $cascode 0]}]
    set drainlevel [expr {$cascodegate / 2.0}]
    set middlelevel [expr {$cascodegate - 0.55}]
    set sourcelevel [expr {$cascodegate - 1.05}]

    set right $x
    set low $ytop
    set high $ytop
    set previous ""
    set placements [dict create]
    foreach role $order {
        set spec [dict get $roles $role]
        lassign $spec gate source middle
        set lengths [dict get $segments $role]
        set shift [expr {($full * [llength $lengths] - [expr [join $lengths +]]) / 2.0}]
        if {$previous ne ""} {
            set near [expr {$direction > 0 ? $ytop - $pitch + 1.01 : $ytop + 0.51}]
            set jx [expr {$x + max($shift, $previousshift)}]
            rect li [expr {$jx - 0.085}] $near [expr {$jx + 0.085}] [expr {$near - $direction * 0.5}]
        }
        set levels [list $source $sourcelevel]
        if {$middle ne "."} { dict set levels $middle $middlelevel }
        set ring [expr {$previous eq "" ? $source : ""}]
        lassign [row [expr {$x + $shift}] $ytop $levels $ring [stack $model $w $lengths $spec $drainlevel]] edge bottom placed
        if {$gate ne $source} { dict lappend placements $role [list $ytop [lrange $placed 0 end-1]] }
        set right [expr {max($right, $edge)}]
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $ytop + 0.51)}]
        set ytop [expr {$ytop + $direction * $pitch}]
        set previous $role
        set previousshift $shift
    }

    # Parallel units of a role are strapped node by node on a met3 line over the column, so that
    # every series position holds one device per unit. Each line sits beside its strips, the
    # first role's to the left and the second's to the right, since both roles share their x.
    set side -0.8
    dict for {role rows} $placements {
        if {[llength $rows] < 2} continue
        if {$side > 0.8} { error "more than two strapped roles in a column" }
        set nodes {}
        foreach unit $rows {
            lassign $unit rowtop pieces
            set xs {}
            set last [expr {[llength $pieces] - 1}]
            for {set index 0} {$index <= $last} {incr index} {
                set strips [lrange [dict get [lindex $pieces $index] strips] 1 end]
                if {$index == $last} { set strips [lrange $strips 0 end-1] }
                lappend xs {*}$strips
            }
            if {$nodes ne {} && $xs ne [lindex $nodes 0 1]} { error "units of $role do not line up" }
            set piece [lindex $pieces 0]
            set sy [expr {$rowtop + $sourcelevel - 0.7}]
            if {$sy < [dict get $piece cy] - $w / 2.0 + 0.179} { error "strap of $role outside its strips" }
            lappend nodes [list $sy $xs]
        }
        foreach sx [lindex $nodes 0 1] {
            set lx [expr {$sx + $side}]
            foreach unit $nodes {
                set sy [lindex $unit 0]
                via via1 $sx $sy
                rect m2 [expr {min($sx, $lx) - 0.15}] [expr {$sy - 0.13}] [expr {max($sx, $lx) + 0.15}] [expr {$sy + 0.13}]
                via via2 $lx $sy
            }
            set ys [lmap unit $nodes { lindex $unit 0 }]
            rect m3 [expr {$lx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$lx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        }
        set side [expr {$side + 1.6}]
    }
    return [list $right $low $high]
}

set dx [expr {$mx1 + 4.0}]
set pswitch [expr {$pbottom + 0.42 + 0.64 + 0.51}]
set nswitch [expr {$ntop - 0.51}]

# PMOS column above the supply straps, NMOS column below the OTA's NMOS rows and the NMOS switch
set pstart [expr {$ytop + 5.0 + 0.51 + $pwidth + 0.64}]
lassign [column $pfet 0 $pstart 1 $pwidth $proles $psegments $porder] right(psrc) - ptop
set nstart [expr {min($nbottom, $nswitch - 0.42 - 0.55 - 0.51 - 2.0) - 3.0 - 0.51}]
lassign [column $nfet 0 $nstart -1 $nwidth $nroles $nsegments $norder] right(nsnk) nlow

# IREF pass device below the NMOS column, gate on VDD
lassign [row 0 [expr {$nlow - 1.0 - 0.51}] {d.IREF -1.075 d.NSNK -0.5} "" \
    [list [list $nfet 1 20 1 d.VDD/top {d.IREF d.NSNK}]]] right(pass) passlow
rect li -0.085 $nlow 0.085 [expr {$nlow - 1.0}]

# switch pairs, whose outer strips leave on met1: DUMP away from and ELEC towards the edge
lassign [row $dx $pswitch {d.psource -0.53} "" [list [list $pfet 0.42 0.15 2 d.BITB,d.BIT/split {. d.psource .}]]] \
    right(pswitch) - switches
set piece [lindex $switches 0]
lassign [dict get $piece strips] dump - elec
set dumpy [expr {$pswitch + 1.1}]
rect m1 [expr {$dump - 0.115}] [dict get $piece cy] [expr {$dump + 0.115}] $dumpy
via via1 $dump $dumpy
tap d.DUMP $dump $dumpy
rect m1 [expr {$elec - 0.115}] [dict get $piece cy] [expr {$elec + 0.115}] $elecy
set electaps [list $elec]
rect nwell [expr {$dx - 0.8}] [expr {$dtop - 0.5}] [expr {$right(pswitch) + 0.265}] [expr {$pbottom + 0.1}]
# its ring reaches VDD through the tap ring of the deep n-well
rect li [expr {$dx - 0.085}] [expr {$dtop - 0.055}] [expr {$dx + 0.085}] $pbottom

lassign [row $dx $nswitch {d.nsink -0.485} "" [list [list $nfet 0.42 0.15 2 d.BIT,d.BITB/split {. d.nsink .}]]] \
    right(nswitch) nswitchlow switches
set piece [lindex $switches 0]
lassign [dict get $piece strips] elec - dump
# ELEC crosses the deep n-well's ring on met2, clear of the ring's met1
rect m1 [expr {$elec - 0.115}] [dict get $piece cy] [expr {$elec + 0.115}] [expr {$dtop - 0.7}]
via via1 $elec [expr {$dtop - 0.7}]
rect m2 [expr {$elec - 0.13}] [expr {$dtop - 0.7}] [expr {$elec + 0.13}] $elecy
lappend electaps $elec
set dumpy [expr {$nswitch - 0.42 - 0.55 - 1.1}]
rect m1 [expr {$dump - 0.115}] [dict get $piece cy] [expr {$dump + 0.115}] $dumpy
via via1 $dump $dumpy
tap d.DUMP $dump $dumpy
# its ring reaches VSS through the ring of the NMOS column's top row
rect li [expr {$dx - 0.085}] [expr {$nstart + 0.51}] [expr {$dx + 0.085}] $nswitchlow

# ELEC on met4 from the MIM's top plate down past its bottom-plate contact on the right, then
# over both switches and left to the inverting input
foreach x $electaps {
    via via1 $x $elecy
    via via2 $x $elecy
    rect m3 [expr {$x - 0.3}] [expr {$elecy - 0.3}] [expr {$x + 0.3}] [expr {$elecy + 0.3}]
    via via3 $x $elecy 0.4
}
rect m4 [expr {$mx1 - 4.5}] [expr {$elecy - 0.3}] [expr {$mx1 - 3.5}] [expr {$my0 + 2.0}]
rect m4 [expr {[dict get $tracks INN] - 0.3}] [expr {$elecy - 0.3}] [expr {[tcl::mathfunc::max {*}$electaps] + 0.3}] [expr {$elecy + 0.3}]

# STEERING LINES
# BIT and BITB leave the switch gates on short met2 stubs to met4 risers just right of the
# switches and take no track in the DAC channel. Their edges must stay off the DUMP and
# cascode-drain buses, which would carry them into VREF and, through the closed switch, ELEC.
set risers [dict create d.BIT 1.0 d.BITB 2.0]
set riserx [expr {max($right(pswitch), $right(nswitch))}]
dict for {net offset} $risers {
    set rx [expr {$riserx + $offset}]
    set ys {}
    dict for {key span} $buses {
        lassign $key busnet y
        if {$busnet ne $net} continue
        rect m2 [expr {[lindex $span 0] - 0.15}] [expr {$y - 0.13}] [expr {$rx + 0.15}] [expr {$y + 0.13}]
        via via2 $rx $y
        rect m3 [expr {$rx - 0.3}] [expr {$y - 0.3}] [expr {$rx + 0.3}] [expr {$y + 0.3}]
        via via3 $rx $y 0.4
        lappend ys $y
        dict unset buses $key
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$rx - 0.2}] [expr {$low - 0.4}] [expr {$rx + 0.2}] [expr {$high + 0.4}]
    pin [string range $net 2 end] m4 $rx [expr {($low + $high) / 2.0}]
}

# DEEP N-WELL
# One deep n-well holds every NMOS device. Its n-well ring carries met1 and a contact row on
# every side, and is tapped to VDD at the bottom right.
set dx0 -1.6
set dx1 [expr {max($right(nsnk), $right(pass), $right(nswitch), $right(load), $right(ncas)) + 1.6}]
set dy0 [expr {$passlow - 1.6}]
box values ${dx0}um [g $dy0]um [g $dx1]um [g $dtop]um
sky130::deep_nwell_draw
rect pwell [expr {$dx0 + 1.03}] [expr {$dy0 + 1.03}] [expr {$dx1 - 1.03}] [expr {$dtop - 1.03}]
ringmetal [expr {$dx0 - 0.03}] [expr {$dy0 - 0.03}] [expr {$dx1 + 0.03}] [expr {$dtop + 0.03}]
via via1 [expr {$dx1 + 0.03}] [expr {$dy0 + 1.0}]
tap d.VDD [expr {$dx1 + 0.03}] [expr {$dy0 + 1.0}]

set dchannel [expr {max($right(psrc), $right(pswitch), $dx1) + 3.6}]
# tracks of the DAC channel, um from its left edge
set dactracks {
    d.VDD 0     d.VSS 1     d.IREF 2    d.PSRC 3    d.PCAS 4    d.NSNK 5    d.NCAS 6
    d.pmaster 7 d.nmaster 8 d.nfeed 9   d.psource 10 d.nsink 11 d.DUMP 12
}
dict for {net offset} $dactracks { dict set tracks $net [g [expr {$dchannel + $offset}]] }

# SUPPLIES AND VREF BETWEEN THE CHANNELS
# met4 straps above and below the OTA; VREF feeds the DAC's dump node
set straps [list VDD d.VDD [expr {$ytop + 1.7}] INP d.DUMP [expr {$ytop + 3.4}] VSS d.VSS [expr {$nbottom - 1.5}]]
foreach {west east y} $straps {
    extend $west $y
    extend $east $y
}

# BUSES ONTO THEIR TRACKS
bustracks

# each track spans its buses, straps and port
dict for {net span} $reach {
    lassign $span low high
    set tx [dict get $tracks $net]
    rect m3 [expr {$tx - 0.2}] [expr {$low - 0.5}] [expr {$tx + 0.2}] [expr {$high + 0.5}]
}

foreach {west east y} $straps {
    via via3 [dict get $tracks $west] $y 0.4
    via via3 [dict get $tracks $east] $y 0.4
    rect m4 [expr {[dict get $tracks $west] - 0.3}] [expr {$y - 0.5}] [expr {[dict get $tracks $east] + 0.3}] [expr {$y + 0.5}]
}

# PORTS
# labels on met3 just beyond the end of each track
proc trackpin {net track end} {
    global tracks reach
    lassign [dict get $reach $track] low high
    set y [expr {$end eq "high" ? $high + 0.3 : $low - 0.3}]
    pin $net m3 [dict get $tracks $track] $y
}
trackpin VDD VDD high
trackpin VSS VSS low
trackpin VREF INP high
trackpin OTAP OTAP high
trackpin OTAN OTAN low
foreach net {IREF PSRC PCAS NSNK NCAS} { trackpin $net d.$net high }
pin OUT m3 [expr {$mx0 - 0.5}] $outy
pin ELEC m4 [expr {$mx1 - 1.0}] $elecy

# SUBSTRATE RING
# p+ taps around the core on VSUB, the only substrate contact, under met1 on every side
set sx0 -6.0
set sy0 [expr {$dy0 - 3.0}]
set sx1 [expr {[dict get $tracks d.DUMP] + 4.0}]
set sy1 [expr {$ptop + 3.0}]
box values [g $sx0]um [g $sy0]um [g $sx1]um [g $sy1]um
sky130::subconn_guard_draw
ringmetal $sx0 $sy0 $sx1 $sy1
rect m1 [expr {$sx0 + 3.0}] $sy1 [expr {$sx0 + 5.0}] [expr {$sy1 + 1.0}]
pin VSUB m1 [expr {$sx0 + 4.0}] [expr {$sy1 + 0.7}]

cellname rename (UNNAMED) integrator
file mkdir build/layout
gds write build/layout/integrator.gds
quit -noprompt
