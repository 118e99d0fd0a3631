# Input of tests/runner.test: a suite that writes a line at a time, slowly, and passes.
package require tcltest
namespace import ::tcltest::*

foreach step {1 2 3 4} {
    puts "second line $step"
    flush stdout
    after 150
}
test runner-pair-second {} -body {expr {2 + 2}} -result 4

cleanupTests
