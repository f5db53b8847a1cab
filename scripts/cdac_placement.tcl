# Placement check of the built cdac array from Magic's extraction (.ext): the unit count
# of every group, each group's centroid near its half's centre, and the halves mirrored.
# Usage: tclsh scripts/cdac_placement.tcl build/layout/cdac.ext

namespace eval placement {
    variable pitch 2.48
    variable unit_model sky130_fd_pr__cap_mim_m3_1
}

# Every MIM unit of the file as {top bottom x y}, its centre in um
proc placement::read_ext {path} {
    variable unit_model
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^scale \S+ \S+ (\d+)$} $text -> scale]} {
        error "$path has no scale line"
    }
    set um [expr {$scale / 1e8}]
    set units {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} continue
        set pattern "^device csubckt $unit_model (-?\\d+) (-?\\d+) -?\\d+ -?\\d+ w=(\\d+) l=(\\d+) \"\[^\"\]*\" \"(\[^\"\]+)\" \\S+ \\S+ \"(\[^\"\]+)\""
        if {![regexp $pattern $line -> x y w l top bottom]} {
            error "unreadable device line in $path: $line"
        }
        lappend units [list $top $bottom [expr {($x + $w / 2.0) * $um}] [expr {($y + $l / 2.0) * $um}]]
    }
    if {[llength $units] == 0} {
        error "$path holds no $unit_model units"
    }
    return $units
}

# position on Magic's 5 nm grid
proc placement::key {x y} {
    format "%d %d" [expr {round($x * 200.0)}] [expr {round($y * 200.0)}]
}

# Failures of the placement, an empty list when it is right
proc placement::check {units} {
    variable pitch
    set failures {}
    set tolerance [expr {$pitch / 2.0 + 0.01}]

    # groups of each half by bottom-plate net, and the half's bounding box
    foreach half {p n} {
        set members($half) {}
    }
    foreach unit $units {
        lassign $unit top bottom x y
        if {$top eq $bottom} continue
        if {![regexp {^top([pn])$} $top -> half]} {
            lappend failures "a unit has its top plate on $top and its bottom plate on $bottom"
            continue
        }
        if {![regexp "^b${half}(\\d+)\$" $bottom -> bit] || $bit > 10} {
            lappend failures "a unit of $top has its bottom plate on $bottom"
            continue
        }
        dict lappend group($half) $bit [list $x $y]
        lappend members($half) [list $x $y]
    }

    foreach half {p n} {
        if {[llength $members($half)] == 0} {
            lappend failures "no units on top$half"
            continue
        }
        set xs [lmap point $members($half) {lindex $point 0}]
        set ys [lmap point $members($half) {lindex $point 1}]
        set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
        set centre($half) $cx

        for {set bit 0} {$bit <= 10} {incr bit} {
            set expected [expr {$bit == 10 ? 1 : 1 << $bit}]
            set points [expr {[dict exists $group($half) $bit] ? [dict get $group($half) $bit] : {}}]
            set count [llength $points]
            if {$count != $expected} {
                lappend failures "b$half$bit has $count units, not $expected"
                continue
            }

            # The runs of the mixed column (groups under 32 units) lie along one
            # column and cannot be centred vertically, so only their x is checked.
            set gx 0.0
            set gy 0.0
            foreach point $points {
                set gx [expr {$gx + [lindex $point 0] / $count}]
                set gy [expr {$gy + [lindex $point 1] / $count}]
            }
            if {abs($gx - $cx) > $tolerance} {
                lappend failures [format "b%s%d centroid lies %.2f um from the centre in x" $half $bit [expr {$gx - $cx}]]
            }
            if {$count >= 32 && abs($gy - $cy) > $tolerance} {
                lappend failures [format "b%s%d centroid lies %.2f um from the centre in y" $half $bit [expr {$gy - $cy}]]
            }
        }
    }
    if {[llength $failures] > 0} {
        return $failures
    }

    # every p unit has an n unit of the same group at its mirror image
    set axis [expr {($centre(p) + $centre(n)) / 2.0}]
    set image {}
    dict for {bit points} $group(n) {
        foreach point $points {
            lassign $point x y
            dict set image [placement::key $x $y] $bit
        }
    }
    dict for {bit points} $group(p) {
        foreach point $points {
            lassign $point x y
            set key [placement::key [expr {2.0 * $axis - $x}] $y]
            if {![dict exists $image $key] || [dict get $image $key] != $bit} {
                lappend failures [format "bp%d unit at %.2f %.2f has no bn%d unit at its mirror image" $bit $x $y $bit]
            }
        }
    }
    return $failures
}

if {[info exists argv0] && [file tail $argv0] eq "cdac_placement.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh cdac_placement.tcl CELL.ext"
        exit 2
    }
    set failures [placement::check [placement::read_ext [lindex $argv 0]]]
    foreach failure $failures {
        puts $failure
    }
    if {[llength $failures] > 0} {
        exit 1
    }
    puts "placement of [lindex $argv 0] is right"
}
