set count 0

# PAINT HELPERS
proc g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc extent {} { lmap v [box values] { magic::i2u $v } }

proc rect {layer x0 y0 x1 y1} {
    box values [g [expr {min($x0, $x1)}]]um [g [expr {min($y0, $y1)}]]um \
        [g [expr {max($x0, $x1)}]]um [g [expr {max($y0, $y1)}]]um
    paint $layer
}

# kit via helpers paint the cut with its metal enclosures around the box
proc via {kind x y {size 0}} {
    set half [expr {$size > 0 ? $size / 2.0 : [dict get {mcon 0.085 via1 0.13 via2 0.15 via3 0.17} $kind]}]
    box values [g [expr {$x - $half}]]um [g [expr {$y - $half}]]um [g [expr {$x + $half}]]um [g [expr {$y + $half}]]um
    sky130::${kind}_draw
}

# metal 1 over a tap ring's local interconnect, with a contact row along every side
proc ringmetal {x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        box values [g [expr {$a + 0.3}]]um [g [expr {$b - 0.085}]]um [g [expr {$c - 0.3}]]um [g [expr {$d + 0.085}]]um
        sky130::mcon_draw
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
    foreach {a b c d} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        box values [g [expr {$a - 0.085}]]um [g [expr {$b + 0.3}]]um [g [expr {$c + 0.085}]]um [g [expr {$d - 0.3}]]um
        sky130::mcon_draw
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

proc pin {net layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $net c $layer
    port make
}

# DEVICES
# Every device carries its own guard ring, whose centreline is the generated cell's fixed box.
proc device {model x y w l nf args} {
    global count
    incr count
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::$model D$count w $w l $l nf $nf guard 1 {*}$args
    lassign [extent] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set length [expr {($nf > 1 && $l < 0.19) ? 0.19 : $l}]
    set pitch [expr {$length + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [g [expr {$cx + ($k - $nf / 2.0) * $pitch}]] }
    set poly [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    return [dict create cx $cx cy $cy half [expr {($x1 - $x0) / 2.0 - 0.265}] w $w pitch $pitch \
        strips $strips top [expr {$cy + $w / 2.0 + $poly}] bottom [expr {$cy - $w / 2.0 - $poly}]]
}

# gate contacts of one side joined by a met1 bar
proc gatebar {piece side {from 0} {to end}} {
    set strips [lrange [dict get $piece strips] $from [expr {$to eq "end" ? "end" : $to + 1}]]
    set y [dict get $piece $side]
    rect m1 [expr {[lindex $strips 0] + 0.1}] [expr {$y - 0.13}] [expr {[lindex $strips end] - 0.1}] [expr {$y + 0.13}]
    return [list [expr {([lindex $strips 0] + [lindex $strips end]) / 2.0}] $y]
}

# Every met2 bus runs to its net's met3 track and drops a via2 there, and via2 pads of one net closer
# than their spacing are joined into one shape.
proc bustracks {} {
    global buses tracks
    set ends [dict create]
    dict for {key span} $buses {
        lassign $key net y
        lassign $span low high
        set tx [dict get $tracks $net]
        rect m2 [expr {min($low, $tx) - 0.15}] [expr {$y - 0.13}] [expr {max($high, $tx) + 0.15}] [expr {$y + 0.13}]
        via via2 $tx $y
        extend $net $y
        dict lappend ends $net $y
    }
    dict for {net ys} $ends {
        set ys [lsort -real $ys]
        set tx [dict get $tracks $net]
        foreach lower [lrange $ys 0 end-1] upper [lrange $ys 1 end] {
            if {$upper - $lower < 0.6} { rect m2 [expr {$tx - 0.15}] $lower [expr {$tx + 0.15}] $upper }
        }
    }
}

# A bus is a met2 line at height y over all the taps of one net, which the script takes to the net's track.
proc tap {net x y} {
    global buses
    set key [list $net [g $y]]
    if {[dict exists $buses $key]} {
        lassign [dict get $buses $key] low high
        dict set buses $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set buses $key [list $x $x]
    }
}

# the span of a net's met3 track, widened to reach y
proc extend {net y} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set reach $net [list $y $y]
    }
}
