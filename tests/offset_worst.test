package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts offset_worst.tcl]
set cases [file join [file dirname [info script]] cases]
set script [file join [file dirname [info script]] .. scripts offset_worst.tcl]

test worst-sign-1 {a negative offset at 0.82 V wins over a smaller positive one} -body {
    offset_worst::worst 0.8 -2.4
} -result -2.4

test worst-sign-2 {a negative offset at 0.70 V wins over a smaller positive one} -body {
    offset_worst::worst -2.4 0.8
} -result -2.4

test worst-order-1 {the larger magnitude at 0.70 V} -body {
    offset_worst::worst 3.1 1.2
} -result 3.1

test worst-order-2 {the larger magnitude at 0.82 V} -body {
    offset_worst::worst 1.2 3.1
} -result 3.1

test worst-both-negative {two negative offsets give the more negative one} -body {
    list [offset_worst::worst -0.5 -1.7] [offset_worst::worst -1.7 -0.5]
} -result {-1.7 -1.7}

test worst-tie {equal magnitudes of opposite sign give the 0.70 V value} -body {
    list [offset_worst::worst 1.5 -1.5] [offset_worst::worst -1.5 1.5]
} -result {1.5 -1.5}

test worst-file {a whole log gives the signed worst} -body {
    exec [info nameofexecutable] $script --log [file join $cases offset_both.log]
} -result {offset_mv = -2.43896}

test worst-env {the log is found through SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set folder [makeDirectory offset_run]
    file copy -force [file join $cases offset_both.log] [file join $folder run.log]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    exec [info nameofexecutable] $script
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory offset_run
} -result {offset_mv = -2.43896}

test worst-missing {a log without the 0.82 V line fails} -body {
    exec [info nameofexecutable] $script --log [file join $cases offset_missing.log]
} -returnCodes error -match glob -result {*no offset_cm082_mv line*}

test worst-garbled {a garbled number fails} -body {
    exec [info nameofexecutable] $script --log [file join $cases offset_garbled.log]
} -returnCodes error -match glob -result {*not a number*}

test worst-nan {nan fails} -body {
    offset_worst::parse "offset_cm070_mv = nan\noffset_cm082_mv = 1.0\n"
} -returnCodes error -match glob -result {*not a number*}

test worst-twice {a name printed twice fails} -body {
    offset_worst::parse "offset_cm070_mv = 1.0\noffset_cm070_mv = 2.0\noffset_cm082_mv = 1.0\n"
} -returnCodes error -match glob -result {2 lines of offset_cm070_mv}

test worst-no-file {a log that does not exist fails} -body {
    exec [info nameofexecutable] $script --log [file join $cases no_such.log]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
