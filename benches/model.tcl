#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl -- real-number model against the transistors
# ==============================================================================
# Sign-off command bench. The tables come from block runs at the corner, never
# from the qnet runs that the model is compared with.

set benches [file dirname [file normalize [info script]]]
set root [file dirname $benches]
source [file join $benches tables.tcl]
source [file join $root meas agreement.tcl]

namespace eval model {
    variable root   $::root
    variable points {0.40 0.55 0.70}
    variable leads  {eq {0 0} up {40e-12 0} dn {0 40e-12}}
    variable sources {cp_model_pkg.sv cp_steer_timing.sv cp_pump_model.sv cp_pulse_source.sv qnet_tb.sv}

    # short leads of the qnet bench, at the centre only
    variable centre 0.55
    variable short  {up10 {10e-12 0} dn10 {0 10e-12} up20 {20e-12 0} dn20 {0 20e-12}}

    # seeds of the model's mismatch draw, as many as the table samples
    variable seeds  30

    # Maximum step of the transistor runs here. The qnet bench runs at 5 ps
    # for its rows. At 20 ps the charges moved by up to 0.036 fC and the lead
    # changes by up to 0.019 fC against 2.5 ps (scratch runs, tt, 0.55 V),
    # small beside the 0.5 fC of the agreement row.
    variable spice_step 20p

    # window of meas/qnet.tcl as signoff/cp.toml gives it for the qnet bench
    variable period 6.4e-9
    variable start  51.2e-9
    variable cycles 6
}

# ------------------------------------------------------------------------------
# Real-number model in Icarus
# ------------------------------------------------------------------------------

proc model::compile {folder} {
    variable root
    variable sources
    file mkdir $folder
    set files {}
    foreach name $sources {
        lappend files [file join $root model $name]
    }
    set binary [file join $folder qnet_tb.vvp]
    if {[catch {exec iverilog -g2012 -Wall -s qnet_tb -o $binary {*}$files 2>@1} output]} {
        error "iverilog failed: $output"
    }
    if {[string trim $output] ne ""} {
        error "iverilog warned: $output"
    }
    return $binary
}

# One run of qnet_tb. A run in which VOUT left the currents table fails.
proc model::run_once {binary tables vout uplead dnlead {seed 0}} {
    set status [catch {exec vvp -n $binary +tables=$tables +vout=$vout \
        +uplead=$uplead +dnlead=$dnlead +seed=$seed 2>@1} output]
    if {$status} {
        error "model run at $vout V (leads $uplead s and $dnlead s, seed $seed) failed: $output"
    }
    set outside [agreement::model_value $output outside_steps]
    if {$outside != 0} {
        error "model run at $vout V left its currents table in $outside steps: $output"
    }
    return $output
}

proc model::run_model {binary tables} {
    variable points
    variable leads
    variable centre
    variable short
    set runs {}
    foreach vout $points {
        dict for {kind lead} $leads {
            lappend runs $kind $vout $lead
        }
    }
    dict for {kind lead} $short {
        lappend runs $kind $centre $lead
    }
    set charges {}
    foreach {kind vout lead} $runs {
        set output [run_once $binary $tables $vout {*}$lead]
        dict set charges "$kind [tables::tag $vout]" [agreement::model_fc $output]
    }
    return $charges
}

# Equal pulses with every seed at every window point. Returns, for each seed,
# its worst |IUP - IDN| over the points in percent of the mean current, and
# the equal-pulse charge at each point as {point {charge ...}}.
proc model::run_seeds {binary tables} {
    variable points
    variable seeds
    set worst {}
    set charges {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set largest 0.0
        foreach vout $points {
            set output [run_once $binary $tables $vout 0 0 $seed]
            set share [agreement::model_value $output mismatch_pct]
            set largest [expr {max($largest, abs($share))}]
            dict lappend charges [tables::tag $vout] [agreement::model_fc $output]
        }
        lappend worst $largest
    }
    return [list $worst $charges]
}

# ------------------------------------------------------------------------------
# Transistors, the deck of the qnet bench
# ------------------------------------------------------------------------------

