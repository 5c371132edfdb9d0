# dicml: Magic LVS extraction.  Run by dicml/verify/lvs.py as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ext.tcl
# Environment: DICML_GDS (input), DICML_CELL (top cell), DICML_OUT (netlist), DICML_EXTDIR (.ext files).
set gds    $::env(DICML_GDS)
set cell   $::env(DICML_CELL)
set out    $::env(DICML_OUT)
set extdir $::env(DICML_EXTDIR)

gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts "DICML_ERROR: cell $cell not found in $gds"
    quit -noprompt
}
load $cell
select top cell
file mkdir $extdir
extract path $extdir
extract all
# lvs: hierarchy on, no parasitic R/C, names as labelled
ext2spice lvs
ext2spice -p $extdir -o $out
puts "DICML_EXT_DONE"
quit -noprompt
