# magic -dnull -noconsole -rcfile RC kit_extract.tcl with JASPR_GDS, JASPR_CELL and JASPR_OUT set

set gds $env(JASPR_GDS)
set cell $env(JASPR_CELL)
set out $env(JASPR_OUT)

# keep the kit's own layers, since its cells are not redrawn here
gds readonly true
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts "jaspr: $gds has no cell $cell"
    quit -noprompt
}
load $cell

extract path [file dirname $out]
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p [file dirname $out] -o $out $cell
quit -noprompt
