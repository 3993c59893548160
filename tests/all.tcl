# ---------------------------------------------------------------------------
# all.tcl  run every tcltest file under tests
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
exit [runAllTests]
