package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root narsize]
package require narsize::text

# FINITE
foreach {name value expected} {
    plain 1.5 1
    exponent -2.5e-3 1
    integer 40 1
    largest 1.7e308 1
    nan nan 0
    capital-nan NaN 0
    inf inf 0
    negative-inf -Inf 0
    overflow 1e400 0
    negative-overflow -1e400 0
    empty {} 0
    word abc 0
    trailing 0.3l 0
} {
    test text-finite-$name "whether $name is a finite number" -body {
        narsize::text::finite $value
    } -result $expected
}

# LINES
test text-lines {blank lines and comments are left out, the rest trimmed with their numbers} -setup {
    set path [makeFile "# comment\n\n  a 1  \n\tb 2\n" settings.txt]
} -body {
    narsize::text::lines $path
} -cleanup {
    removeFile settings.txt
} -result {{3 {a 1}} {4 {b 2}}}

test text-lines-missing {a missing file fails} -body {
    narsize::text::lines [file join [temporaryDirectory] nosuch.txt]
} -returnCodes error -match glob -result {couldn't open *nosuch.txt*}

# CONTENTS AND KEYS
test text-contents {the whole text of a file} -setup {
    set path [makeFile "a\nb" contents.txt]
} -body {
    narsize::text::contents $path
} -cleanup {
    removeFile contents.txt
} -result "a\nb\n"

test text-contents-missing {a missing file fails} -body {
    narsize::text::contents [file join [temporaryDirectory] nosuch.txt]
} -returnCodes error -match glob -result {couldn't open *nosuch.txt*}

foreach {name keys dictionary expected} {
    all {a b} {a 1 b 2} {}
    first {a b} {b 2} a
    last {a b} {a 1} b
    both {a b} {} a
} {
    test text-first-missing-$name "the first key a dictionary lacks: $name" -body {
        narsize::text::first_missing $keys $dictionary
    } -result $expected
}

cleanupTests
