# ==============================================================================
# agreement.tcl -- model against transistors, net charge per cycle
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] qnet.tcl]

namespace eval agreement {}

# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

# One run of model/qnet_tb.sv prints exactly one "NAME = X" line for each of
# q_fc, mismatch_pct and outside_steps
proc agreement::model_value {text name} {
    set found [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\$" $text]
    if {[llength $found] != 2} {
        error "model run printed [expr {[llength $found] / 2}] $name lines, not one"
    }
    return [charge::number [lindex $found 1]]
}

proc agreement::model_fc {text} {
    return [model_value $text q_fc]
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

# The lead figures of both sides come from the procs of the qnet bench
proc agreement::figures {model transistors} {
    set figures {}
    dict for {case q} $model {
        lassign $case kind point
        lappend figures model_${kind}_${point}_fc $q
        lappend figures spice_${kind}_${point}_fc [dict get $transistors $case]
    }
    lappend figures worst_fc [qnet::worst_fc $model]
    lappend figures spice_worst_fc [qnet::worst_fc $transistors]
    lappend figures model_lead_err_pct [qnet::lead_err_pct $model]
    lappend figures spice_lead_err_pct [qnet::lead_err_pct $transistors]
    lappend figures model_lead_sym_pct [qnet::lead_sym_pct $model]
    lappend figures spice_lead_sym_pct [qnet::lead_sym_pct $transistors]
    lappend figures qnet_err_fc [worst_fc $model $transistors]
    return $figures
}

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

# Mean plus 3 sigma (sample sigma, n - 1) of a list of at least two values
proc agreement::mean_3sigma {values} {
    set n [llength $values]
    if {$n < 2} {
        error "mean plus 3 sigma needs two values or more, got $n"
    }
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + [charge::number $v]}]
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach v $values {
        set squares [expr {$squares + ($v - $mean) ** 2}]
    }
    return [expr {$mean + 3.0 * sqrt($squares / ($n - 1))}]
}

# Model against transistors over the same number of seeds: worst |IUP - IDN|
# shares as mean plus 3 sigma, and 3 sigma of the model's equal-pulse charge
# at each point, given as {point {charge ...}}
proc agreement::spread {model transistors charges} {
    if {[llength $model] != [llength $transistors]} {
        error "[llength $model] model seeds against [llength $transistors] transistor samples"
    }
    set figures [list model_mismatch_3sigma_pct [mean_3sigma $model] \
                      spice_mismatch_3sigma_pct [mean_3sigma $transistors]]
    dict for {point values} $charges {
        if {[llength $values] != [llength $model]} {
            error "[llength $values] seeded charges at $point, expected [llength $model]"
        }
        set centred {}
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        foreach q $values {
            lappend centred [expr {$q - $mean}]
        }
        lappend figures model_seed_${point}_3sigma_fc [mean_3sigma $centred]
    }
    return $figures
}
