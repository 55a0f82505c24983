package require tcltest 2.5
namespace import tcltest::test

set budget_tests [file join [file dirname [file normalize [info script]]] jitter_budget_test.py]

# The jitter budget is Python, so its unit tests run here, and a missing
# python3 or numpy fails them.
test jitter-1 {the jitter budget's unit tests pass} -body {
    exec python3 $budget_tests 2>@1
} -match glob -result {*Ran * tests*OK*}

set response_tests [file join [file dirname [file normalize [info script]]] loop_response_test.py]

test jitter-2 {the loop response's unit tests pass} -body {
    exec python3 $response_tests 2>@1
} -match glob -result {*Ran * tests*OK*}

set quantiser_tests [file join [file dirname [file normalize [info script]]] quantiser_gain_test.py]

test jitter-3 {the quantiser gain's unit tests pass} -body {
    exec python3 $quantiser_tests 2>@1
} -match glob -result {*Ran * tests*OK*}
