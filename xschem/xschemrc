
# kit settings
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "error: PDK_ROOT is not set, so the kit's xschemrc cannot be read"
  exit 1
}
set env(PDK) ihp-sg13g2
if {![file isfile $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc]} {
  puts stderr "error: kit $env(PDK) has no libs.tech/xschem/xschemrc under PDK_ROOT ($env(PDK_ROOT))"
  exit 1
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set top_is_subckt 1
