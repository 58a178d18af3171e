# reads a generated GDS into Magic and saves the cell as .mag for editing
# run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/magic.tcl CELL GDS MAGDIR
set cell [lindex $argv end-2]
set gds [lindex $argv end-1]
set magdir [lindex $argv end]

if {![file readable $gds]} {
    puts stderr "magic.tcl: cannot read $gds"
    quit -noprompt
}

gds readonly false
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "magic.tcl: $gds holds no cell $cell"
    quit -noprompt
}

load $cell
cellname filepath $cell $magdir
save $magdir/$cell.mag
puts "magic.tcl: wrote $magdir/$cell.mag"
quit -noprompt
