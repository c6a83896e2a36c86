# a suite for the tests of tests/all.tcl that stops before its tests
package require tcltest
namespace import ::tcltest::*
error "stopped while sourcing"
