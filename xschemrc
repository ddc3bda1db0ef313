# emblin xschem set-up: the kit's rc file, then our own cells
set emblin_root [file dirname [file normalize [info script]]]
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$emblin_root/cells
