# Tests of the table that make linearity writes

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts linearity_table.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] linearity_table_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set figures {
dnl_normal_lsb = 0.1190
dnl_normal_code = 271
inl_normal_lsb = -0.2500
inl_normal_code = 384
sndr_normal_db = 60.60
snr_normal_db = 60.90
sfdr_normal_db = 75.10
thd_normal_db = -72.30
enob_normal_bits = 9.774
tone_normal_dbfs = -1.00
spur_normal_hz = 29968.3
dnl_extended_lsb = -0.1200
dnl_extended_code = 975
inl_extended_lsb = 0.2400
inl_extended_code = 640
sndr_extended_db = 60.62
snr_extended_db = 60.95
sfdr_extended_db = 74.00
thd_extended_db = -71.00
enob_extended_bits = 9.777
tone_extended_dbfs = -1.01
spur_extended_hz = 470000.0
samples = 32768
tone_hz = 490020.8
cpu_s = 120.4
}

test read-known {every figure reads back} -body {
    set read [linearity_table::read_figures [makeFile $figures linearity.txt]]
    list [dict size $read] [dict get $read inl_normal_lsb] [dict get $read dnl_extended_code]
} -result {25 -0.2500 975}

test rows-known {each range's row shows its own figures with their signs} -body {
    set text [linearity_table::render [linearity_table::read_figures [makeFile $figures linearity.txt]] "run X"]
    lmap line [split $text \n] {if {[string match "| n*" $line] || [string match "| e*" $line]} {set line} continue}
} -result {{| normal | +0.119 LSB at code 271 | -0.250 LSB at code 384 | 60.60 dB | 60.90 dB | -72.30 dBc | 75.10 dBc at 30.0 kHz | 9.77 bits |} {| extended | -0.120 LSB at code 975 | +0.240 LSB at code 640 | 60.62 dB | 60.95 dB | -71.00 dBc | 74.00 dBc at 470.0 kHz | 9.78 bits |}}

test render-label {the table names its run and its record} -body {
    set text [linearity_table::render [linearity_table::read_figures [makeFile $figures linearity.txt]] "make linearity at commit abc1234"]
    list [string match "*from make linearity at commit abc1234.*" $text] [string match "*32768 coherent samples of a sine at 490.02 kHz*" $text]
} -result {1 1}

test read-missing {a file without the SFDR of the extended range fails} -body {
    linearity_table::read_figures [makeFile [regsub -line {^sfdr_extended_db.*$} $figures ""] missing.txt]
} -returnCodes error -match glob -result {*has 0 lines of sfdr_extended_db, not one}

test read-repeated {a figure given twice fails} -body {
    linearity_table::read_figures [makeFile "$figures\nsndr_normal_db = 61.0\n" repeated.txt]
} -returnCodes error -match glob -result {*has 2 lines of sndr_normal_db, not one}

test read-garbled {a figure that is not a number fails} -body {
    linearity_table::read_figures [makeFile [string map {"60.60" "60.6x"} $figures] garbled.txt]
} -returnCodes error -match glob -result {sndr_normal_db in * is not a number: '60.6x'}

test read-nan {a figure of nan fails} -body {
    linearity_table::read_figures [makeFile [string map {"75.10" "nan"} $figures] nan.txt]
} -returnCodes error -match glob -result {sfdr_normal_db in * is not a number: 'nan'}

test read-no-file {a run without its figures fails} -body {
    linearity_table::read_figures [file join $scratch no_such.txt]
} -returnCodes error -match glob -result {cannot read *}

test usage {a missing argument fails} -body {
    linearity_table::main {--run x --out y}
} -returnCodes error -match glob -result {usage: *}

cleanupTests
file delete -force $scratch
