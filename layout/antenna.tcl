# ANTENNA CHECK OF ONE DRAWN CELL
# Magic's antennacheck, with the kit's ratios from its tech file. The GDS, its cell and the folder for the
# extraction files come from the environment, because a batch script takes no arguments.
set gds [file normalize $env(ANTENNA_GDS)]
set cell $env(ANTENNA_CELL)
set folder $env(ANTENNA_FOLDER)

gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts "ANTENNA ERROR no cell $cell in $gds"
    quit -noprompt
}
load $cell
select top cell
lassign [box values] x0 y0 x1 y1
if {$x1 <= $x0 || $y1 <= $y0} {
    puts "ANTENNA ERROR cell $cell is empty"
    quit -noprompt
}

# connectivity only: capacitance plays no part in the ratios
file mkdir $folder
cd $folder
extract no capacitance
extract no coupling
extract no resistance
extract no length
extract do local
extract all
puts "ANTENNA EXTRACTION FEEDBACK [feedback count]"
feedback clear

antennacheck
set count [feedback count]
for {set k 1} {$k <= $count} {incr k} {
    puts "ANTENNA AT [feedback find $k]"
}
puts "ANTENNA VIOLATIONS $count"
quit -noprompt
