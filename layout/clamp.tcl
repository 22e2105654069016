source layout/paint.tcl

# A device with no ring of its own, centred on x with its diffusion from y up and its gate
# contacts below. The generator puts the corner of its diffusion and poly at the box, so the
# offsets are those of one finger with botc 1.
proc place {model name x y w l} {
    box values [g [expr {$x - $l / 2.0 - 0.29}]]um [g [expr {$y - 0.44}]]um \
        [g [expr {$x - $l / 2.0 - 0.29}]]um [g [expr {$y - 0.44}]]um
    magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 topc 0 botc 1
    set reach [expr {$l / 2.0 + 0.145}]
    return [dict create left [expr {$x - $reach}] right [expr {$x + $reach}] gate [expr {$y - 0.275}] \
        bottom $y top [expr {$y + $w}]]
}

# DEVICES
# The release device lies along the bottom, its left strip (hold) right under the native clamp's
# gate, so that hold stays on one short met1 line between the two.
set release [place sky130_fd_pr__nfet_01v8 MRELEASE 10.145 0 0.5 20]
set clamp [place sky130_fd_pr__nfet_03v3_nvt MCLAMP 0 2.2 2 0.7]

# HOLD
# One via stack beside the clamp takes hold up to the coupling capacitor's top plate.
set holdx 1.5
set holdy 1.1
rect m1 -0.115 0.25 0.115 [dict get $clamp gate]
rect m1 -0.115 [expr {$holdy - 0.115}] $holdx [expr {$holdy + 0.115}]
via via1 $holdx $holdy
via via2 $holdx $holdy
rect m3 [expr {$holdx - 0.3}] [expr {$holdy - 0.3}] [expr {$holdx + 0.3}] [expr {$holdy + 0.3}]
via via3 $holdx $holdy 0.4
box values 0.6um [g $holdy]um 0.6um [g $holdy]um
label hold c m1

# COUPLING CAPACITOR
# Drawn by hand, because the kit's generator also takes the bottom plate up to met4, which must stay
# free for the routes over the cell. The top plate (hold) has one small contact pad at the hold
# stack, whose met3 stands 1.3 um off the plate (capm.2b asks 1.2). The bottom plate (VDD) lies over
# the release device and reaches the right edge on met3.
set mx 3.1
set my -0.6
rect m3 $mx $my [expr {$mx + 10.4}] [expr {$my + 10.4}]
rect mimcap [expr {$mx + 0.2}] [expr {$my + 0.2}] [expr {$mx + 10.2}] [expr {$my + 10.2}]
rect mimcc [expr {$mx + 0.4}] [expr {$holdy - 0.6}] [expr {$mx + 1.6}] [expr {$holdy + 0.6}]
rect m4 [expr {$holdx - 0.3}] [expr {$holdy - 0.605}] [expr {$mx + 1.605}] [expr {$holdy + 0.605}]

# ELECTRODE AND REFERENCE
# ELEC leaves the clamp's left strip, and VREF its right strip above the diffusion, both for the
# left edge.
set left -1.8
set right 21.5
set bottom -1.4
set top [expr {$my + 11.0}]
set elecy [expr {[dict get $clamp bottom] + 1.0}]
set vrefy [expr {[dict get $clamp top] + 0.5}]
set strip [dict get $clamp left]
via via1 $strip $elecy
rect m2 [expr {$left - 0.3}] [expr {$elecy - 0.15}] $strip [expr {$elecy + 0.15}]
set strip [dict get $clamp right]
rect m1 [expr {$strip - 0.115}] [dict get $clamp top] [expr {$strip + 0.115}] $vrefy
via via1 $strip $vrefy
rect m2 [expr {$left - 0.3}] [expr {$vrefy - 0.15}] $strip [expr {$vrefy + 0.15}]

# SUPPLIES AND SINK BIAS TO THE RIGHT EDGE
set nsnkx [expr {[dict get $release right] - 0.5}]
set nsnky [dict get $release gate]
via via1 $nsnkx $nsnky
rect m2 $nsnkx [expr {$nsnky - 0.15}] [expr {$right + 0.3}] [expr {$nsnky + 0.15}]
set strip [dict get $release right]
set vssy 0.9
rect m1 [expr {$strip - 0.115}] [dict get $release top] [expr {$strip + 0.115}] $vssy
via via1 $strip $vssy
rect m2 $strip [expr {$vssy - 0.15}] [expr {$right + 0.3}] [expr {$vssy + 0.15}]
set vddy [expr {$my + 5.2}]
rect m3 [expr {$mx + 10.4}] [expr {$vddy - 0.5}] [expr {$right + 0.3}] [expr {$vddy + 0.5}]
set vsuby 2.5
via via1 $right $vsuby
rect m2 $right [expr {$vsuby - 0.15}] [expr {$right + 0.3}] [expr {$vsuby + 0.15}]

# SUBSTRATE RING
# p+ taps around the cell on VSUB, the only substrate contact, under met1 on every side
box values [g $left]um [g $bottom]um [g $right]um [g $top]um
sky130::subconn_guard_draw
ringmetal $left $bottom $right $top
# VSUB named on the ring's met1 too, where the ring check looks for it
box values [g $right]um [g [expr {$vsuby + 1.0}]]um [g $right]um [g [expr {$vsuby + 1.0}]]um
label VSUB c m1

# PORTS
pin ELEC m2 [expr {$left - 0.2}] $elecy
pin VREF m2 [expr {$left - 0.2}] $vrefy
pin NSNK m2 [expr {$right + 0.2}] $nsnky
pin VSS m2 [expr {$right + 0.2}] $vssy
pin VDD m3 [expr {$right + 0.2}] $vddy
pin VSUB m2 [expr {$right + 0.2}] $vsuby

cellname rename (UNNAMED) clamp
file mkdir build/layout
gds write build/layout/clamp.gds
quit -noprompt
