source layout/paint.tcl

# LEAVES
foreach leaf {integrator comparator bias clamp} { gds read build/layout/$leaf.gds }

proc bounds {cell} {
    load $cell
    box values 0 0 0 0
    select top cell
    set box [lmap v [select bbox] { magic::i2u $v }]
    select clear
    return $box
}

# a leaf's port, from its label, in the leaf's own um
proc portat {cell net} {
    load $cell
    box values 0 0 0 0
    findlabel $net
    lassign [extent] x0 y0 x1 y1
    return [list [g [expr {($x0 + $x1) / 2.0}]] [g [expr {($y0 + $y1) / 2.0}]]]
}

# PLACEMENT
# The integrator core stays at the origin. The comparator stands left of it, the bias right of
# it, each across a channel for the jogs between them, and the clamp sits in the core's empty
# middle beside ELEC's rise to the top edge.
set gap 9.0
lassign [bounds integrator] ix0 iy0 ix1 iy1
lassign [bounds comparator] cx0 cy0 cx1 cy1
lassign [bounds bias] bx0 by0 bx1 by1
set origin(integrator) {0 0}
set origin(comparator) [list [g [expr {$ix0 - $gap - $cx1}]] [g [expr {100.0 - $cy1}]]]
set origin(bias) [list [g [expr {$ix1 + $gap - $bx0}]] [g [expr {$iy1 - $by1}]]]
set origin(clamp) {97 72}

# ports in the macro's um
set ports [dict create]
foreach {cell nets} {
    integrator {VDD VSS VREF OTAP OTAN OUT IREF PSRC PCAS NSNK NCAS}
    comparator {INP INN BIT BITB CLK VDD VSS}
    bias {PSRC PCAS NSNK NCAS OTAP OTAN VDD VSS}
    clamp {ELEC VREF NSNK VSS VDD}
} {
    lassign $origin($cell) ox oy
    foreach net $nets {
        lassign [portat $cell $net] x y
        dict set ports $cell.$net [list [g [expr {$x + $ox}]] [g [expr {$y + $oy}]]]
    }
}
proc at {key} { global ports; return [dict get $ports $key] }

load channel
box values 0 0 0 0
foreach cell {integrator comparator bias clamp} {
    lassign $origin($cell) ox oy
    box position ${ox}um ${oy}um
    getcell $cell child 0 0
}
set left [expr {[lindex $origin(comparator) 0] + $cx0}]
set bottom $iy0
set top $iy1

