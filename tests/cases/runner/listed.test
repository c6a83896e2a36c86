# a suite for the tests of tests/all.tcl: one test that fails and one that passes
package require tcltest
namespace import ::tcltest::*
test runner-fails {fails on purpose} -body {expr {1 + 1}} -result 3
test runner-passes {passes} -body {expr {1 + 1}} -result 2
cleanupTests