# The deck is split into one deck for each tran run, with the parameters
# that the alterparam lines before it have set. The decks go into the queue
# ahead of the block runs, because together they take about as long.
proc model::split_qnet {lines} {
    set begin [lsearch -regexp $lines {^\.control\s*$}]
    set end [lsearch -regexp $lines {^\.endc\s*$}]
    if {$begin < 0 || $end < $begin} {
        error "qnet.sp: no .control section"
    }
    set first [lsearch -regexp [lrange $lines $begin $end] {^alterparam\s}]
    if {$first < 0} {
        error "qnet.sp: no alterparam line in .control"
    }
    set head [lrange $lines 0 $begin]
    foreach line [lrange $lines $begin+1 [expr {$begin + $first - 1}]] {
        if {![string match {\**} [string trim $line]]} {
            lappend head $line
        }
    }
    set tail [lrange $lines $end end]

    set params [dict create]
    set runs {}
    set run {}
    foreach line [lrange $lines [expr {$begin + $first}] [expr {$end - 1}]] {
        set line [string trim $line]
        if {[llength $run]} {
            lappend run $line
            if {[regexp {^wrdata\s+(\S+)\.txt\s} $line -> name]} {
                set settings [dict values [dict map {key value} $params {
                    set value "alterparam $key=$value"
                }]]
                lappend runs $name [concat $head $settings reset $run $tail]
                set run {}
            }
        } elseif {[regexp {^alterparam\s+(\w+)\s*=\s*(\S+)$} $line -> key value]} {
            dict set params $key $value
        } elseif {[regexp {^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> step stop begin]} {
            set run [list "tran $step $stop $begin $::model::spice_step"]
        } elseif {[regexp {^tran\s} $line]} {
            error "qnet.sp: tran line without a maximum step: $line"
        } elseif {$line ne "reset" && $line ne "" && ![string match {\**} $line]} {
            error "qnet.sp: unexpected line in .control: $line"
        }
    }
    if {[llength $run]} {
        error "qnet.sp: the last tran run writes no file"
    }
    if {![llength $runs]} {
        error "qnet.sp: no tran run in .control"
    }
    return $runs
}

proc model::start_spice {header netlist folder} {
    set full [tables::deck qnet $header $netlist $folder]
    set lines [split [tables::slurp $full] \n]
    file delete $full
    set decks {}
    foreach {name deck} [split_qnet $lines] {
        set path [tables::spill [file join $folder $name.sp] $deck]
        tables::submit $path
        lappend decks $path
    }
    return $decks
}

proc model::finish_spice {decks folder} {
    variable period
    variable start
    variable cycles
    tables::wait $decks
    return [qnet::measure $folder $period $start $cycles]
}

# Transistor points for the linearity plot, phase error positive when UP leads
proc model::write_points {charges path} {
    set phases {eq 0 up 40e-12 dn -40e-12 up10 10e-12 dn10 -10e-12 up20 20e-12 dn20 -20e-12}
    set f [open $path w]
    puts $f "# phase_s vout_v q_c"
    dict for {case q} $charges {
        lassign $case kind point
        puts $f [format "%-8s %s %.6e" [dict get $phases $kind] [string map {p .} $point] [expr {$q * 1e-15}]]
    }
    close $f
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc model::main {argv} {
    set options [dict create]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word ni {--header --netlist --dir} || ![llength $argv]} {
            error "usage: model.tcl --header FILE --netlist FILE --dir FOLDER"
        }
        set argv [lassign $argv value]
        dict set options $word [file normalize $value]
    }
    if {[dict size $options] != 3} {
        error "usage: model.tcl --header FILE --netlist FILE --dir FOLDER"
    }
    dict with options {}
    set header ${--header}
    set netlist ${--netlist}
    set dir ${--dir}

    set folder [file join $dir qnet]
    set ::env(SPICE_USERINIT_DIR) [tables::init_folder $dir]
    if {[catch {
        set decks [start_spice $header $netlist $folder]
        tables::make $header $netlist $dir
        set binary [compile [file join $dir model]]
        set model [run_model $binary [file join $dir tables]]
        lassign [run_seeds $binary [file join $dir tables]] model_worst seeded
        set spice_worst [tables::sample_worst $dir]
        set spice [finish_spice $decks $folder]
    } message options]} {
        tables::stop
        return -options $options $message
    }
    write_points $spice [file join $dir transistor_points.txt]
    set figures [agreement::figures $model $spice]
    lappend figures {*}[agreement::spread $model_worst $spice_worst $seeded]
    charge::report $figures
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
