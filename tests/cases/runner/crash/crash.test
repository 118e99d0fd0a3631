# Input of tests/runner.test: the file stops with an error before its summary.
package require tcltest
namespace import ::tcltest::*

test runner-crash-passes {} -body {expr {2 + 2}} -result 4
error "stops before cleanupTests"
