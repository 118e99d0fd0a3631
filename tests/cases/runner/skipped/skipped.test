# Input of tests/runner.test: one test passes and one is skipped by a constraint.
package require tcltest
namespace import ::tcltest::*

test runner-skipped-passes {} -body {expr {2 + 2}} -result 4
test runner-skipped-skipped {} -constraints nosuch -body {expr {2 + 2}} -result 4

cleanupTests
