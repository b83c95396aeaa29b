# lavra-scan xschemrc: the IHP SG13G2 kit's own set-up, then this folder for the project's cells.
set lavra_xschem_dir [file dirname [file normalize [info script]]]
if {![info exists env(PDK)]} {set env(PDK) ihp-sg13g2}
set env(XSCHEM_USER_LIBRARY_PATH) $lavra_xschem_dir
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$lavra_xschem_dir
set netlist_dir [file dirname $lavra_xschem_dir]/build/xschem
