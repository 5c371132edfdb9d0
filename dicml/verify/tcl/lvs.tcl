# dicml: netgen LVS setup.  Sources the kit's sky130A_setup.tcl (device classes, permutations,
# parallel merge of fingers with w add, 1 % W/L tolerance, nf/ad/as/pd/ps ignored).
# netgen -batch lvs "<layout> <cell>" "<schematic> <cell>" dicml/verify/tcl/lvs.tcl <report>
# Environment: DICML_NETGEN_SETUP = path of the kit's sky130A_setup.tcl.
source $::env(DICML_NETGEN_SETUP)
