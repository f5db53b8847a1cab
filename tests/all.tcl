# Runs every tcltest file of tests/, or those that match the patterns given, in its own tclsh and totals the results

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

set patterns $argv
if {![llength $patterns]} {
    set patterns {*.test}
}
set paths {}
foreach pattern $patterns {
    set found [glob -nocomplain -directory $here $pattern]
    if {![llength $found]} {
        puts "no test file matches $pattern"
        incr failed
    }
    lappend paths {*}$found
}

foreach path [lsort -unique $paths] {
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
