# ==============================================================================
# driver.test -- exit status and closing line of all.tcl
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases signals.tcl]
set scratch [signals::scratch driver]

# Copies all.tcl into a new folder beside the given test files and runs it
proc drive {name files} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy [file join $::root tests all.tcl] $folder
    dict for {file body} $files {
        set f [open [file join $folder $file] w]
        puts $f "package require tcltest\nnamespace import ::tcltest::*\n$body\ncleanupTests"
        close $f
    }
    lassign [signals::run [file join $folder all.tcl] $folder] status output
    return [list $status [lindex [split $output \n] end]]
}

set pass {test p-1 {passes} -body {expr 1} -result 1}
set fail {test f-1 {fails} -body {expr 1} -result 2}
set skip {test s-1 {skipped} -constraints absent -body {expr 1} -result 1}

test driver-1.1 {all passing exits 0} -body {
    drive passing [dict create a.test $pass b.test $pass]
} -result {0 {2 passed, 0 failed}}

test driver-1.2 {one failure exits 1} -body {
    drive failing [dict create a.test $pass b.test "$pass\n$fail"]
} -result {1 {2 passed, 1 failed}}

test driver-1.3 {file that cannot be sourced counts as a failure} -body {
    drive broken [dict create a.test $pass b.test "source /nonexistent.tcl\n$pass"]
} -result {1 {1 passed, 1 failed}}

test driver-1.4 {skipped tests are named only when there are some} -body {
    drive skipping [dict create a.test "$pass\n$skip"]
} -result {0 {1 passed, 0 failed, 1 skipped}}

file delete -force $scratch
cleanupTests