# WIRE HELPERS
# a straight wire of one layer between two points on a line, its width across
proc wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    } else {
        rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# via stack between two metals at one point, each cut with the kit's enclosures, and a met3 pad of
# minimum area where the stack passes through met3
proc stack {x y from to} {
    set order {m1 m2 m3 m4 m5}
    set sizes {m1 via1 m2 via2 m3 via3 m4 via4}
    for {set k [lsearch $order $from]} {$k < [lsearch $order $to]} {incr k} {
        switch [lindex $order $k] {
            m1 { via via1 $x $y }
            m2 { via via2 $x $y }
            m3 {
                if {$from ne "m3"} { rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
                via via3 $x $y 0.4
            }
            m4 { via via4 $x $y 1.18 }
        }
    }
}

# COMPARATOR
# Each comparator port leaves its right edge on met3 to a met3 column of its own in the channel,
# which turns onto a met4 line into the core. The columns never cross, and each met4 line runs
# where the core has no met4 of its own.
set column(INP) [expr {$ix0 - 8.0}]
set column(INN) [expr {$ix0 - 7.0}]
set column(BIT) [expr {$ix0 - 6.0}]
set column(BITB) [expr {$ix0 - 5.0}]
set target(INP) 103.4
set target(INN) 73.67
set target(BIT) 50.0
set target(BITB) 48.0
foreach net {INP INN BIT BITB} {
    lassign [at comparator.$net] px py
    wire m3 0.4 $px $py $column($net) $py
    via via2 $column($net) $py
    wire m3 0.4 $column($net) $py $column($net) $target($net)
    stack $column($net) $target($net) m3 m4
}

# VREF onto the left end of the core's VREF strap
wire m4 1.0 $column(INP) $target(INP) 52.74 $target(INP)

# OUT onto the integrating capacitor's bottom plate, beside the plate
wire m4 0.4 $column(INN) $target(INN) 55.9 $target(INN)
stack 55.9 $target(INN) m3 m4

# BIT and BITB down onto the switches' met4 risers, below the ELEC line
wire m4 0.41 $column(BIT) $target(BIT) 88.9 $target(BIT)
wire m4 0.41 88.9 $target(BIT) 88.9 56.0
wire m4 0.41 $column(BITB) $target(BITB) 89.9 $target(BITB)
wire m4 0.41 89.9 $target(BITB) 89.9 58.0

# BIT also to the macro's left edge, over the comparator, which has no met4
wire m4 0.41 $left $target(BIT) $column(BIT) $target(BIT)

# supplies: the core's met4 straps carried left to the edge over the comparator
set vddy 101.7
set vssy 43.23
wire m4 1.0 $left $vddy 41.74 $vddy
lassign [at comparator.VDD] px py
wire m3 0.4 $px $py $px $vddy
stack $px $py m2 m3
stack $px $vddy m3 m4

lassign [at comparator.VSS] px py
set railx [expr {$ix0 - 2.5}]
set raily [expr {$py - 0.6}]
stack $px $py m2 m3
wire m3 0.4 $px $py $px $raily
stack $px $raily m3 m4
wire m4 1.0 $left $raily $railx $raily
wire m4 1.0 $railx $raily $railx $vssy
wire m4 1.0 $railx $vssy 42.74 $vssy

# OTA BIAS LINES
# OTAN rises on met3 above its short track, OTAP drops from its own, and both cross the core on
# met4 to the bias
lassign [at integrator.OTAN] px py
wire m3 0.4 $px $py $px 93.0
stack $px 93.0 m3 m4
set otanx $px
lassign [at integrator.OTAP] px py
stack $px [expr {$py - 1.3}] m3 m4
wire m4 0.4 $px [expr {$py - 1.3}] $px 96.0
set otapx $px

# BIAS
# Each bias port leaves the bias's left edge on met2 to a met3 column of its own in the
# channel right of the core, which meets a met4 line from the core's track end.
set bchannel [expr {$ix1 + 0.8}]
foreach {net offset} {IREF 0 NSNK 0.8 NCAS 1.6 OTAP 2.4 OTAN 3.2 PCAS 4.0 PSRC 4.8 VSS 5.6 VDD 6.4} {
    set column($net) [g [expr {$bchannel + $offset}]]
}
lassign [at integrator.PSRC] tx ty
set from(PSRC) [list $tx [expr {$ty - 0.25}]]
lassign [at integrator.PCAS] tx ty
set from(PCAS) [list $tx [expr {$ty - 0.25}]]
lassign [at integrator.NSNK] tx ty
set from(NSNK) [list $tx [expr {$ty - 0.25}]]
lassign [at integrator.NCAS] tx ty
set from(NCAS) [list $tx [expr {$ty - 0.25}]]
set from(OTAN) [list $otanx 93.0]
set from(OTAP) [list $otapx 96.0]
foreach net {PSRC PCAS NSNK NCAS} {
    lassign $from($net) tx ty
    stack $tx $ty m3 m4
}
foreach net {PSRC PCAS NSNK NCAS OTAP OTAN} {
    lassign [at bias.$net] px py
    lassign $from($net) tx ty
    wire m2 0.3 $px $py $column($net) $py
    via via2 $column($net) $py
    wire m3 0.4 $column($net) $py $column($net) $ty
    stack $column($net) $ty m3 m4
    wire m4 0.4 $tx $ty $column($net) $ty
}

# bias supplies from the core's straps
wire m4 1.0 213.11 $vddy $column(VDD) $vddy
stack $column(VDD) $vddy m3 m4
lassign [at bias.VDD] px py
wire m3 0.4 $column(VDD) $vddy $column(VDD) $py
wire m3 0.4 $column(VDD) $py $px $py
wire m4 1.0 214.11 $vssy $column(VSS) $vssy
stack $column(VSS) $vssy m3 m4
lassign [at bias.VSS] px py
set belowy [expr {$py - 0.8}]
wire m3 0.4 $column(VSS) $vssy $column(VSS) $belowy
wire m3 0.4 $column(VSS) $belowy $px $belowy
wire m3 0.4 $px $belowy $px $py

# IREF down the channel to the bottom edge
lassign [at integrator.IREF] tx ty
set irefy [expr {$ty - 0.25}]
stack $tx $irefy m3 m4
wire m4 0.4 $tx $irefy $column(IREF) $irefy
stack $column(IREF) $irefy m3 m4
wire m3 0.4 $column(IREF) $irefy $column(IREF) [expr {$bottom + 0.2}]

# ELEC
# ELEC leaves the core's met4 line on met5 beside the capacitor and rises to the top edge. The
# clamp taps it on met4 and takes VREF, VDD, VSS and NSNK from the straps and the bias's column.
set elecx 84.0
stack $elecx 60.67 m4 m5
wire m5 1.6 $elecx 60.67 $elecx [expr {$top - 0.8}]

lassign [at clamp.ELEC] px py
stack $elecx $py m4 m5
wire m4 0.4 $elecx $py 93.0 $py
stack 93.0 $py m2 m4
wire m2 0.3 93.0 $py $px $py

lassign [at clamp.VREF] px py
wire m2 0.3 $px $py 92.0 $py
via via2 92.0 $py
wire m3 0.4 92.0 $py 92.0 103.4
stack 92.0 103.4 m3 m4

lassign [at clamp.VDD] px py
set x [expr {$px + 0.8}]
wire m3 0.4 $px $py $x $py
wire m3 0.4 $x $py $x $vddy
stack $x $vddy m3 m4

lassign [at clamp.VSS] px py
set x [expr {$px + 2.2}]
wire m2 0.3 $px $py $x $py
via via2 $x $py
wire m3 0.4 $x $py $x $vssy
stack $x $vssy m3 m4

lassign [at clamp.NSNK] px py
set x [expr {$px + 3.4}]
wire m2 0.3 $px $py $x $py
stack $x $py m2 m4
wire m4 0.4 $x $py $column(NSNK) $py
stack $column(NSNK) $py m3 m4

# VREF to the top edge
set vrefx 150.0
wire m4 0.6 $vrefx 103.4 $vrefx [expr {$top - 0.3}]

# FILL BLOCKING
# no fill over the integrating capacitor, ELEC's lines and the clamp
rect fillblock 50.0 55.0 95.0 88.0
rect fillblock [expr {$elecx - 3.0}] 55.0 [expr {$elecx + 3.0}] $top
rect fillblock 92.0 68.0 121.0 85.0

# PINS
lassign [at comparator.CLK] px py
rect m3 $px [expr {$py - 0.2}] [expr {$px + 0.4}] [expr {$py + 0.2}]
pin CLK m3 [expr {$px + 0.2}] $py
pin BIT m4 [expr {$left + 0.3}] $target(BIT)
pin VDD m4 [expr {$left + 0.3}] $vddy
pin VSS m4 [expr {$left + 0.3}] $raily
pin ELEC m5 $elecx [expr {$top - 0.8}]
pin VREF m4 $vrefx [expr {$top - 0.3}]
pin IREF m3 $column(IREF) [expr {$bottom + 0.2}]
rect m1 -2.5 [expr {$top - 0.7}] -1.5 $top
pin VSUB m1 -2.0 [expr {$top - 0.3}]

gds write build/layout/channel.gds
quit -noprompt
