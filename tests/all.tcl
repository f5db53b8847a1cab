# Runs every tcltest file of tests/ in its own tclsh and totals the results

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $path]
        continue
    }
    if {$skip > 0} {
        lappend broken "[file tail $path] skipped $skip"
    }
    incr passed $pass
    incr failed $fail
}

# A file that crashed or skipped counts as failed
foreach name $broken {
    puts "no complete result from $name"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
