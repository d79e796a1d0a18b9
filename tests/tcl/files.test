package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tcl files.tcl]
cd $root

# TEXT FILES
test slurp-missing {a missing file fails} -body {
    files::slurp tests/cases/no_such_file.spice
} -returnCodes error -match glob -result {no file *}

test spit-slurp {text written is read back unchanged} -body {
    set path [makeFile {} files_round_trip.txt]
    files::spit $path "first\nsecond"
    files::slurp $path
} -result "first\nsecond"

test expand-include {a project include is read in place, a kit include is kept} -body {
    split [files::expand [files::slurp tests/cases/include_outer.spice]] "\n"
} -result {{* outer deck} {r1 a b 1k} {r2 b c 2k} {} {.include /opt/kit/models.spice} {r3 c 0 3k} {}}

test expand-missing {an include of a missing file fails} -body {
    files::expand ".include tests/cases/no_such_file.spice"
} -returnCodes error -match glob -result {no file *}

# RECORDS
test wrap-width {words are wrapped at the width and a tilde holds a value to its unit} -body {
    files::wrap "the offset sigma is 0.72~mV against 1.0~mV" 24
} -result {{the offset sigma is} {0.72 mV against 1.0 mV}}

# FIGURES
test figures-numbers {numbers are read, other values and lines are not} -body {
    files::figures "gain = 2.5\noffset_mv = -0.13\nnote = open\nrow gain, met\nbw_khz=1.5e3"
} -result {gain 2.5 offset_mv -0.13 bw_khz 1.5e3}

test figures-garbled {nan, inf and a garbled number are not figures} -body {
    files::figures "gain = nan\nbw_khz = inf\nthd_pct = 0.02x"
} -result {}

test figure-missing {a missing figure fails} -body {
    files::figure [files::figures "gain = 2.5"] offset_mv run.log
} -returnCodes error -result {no offset_mv in run.log}

test figure-present {a present figure is returned} -body {
    files::figure [files::figures "gain = 2.5\noffset_mv = 0.2"] offset_mv run.log
} -result 0.2

# NGSPICE LOGS
test fault-clean {a clean log has no fault} -body {
    files::ngspice_fault "Circuit: test\nDoing analysis at TEMP = 27\nNo. of Data Rows : 41"
} -result {}

test fault-error {the first failing line is returned} -body {
    files::ngspice_fault "Circuit: test\nError: no such vector u\ntimestep too small"
} -result {Error: no such vector u}

test fault-singular {a singular matrix is a fault} -body {
    files::ngspice_fault "Warning: singular matrix:  check node out"
} -result {Warning: singular matrix:  check node out}

cleanupTests
