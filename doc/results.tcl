# ==============================================================================
# results.tcl -- results table of the README from a sign-off report
# ==============================================================================

package require json

namespace eval results {}

# Limit, worst figure and corner from an item's text, as signoff writes it
proc results::parse {text} {
    if {![regexp {^(\S+) (.*?) \((at (?:most|least) [^)]+)\)(?: at ([a-z_]+))?(?:[;,]|$)} $text -> value unit limit corner]} {
        error "cannot read the item text: $text"
    }
    return [list $value $unit $limit $corner]
}

proc results::table {path} {
    set f [open $path r]
    set report [json::json2dict [read $f]]
    close $f
    set lines [list "| Row | Limit | Worst over the corners | Status |" "|---|---|---|---|"]
    foreach item [dict get $report checks spec items] {
        set name [dict get $item name]
        set text [dict get $item text]
        set status [dict get $item status]
        if {[regexp {gave no value} $text]} {
            lappend lines "| $name | | no value at one corner or more | $status |"
            continue
        }
        lassign [parse $text] value unit limit corner
        if {$corner eq ""} {
            set corner tt
        }
        set state [expr {$status eq "pass" ? "met" : ([dict exists $item pending] ? "pending" : $status)}]
        lappend lines [format "| %s | %s %s | %s %s (%s) | %s |" $name $limit $unit $value $unit $corner $state]
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh doc/results.tcl build/signoff/cp/report.json"
        exit 1
    }
    if {[catch {puts [results::table [lindex $::argv 0]]} message]} {
        puts stderr "results.tcl: $message"
        exit 1
    }
}
