# Input of tests/runner.test: two tests that pass.
package require tcltest
namespace import ::tcltest::*

test runner-clean-first {} -body {expr {2 + 2}} -result 4
test runner-clean-second {} -body {expr {3 + 3}} -result 6

cleanupTests
