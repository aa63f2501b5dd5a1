# xschemrc of weave-ladder: the kit's own, then the project's cells.
# The project is for the ihp-sg13g2 kit whatever the shell's PDK says: the kit's xschemrc reads
# $PDK to find its models and sources $PDK_ROOT/$PDK/libs.tech/xschem/xschem-drc, and stops
# part-way under another kit's name, before the project's cell path below is added. So PDK is
# set here, and a PDK_ROOT that holds no ihp-sg13g2 kit stops xschem with one line.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {} ||
    ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem]} {
  puts stderr "weave-ladder xschemrc: PDK_ROOT must name the folder that holds the ihp-sg13g2 kit"
  exit 1
}
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# The build netlists the cells just generated (WL_XSCHEM_CELLS = build/xschem, set by the
# Makefile); opened by a user, from any folder, xschem finds the committed copies in this folder.
if {[info exists env(WL_XSCHEM_CELLS)]} {
  append XSCHEM_LIBRARY_PATH :$env(WL_XSCHEM_CELLS)
} else {
  append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
}
set netlist_dir [pwd]/build/netlist
