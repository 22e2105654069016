# A minimum NMOS whose gate alone carries 150 um of metal 1, about four times the ratio of 400 that the kit gives metal 1
source $env(PROJECT)/layout/paint.tcl
set piece [device sky130_fd_pr__nfet_01v8 0 0 0.42 0.15 1]
lassign [gatebar $piece top] gx gy
rect m1 [expr {$gx - 0.2}] $gy [expr {$gx + 0.2}] [expr {$gy + $env(WIRE_UM)}]
cellname rename (UNNAMED) antenna_gate
gds write $env(OUTPUT)
quit -noprompt
