#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# setup.tcl    setup and hold of D at the control block
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source $here/readout.tcl
source $here/ngspice.tcl
source $here/setup_parts.tcl

signoff_env {DIR HEADER NETLIST VDD VPP}

lassign [setup_hold [read_values [simulate setup [setup_deck]] [setup_names]] $vdd] setup hold
puts "setup_ns = $setup"
puts "hold_ns = $hold"
