# ==============================================================================
# agreement.tcl -- model against transistors, net charge per cycle
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] qnet.tcl]

namespace eval agreement {}

# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

# One run of model/qnet_tb.sv prints exactly one "q_fc = X" line
proc agreement::model_fc {text} {
    set found [regexp -all -inline -line {^q_fc = (\S+)$} $text]
    if {[llength $found] != 2} {
        error "model run printed [expr {[llength $found] / 2}] q_fc lines, not one"
    }
    return [charge::number [lindex $found 1]]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Both arguments are dicts keyed "kind point" as qnet::measure returns them.
# Every case of the transistor run must be in the model run and the reverse.
proc agreement::worst_fc {model transistors} {
    if {[lsort [dict keys $model]] ne [lsort [dict keys $transistors]]} {
        error "model cases {[lsort [dict keys $model]]} differ from transistor cases {[lsort [dict keys $transistors]]}"
    }
    if {![dict size $model]} {
        error "no cases to compare"
    }
    set worst -1.0
    dict for {case q} $model {
        set error [expr {abs([charge::number $q] - [charge::number [dict get $transistors $case]])}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

proc agreement::figures {model transistors} {
    set figures {}
    dict for {case q} $model {
        lassign $case kind point
        lappend figures model_${kind}_${point}_fc $q
        lappend figures spice_${kind}_${point}_fc [dict get $transistors $case]
    }
    lappend figures worst_fc [qnet::worst_fc $model]
    lappend figures lead_err_pct [qnet::lead_err_pct $model]
    lappend figures qnet_err_fc [worst_fc $model $transistors]
    return $figures
}
