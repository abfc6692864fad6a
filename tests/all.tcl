# ==============================================================================
# all.tcl -- runs every test file and sets the exit status
# ==============================================================================

# With names given (tclsh tests/all.tcl layout.test), only those files run.
set folder [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set files {}
    foreach name $argv {
        set path [file join $folder [file tail $name]]
        if {![file isfile $path] || [file extension $path] ne ".test"} {
            puts stderr "all.tcl: no test file $name in $folder"
            exit 1
        }
        lappend files $path
    }
} else {
    set files [lsort [glob -nocomplain -directory $folder *.test]]
}
if {![llength $files]} {
    puts stderr "all.tcl: no test files in $folder"
    exit 1
}

set passed 0
set failed 0
set skipped 0

# Each file runs in its own tclsh, so one that dies or never reaches its
# summary line is counted as a failure instead of being lost.
foreach path $files {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    set total ""
    foreach line [split $output \n] {
        if {[regexp {^(\S+):\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> file total pass skip fail] && $file eq $name} {
            break
        }
        set total ""
    }
    if {$total eq ""} {
        puts "$name: no summary from tcltest, counted as one failure"
        incr failed
        continue
    }
    if {$status && $fail == 0} {
        puts "$name: exited with an error after its tests, counted as one failure"
        incr failed
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
}

set line "$passed passed, $failed failed"
if {$skipped} {
    append line ", $skipped skipped"
}
puts $line
exit [expr {$failed ? 1 : 0}]
