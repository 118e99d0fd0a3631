# Input of tests/runner.test: one test passes and one fails on purpose.
package require tcltest
namespace import ::tcltest::*

test runner-sample-passes {} -body {expr {2 + 2}} -result 4
test runner-sample-fails {} -body {expr {2 + 2}} -result 5

cleanupTests
