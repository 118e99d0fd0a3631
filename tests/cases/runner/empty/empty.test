# Input of tests/runner.test: a suite without a case.
package require tcltest
namespace import ::tcltest::*

cleanupTests
