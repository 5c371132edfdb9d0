# dicml: Magic R-C parasitic extraction (coupling C and wire R), flat, one subckt.
# Run by dicml/verify/pex.py as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc rc.tcl
# Environment: DICML_GDS, DICML_CELL, DICML_OUT, DICML_EXTDIR, DICML_RTOL (extresist tolerance).
set gds    $::env(DICML_GDS)
set cell   $::env(DICML_CELL)
set out    $::env(DICML_OUT)
set extdir $::env(DICML_EXTDIR)
set rtol   10
if {[info exists ::env(DICML_RTOL)]} { set rtol $::env(DICML_RTOL) }

gds read $gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts "DICML_ERROR: cell $cell not found in $gds"
    quit -noprompt
}
load $cell
select top cell
file mkdir $extdir
extract path $extdir
extract do resistance
extract do capacitance
extract do coupling
extract all
# extresist reads the .sim/.nodes files written by ext2sim
ext2sim labels on
ext2sim -p $extdir
extresist tolerance $rtol
if {[info exists ::env(DICML_RIGNORE)]} {
    foreach n $::env(DICML_RIGNORE) { extresist ignore $n }
}
extresist all
ext2spice lvs
# flat, one .subckt for the top cell, every coupling C, the extresist R networks
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p $extdir -o $out
puts "DICML_EXT_DONE"
quit -noprompt
