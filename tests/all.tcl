#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# all.tcl    runs every Tcl test file of the project
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -file *.test
exit [runAllTests]
