# Input of tests/runner.test: a failure block without a finding that tcltest writes.
puts "==== runner-unparsed-fails  FAILED"
puts "---- something else"
puts "==== runner-unparsed-fails FAILED"
puts "unparsed.test:\tTotal\t1\tPassed\t0\tSkipped\t0\tFailed\t1"
