# abode-spread xschem setup

# The kit's own setup reads env(PDK), which may name another kit in a shared
# shell, so the project sets it before sourcing.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Project cells. The working folder comes first, so that a netlist of
# schematics rendered elsewhere uses the symbols rendered beside them.
set XSCHEM_LIBRARY_PATH [pwd]:$XSCHEM_LIBRARY_PATH
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
