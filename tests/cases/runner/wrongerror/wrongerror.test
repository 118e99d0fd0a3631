# Input of tests/runner.test: a listed miss that raises the expected error with another message.
package require tcltest
namespace import ::tcltest::*

test runner-wrongerror-fails {} -body {error "one message"} -returnCodes error -result {another message}

cleanupTests
