# Input of tests/runner.test: one test passes, one fails on purpose and one is skipped.
package require tcltest
namespace import ::tcltest::*

test runner-sample-passes {} -body {expr {2 + 2}} -result 4
test runner-sample-fails {} -body {expr {2 + 2}} -result 5
test runner-sample-skipped {} -constraints nosuch -body {expr {2 + 2}} -result 4

cleanupTests
