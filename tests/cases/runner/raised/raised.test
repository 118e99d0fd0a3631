# Input of tests/runner.test: a listed miss whose body raises an error instead of giving a result.
package require tcltest
namespace import ::tcltest::*

test runner-raised-fails {} -body {error "no result"} -result 5

cleanupTests
