# vtmon xschemrc
if {![info exists ::env(KIT)]} {set ::env(KIT) ihp-sg13g2}
set ::env(PDK) $::env(KIT)
set vtmon_rc [file normalize [info script]]
source $env(PDK_ROOT)/$env(KIT)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname $vtmon_rc]
