# symbol search path: xschem's devices, the kit, then this folder
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}
set PDK ihp-sg13g2
set PDK_ROOT $env(PDK_ROOT)
set VIEWS_DIR [file normalize [file dirname [info script]]]
set PROJECT_ROOT [file normalize [file join $VIEWS_DIR .. ..]]

set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :${PDK_ROOT}/${PDK}/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :$VIEWS_DIR

# the testbench's includes are relative to build/views, where the runner writes the model header
set netlist_dir [file join $PROJECT_ROOT build views]
