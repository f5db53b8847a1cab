package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts flow.tcl]
set cases [file join [file dirname [info script]] fixtures]
set script [file join [file dirname [info script]] .. scripts flow.tcl]

proc case {name} {
    flow::read_text [file join $::cases $name]
}

# The routed report with one section's title changed
proc edited {from to} {
    string map [list $from $to] [case flow_timing.rpt]
}

set met "Path Type: max\nCorner: slow\n   5.000   slack (MET)\n"
set violated "Path Type: max\nCorner: slow\n  -0.250   slack (VIOLATED)\n"

# Known report

test flow-figures {a routed report gives its slacks exactly} -body {
    flow::figures [case flow_timing.rpt] ""
} -result {setup_slack_slow_ns 0.183 hold_slack_slow_ns 0.461 comp_hold_slack_slow_ns 1.851 setup_slack_fast_ns 2.573 hold_slack_fast_ns 0.210 comp_hold_slack_fast_ns 1.874 drc_violations 0 antenna_violations 0 violations 0}

test flow-violations {routing and antenna violations add up} -body {
    set report [string map {"antenna violations: 0" "antenna violations: 2"} [case flow_timing.rpt]]
    dict get [flow::figures $report [case flow_drc.rpt]] violations
} -result 5

test flow-script {the script prints the figures as name = number} -body {
    exec [info nameofexecutable] $script --report [file join $cases flow_timing.rpt] --drc [file join $cases flow_drc.rpt]
} -match glob -result "setup_slack_slow_ns = 0.183\n*hold_slack_fast_ns = 0.210\n*violations = 3"

# Worst slack

test flow-worst-last {the worst slack is found after a better one} -body {
    flow::worst_slack "$met$violated" slow max
} -result -0.250

test flow-worst-first {the worst slack is found before a better one} -body {
    flow::worst_slack "$violated$met" slow max
} -result -0.250

test flow-worst-positive {of two met slacks the smaller wins, in both orders} -body {
    set small "Path Type: min\nCorner: fast\n   0.210   slack (MET)\n"
    set large "Path Type: min\nCorner: fast\n   0.420   slack (MET)\n"
    list [flow::worst_slack "$small$large" fast min] [flow::worst_slack "$large$small" fast min]
} -result {0.210 0.210}

# Reports that must fail

test flow-missing-section {a report without the fast hold section fails} -body {
    flow::figures [edited "### hold fast" "### hold typical"] ""
} -returnCodes error -result {no section 'hold fast' in the report}

test flow-twice {a section given twice fails} -body {
    flow::figures "[case flow_timing.rpt]### setup slow\n" ""
} -returnCodes error -result {section 'setup slow' appears twice}

test flow-no-paths {a section without paths fails} -body {
    flow::worst_slack "No paths found.\n" slow max
} -returnCodes error -result {no slack in the slow max section}

test flow-swapped-corners {setup sections with their corners swapped fail} -body {
    flow::figures [string map {"### setup slow" "### setup fast" "### setup fast" "### setup slow"} [case flow_timing.rpt]] ""
} -returnCodes error -result {a path of corner fast in the slow section}

test flow-corner-mismatch {a path of the other corner fails} -body {
    flow::worst_slack "Path Type: max\nCorner: fast\n   1.000   slack (MET)\n" slow max
} -returnCodes error -result {a path of corner fast in the slow section}

test flow-delay-mismatch {a hold path in a setup section fails} -body {
    flow::worst_slack "Path Type: min\nCorner: slow\n   1.000   slack (MET)\n" slow max
} -returnCodes error -result {a min path in a max section}

test flow-garbled-number {a garbled slack fails} -body {
    flow::worst_slack "Path Type: max\nCorner: slow\n   0.1.83   slack (MET)\n" slow max
} -returnCodes error -result {slack is not a number: '0.1.83'}

test flow-garbled-line {a slack line without its number fails} -body {
    flow::worst_slack "Path Type: max\nCorner: slow\n   slack (MET)\n" slow max
} -returnCodes error -match glob -result {unparsed slack line*}

test flow-nan {a nan slack fails} -body {
    flow::worst_slack "Path Type: max\nCorner: slow\n   nan   slack (MET)\n" slow max
} -returnCodes error -match glob -result {slack is not a number*}

