# Input of tests/runner.test: a summary that counts a failure which no report names.
puts "garbled.test:\tTotal\t2\tPassed\t1\tSkipped\t0\tFailed\t1"
