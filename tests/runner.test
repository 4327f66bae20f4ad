source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests runner.tcl]

set work [file join $scratch runner]
file mkdir $work

# REPORTS OF FAILED CASES
# As tcltest writes them with -verbose e.
set wrongResult {==== case-a the figure FAILED
---- Result was:
344.7 ps at 149.5 ps
---- Result should have been (exact matching):
within
==== case-a FAILED}

set wrongError {==== case-b the bench FAILED
---- Test generated error; Return code was: 1
---- Return code should have been one of: 0 2
---- errorInfo: probe at 150.00 ps captured but gave no D-Q
    while executing
"error "probe at ...""
---- errorCode: NONE
==== case-b FAILED}

set noError {==== case-c the stop FAILED
---- Test completed normally; Return code was: 0
---- Return code should have been one of: 1
==== case-c FAILED}

test runner-failures {each kind of failure is read as what the case gave} -body {
    runner::failures "== file\n$wrongResult\n\n$wrongError\n\n$noError\nfile.test:\tTotal\t9\tPassed\t6\tSkipped\t0\tFailed\t3"
} -result {case-a {result: 344.7 ps at 149.5 ps} case-b {error: probe at 150.00 ps captured but gave no D-Q} case-c {code 0}}

test runner-failures-lines {a result of several lines is joined by spaces} -body {
    runner::failures [string map {"344.7 ps at 149.5 ps" "344.7\n149.5"} $wrongResult]
} -result {case-a {result: 344.7 149.5}}

# LIST FILE
proc misses_file {text} {
    global work
    set path [file join $work misses]
    put $path $text
    return $path
}

test runner-read-misses {a listed miss gives its failure and its reason} -body {
    runner::read_misses [misses_file "# comment\n\ncase-a  {result: 344.7 ps at 149.5 ps}  3.3 ps under the figure\n"]
} -result {case-a {given {result: 344.7 ps at 149.5 ps} reason {3.3 ps under the figure}}}

test runner-read-misses-garbled {a line without its failure in braces fails} -body {
    runner::read_misses [misses_file "case-a  3.3 ps under the figure\n"]
} -returnCodes error -result {tests/misses: unparsed line: case-a  3.3 ps under the figure}

test runner-read-misses-twice {a case listed twice fails} -body {
    runner::read_misses [misses_file "case-a {code 0} one\ncase-a {code 1} two\n"]
} -returnCodes error -result {tests/misses: case-a is listed twice}

test runner-read-misses-absent {no list file lists no miss} -body {
    runner::read_misses [file join $work none]
} -result {}

# JUDGEMENT
set misses [dict create case-a {given {result: 344.7 ps at 149.5 ps} reason figure}]

test runner-miss-as-stated {a miss that fails as stated is counted and fails nothing} -body {
    runner::judge $misses [runner::failures $wrongResult] 1
} -result {counted case-a failed {}}

test runner-miss-other-way {a miss that fails another way fails the run} -body {
    set output [string map {case-b case-a} $wrongError]
    runner::judge $misses [runner::failures $output] 1
} -result {counted {} failed {{case-a (listed miss gave 'error: probe at 150.00 ps captured but gave no D-Q', not 'result: 344.7 ps at 149.5 ps')}}}

test runner-miss-passes {a miss that passes fails a whole run} -body {
    runner::judge $misses [dict create] 1
} -result {counted {} failed {{case-a (listed miss did not fail: take it off tests/misses)}}}

test runner-miss-not-run {a miss in a file that a partial run leaves out fails nothing} -body {
    runner::judge $misses [dict create] 0
} -result {counted {} failed {}}

test runner-unlisted {a failure that is not listed fails the run} -body {
    runner::judge $misses [runner::failures $noError] 1
} -result {counted {} failed {case-c {case-a (listed miss did not fail: take it off tests/misses)}}}

cleanupTests