test flow-sign {a negative slack marked met fails} -body {
    flow::worst_slack "Path Type: max\nCorner: slow\n  -0.183   slack (MET)\n" slow max
} -returnCodes error -result {slack -0.183 marked MET}

test flow-unconstrained {a port without a check fails} -body {
    flow::figures [edited "### constant outputs" "port done has no slack_max\n### constant outputs"] ""
} -returnCodes error -result {check_setup: port done has no slack_max}

test flow-preamble {text before the first section fails} -body {
    flow::sections "Error: report.tcl, 12\n[case flow_timing.rpt]"
} -returnCodes error -match glob -result {text before the first section*}

# Routing report

test flow-drc-count {three routing violations are counted} -body {
    flow::drc_count [case flow_drc.rpt]
} -result 3

test flow-drc-clean {an empty routing report is clean} -body {
    flow::drc_count "\n"
} -result 0

test flow-drc-garbled {an unknown line in the routing report fails} -body {
    flow::drc_count "[case flow_drc.rpt]Segmentation fault\n"
} -returnCodes error -result {unparsed line in the routing report: 'Segmentation fault'}

test flow-drc-orphan {a location before any violation fails} -body {
    flow::drc_count "\tbbox = (1.0, 1.0) - (2.0, 2.0) on Layer met1\n"
} -returnCodes error -match glob -result {unparsed line*}

# Antenna line

test flow-antenna {the antenna count is read} -body {
    flow::antenna_count "antenna violations: 12\n"
} -result 12

test flow-antenna-missing {a report without the antenna line fails} -body {
    flow::antenna_count "\n"
} -returnCodes error -result {expected one antenna line, found 0}

test flow-antenna-garbled {a garbled antenna count fails} -body {
    flow::antenna_count "antenna violations: -\n"
} -returnCodes error -result {antenna count is not a count: '-'}

# Final SDC

test flow-sdc {the routed design's SDC has the clock and the derate} -body {
    flow::check_sdc [case flow_final.sdc]
} -result {}

test flow-sdc-waveform {a clock without its waveform fails} -body {
    flow::check_sdc [string map {" -waveform {0.0000 28.1250}" ""} [case flow_final.sdc]]
} -returnCodes error -result {no clk with a waveform in the final SDC}

test flow-sdc-period {a halved period fails} -body {
    flow::check_sdc [string map {"-period 62.5000" "-period 31.2500"} [case flow_final.sdc]]
} -returnCodes error -match glob -result {clk is 31.2500 ns*}

test flow-sdc-derate {a derate of another size fails} -body {
    flow::check_sdc [string map {"-late 1.0500" "-late 1.1000"} [case flow_final.sdc]]
} -returnCodes error -result {late derate is 1.1000}

test flow-sdc-no-derate {an SDC without the early derate fails} -body {
    flow::check_sdc [string map {"set_timing_derate -early 0.9500" ""} [case flow_final.sdc]]
} -returnCodes error -result {no early derate in the final SDC}

# Command line

test flow-no-file {a report that does not exist fails} -body {
    exec [info nameofexecutable] $script --report [file join $cases no_such.rpt] --drc [file join $cases flow_drc.rpt]
} -returnCodes error -match glob -result {*cannot read*}

test flow-half-arguments {a timing report without its routing report fails} -body {
    exec [info nameofexecutable] $script --report [file join $cases flow_timing.rpt]
} -returnCodes error -match glob -result {*go together*}

# Finished run

test flow-read-missing {a run that was never made fails} -body {
    flow::finished build/no_such_flow
} -returnCodes error -match glob -result {no routed layout build/no_such_flow/sar_logic.gds*}

test flow-read-absolute {a work folder that make cannot name fails} -body {
    flow::finished [file normalize build/flow]
} -returnCodes error -match glob -result {give the work folder relative*}

test flow-cores {a count of cores that is not a count fails before the flow starts} -body {
    set env(FLOW_HOME) nokit
    set env(PDK_ROOT) nokit
    flow::run [file join [temporaryDirectory] flow_cores] none
} -returnCodes error -result {cores must be a positive count, not 'none'}

cleanupTests
