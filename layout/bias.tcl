set buses [dict create]
set tracks [dict create]
set reach [dict create]
set placed [dict create]

source layout/paint.tcl

# ROWS
# One device a row, each in its own tap ring with met1 and contact rows on every side, the rings
# 0.6 um apart with their left sides on one met1 spine that ties them to the body net. A row
# leaves on met2 at levels of its own: the source strip at its middle, the gate at its top
# contacts, and the drain strip through a met2 riser at its right end into the gap above. A row
# of several fingers takes its sources above its middle and its drains below.
set gap 0.6

proc row {name model w l nf gate source drain} {
    global ytop gap placed
    set poly [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set y [expr {$ytop - $w - 2 * $poly - 1.02}]
    set piece [device $model 0 $y $w $l $nf]
    set strips [dict get $piece strips]
    set cy [dict get $piece cy]
    set right [expr {[dict get $piece cx] + [dict get $piece half]}]
    ringmetal 0 $y $right $ytop

    # gate
    if {$nf > 1} { gatebar $piece top }
    set gx [dict get $piece cx]
    via via1 $gx [dict get $piece top]
    tap $gate $gx [dict get $piece top]

    # strips
    if {$nf == 1} {
        lassign $strips sx dx
        via via1 $sx $cy
        tap $source $sx $cy
        set riser [expr {$ytop + $gap / 2.0}]
        via via1 $dx $cy
        rect m2 [expr {$dx - 0.13}] $cy [expr {$dx + 0.13}] $riser
        tap $drain $dx $riser
    } else {
        set k 0
        foreach sx $strips {
            set net [expr {$k % 2 ? $drain : $source}]
            set sy [expr {$cy + ($k % 2 ? -0.25 : 0.25) * $w}]
            via via1 $sx $sy
            tap $net $sx $sy
            incr k
        }
    }

    dict set placed $name [list $cy $y $ytop $right]
    set ytop [expr {$y - $gap}]
}

proc lowest {names} {
    global placed
    return [lindex [dict get $placed [lindex $names end]] 1]
}

# The mean height of each side of a matched pair must agree.
proc centroid {first second} {
    global placed
    set means {}
    foreach names [list $first $second] {
        set sum 0.0
        foreach name $names { set sum [expr {$sum + [lindex [dict get $placed $name] 0]}] }
        lappend means [expr {$sum / [llength $names]}]
    }
    lassign $means a b
    if {abs($a - $b) > 0.005} { error "centroids of $first and $second differ by [expr {$a - $b}] um" }
    puts "centroid: $first at $a um, $second at $b um"
}

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8

# Two pairs set a current ratio inside the bias and are drawn common-centroid with dummies: MPB
# and MPQ on PCAS, and MNO and MNP on NSNK. MPO, MRP, MSD and MRN each mirror a master in the core
# alone, MNCO shares NCAS with the MNB diode only as a cascode, and the start-up aid's ratios set
# thresholds with wide margins.

# PMOS IN THE N-WELL ON VDD
# The PCAS diode stack MPB and its copy MPQ into the NCAS diode, 1:1, set the NCAS branch current.
# Their six devices take positions 1 to 7 of the column about a dummy at 4, MPQ at 1, 5 and 6 and
# MPB at 2, 3 and 7, between end dummies.
set ytop 0.0
set long [list $pfet 1 20 1 PCAS]
row DP1 $pfet 1 20 1 VDD VDD VDD
row MPQ_1 {*}$long VDD mpq_1
row MPB_1 {*}$long VDD mpb_1
row MPB_2 {*}$long mpb_1 mpb_2
row DP2 $pfet 1 20 1 VDD VDD VDD
row MPQ_2 {*}$long mpq_1 mpq_2
row MPQ_3 {*}$long mpq_2 NCAS
row MPB_3 {*}$long mpb_2 PCAS
row DP3 $pfet 1 20 1 VDD VDD VDD
row MSU_1 $pfet 0.5 20 1 VSS VDD msu_1
row MSU_2 $pfet 0.5 20 1 VSS msu_1 start
row MRP $pfet 4 20 1 PSRC VDD pdet
row MPO $pfet 31.5 20 1 PSRC VDD potan
row MPCO $pfet 5 1 5 PCAS potan OTAN
row MIP $pfet 1 1 1 pdet VDD pull
set pnames [dict keys $placed]
set pbottom [lowest $pnames]
centroid {MPB_1 MPB_2 MPB_3} {MPQ_1 MPQ_2 MPQ_3}

# PMOS spine, tied to VDD above the column
set right [tcl::mathfunc::max {*}[lmap name $pnames { lindex [dict get $placed $name] 3 }]]
rect m1 -0.115 $pbottom 0.115 1.35
via via1 0 1.2
tap VDD 0 1.2

# PORT LEVELS
# The ports leave on met2 to the left edge between the PMOS column and the deep n-well.
set ports {PSRC PCAS OTAN OTAP NCAS NSNK}
set portlevels [dict create]
set k 0
foreach net $ports {
    dict set portlevels $net [expr {$pbottom - 1.2 - 0.8 * $k}]
    incr k
}
set dtop [expr {$pbottom - 6.4}]

# NMOS IN THE DEEP N-WELL, P-WELL ON VSS
# MNO, the OTAP sink, stands in two halves about MNP, the PCAS branch. Both copy the DAC's NSNK
# master, and their ratio sets the OTA's reference against the cascode branch.
set ytop [expr {$dtop - 1.6}]
row MNCO $nfet 5 1 5 NCAS notap OTAP
row MSN $nfet 1 2 1 start NSNK VDD
row MIN $nfet 1 1 1 pdet VSS pull
row MSP $nfet 1 1 1 pull VSS PSRC
row MSC $nfet 1 1 1 pull VSS PCAS
row DN1 $nfet 1 20 1 VSS VSS VSS
row MNO_1 $nfet 6.1 20 1 NSNK VSS notap
row MNP $nfet 1.42 20 1 NSNK VSS PCAS
row MNO_2 $nfet 6.1 20 1 NSNK VSS notap
row DN2 $nfet 1 20 1 VSS VSS VSS
set stack [list $nfet 0.5 20 1 NCAS]
row MNB_1 {*}$stack VSS mnb_1
row MNB_2 {*}$stack mnb_1 mnb_2
row MNB_3 {*}$stack mnb_2 mnb_3
row MNB_4 {*}$stack mnb_3 mnb_4
row MNB_5 {*}$stack mnb_4 NCAS
row MRN $nfet 1 20 1 NSNK VSS pdet
row MSD $nfet 30 20 1 NSNK VSS start
set nnames [lrange [dict keys $placed] [llength $pnames] end]
set nbottom [lowest $nnames]
centroid {MNO_1 MNO_2} {MNP}

# NMOS spine, tied to VSS below the column
rect m1 -0.115 [expr {$nbottom - 1.15}] 0.115 [expr {$dtop - 1.6}]
via via1 0 [expr {$nbottom - 1.0}]
tap VSS 0 [expr {$nbottom - 1.0}]

# DEEP N-WELL
# Its n-well ring carries met1 with a contact row on every side and is tied to VDD at its top
# left; the PMOS n-well reaches down into that ring.
set dx0 -1.6
set dx1 [expr {$right + 1.6}]
set dy0 [expr {$nbottom - 2.2}]
box values [g $dx0]um [g $dy0]um [g $dx1]um [g $dtop]um
sky130::deep_nwell_draw
rect pwell [expr {$dx0 + 1.03}] [expr {$dy0 + 1.03}] [expr {$dx1 - 1.03}] [expr {$dtop - 1.03}]
ringmetal [expr {$dx0 - 0.03}] [expr {$dy0 - 0.03}] [expr {$dx1 + 0.03}] [expr {$dtop + 0.03}]
via via1 [expr {$dx0 + 1.0}] [expr {$dtop + 0.03}]
tap VDD [expr {$dx0 + 1.0}] [expr {$dtop + 0.03}]
rect nwell -0.265 [expr {$dtop - 0.5}] [expr {$right + 0.265}] 0.265

# TRACKS
# Every net gets a met3 track left of the deep n-well; nets whose spans lie 1 um apart share one.
dict for {key span} $buses {
    lassign $key net y
    extend $net $y
}
dict for {net y} $portlevels { extend $net $y }
set order [lsort -real -index 1 [lmap net [dict keys $reach] { list $net [lindex [dict get $reach $net] 0] }]]
set tops {}
foreach item $order {
    set net [lindex $item 0]
    lassign [dict get $reach $net] low high
    if {$net eq "VDD"} { set high 1e9 }
    if {$net eq "VSS"} { set low -1e9 }
    set slot -1
    for {set k 0} {$k < [llength $tops]} {incr k} {
        if {[lindex $tops $k] < $low - 1.0} { set slot $k; break }
    }
    if {$slot < 0} {
        set slot [llength $tops]
        lappend tops $high
    } else {
        lset tops $slot $high
    }
    dict set tracks $net [g [expr {$dx0 - 1.4 - 0.8 * $slot}]]
}
set leftmost [tcl::mathfunc::min {*}[dict values $tracks]]

# SUBSTRATE RING
# p+ taps around the cell on VSUB, the only substrate contact, under met1 on every side
set sx0 [expr {min($leftmost - 1.5, $dx0 - 4.4)}]
set sy0 [expr {$dy0 - 3.0}]
set sx1 [expr {$dx1 + 3.0}]
set sy1 3.3
box values [g $sx0]um [g $sy0]um [g $sx1]um [g $sy1]um
sky130::subconn_guard_draw
ringmetal $sx0 $sy0 $sx1 $sy1
set edge [expr {$sx0 - 0.6}]

# BUSES ONTO THEIR TRACKS
bustracks

# PORTS
# The bias ports reach the left edge on met2; VDD leaves at the top and VSS at the bottom on met3,
# and VSUB at the top on a met1 tab of the substrate ring.
dict for {net y} $portlevels {
    set tx [dict get $tracks $net]
    rect m2 $edge [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
    via via2 $tx $y
    pin $net m2 [expr {$edge + 0.1}] $y
}
dict set reach VDD [list [lindex [dict get $reach VDD] 0] [expr {$sy1 + 0.6}]]
dict set reach VSS [list [expr {$sy0 - 0.6}] [lindex [dict get $reach VSS] 1]]
dict for {net span} $reach {
    lassign $span low high
    set tx [dict get $tracks $net]
    set low [expr {$net eq "VSS" ? $low : $low - 0.3}]
    set high [expr {$net eq "VDD" ? $high : $high + 0.3}]
    rect m3 [expr {$tx - 0.2}] $low [expr {$tx + 0.2}] $high
}
pin VDD m3 [dict get $tracks VDD] [expr {$sy1 + 0.5}]
pin VSS m3 [dict get $tracks VSS] [expr {$sy0 - 0.5}]
rect m1 [expr {$sx0 + 3.0}] $sy1 [expr {$sx0 + 5.0}] [expr {$sy1 + 0.6}]
pin VSUB m1 [expr {$sx0 + 4.0}] [expr {$sy1 + 0.5}]

puts "bias: [format %.2f [expr {$sx1 + 0.2 - $edge}]] by [format %.2f [expr {$sy1 - $sy0 + 1.2}]] um, [llength $tops] tracks"
cellname rename (UNNAMED) bias
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt
