# Input of tests/runner.test: a listed miss that should raise an error but completes normally.
package require tcltest
namespace import ::tcltest::*

test runner-normal-fails {} -body {expr {2 + 2}} -returnCodes error -result {expected an error}

cleanupTests
