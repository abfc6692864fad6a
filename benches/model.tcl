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

proc model::run_model {binary tables} {
    variable points
    variable leads
    set charges {}
    foreach vout $points {
        dict for {kind lead} $leads {
            lassign $lead uplead dnlead
            set status [catch {exec vvp -n $binary +tables=$tables +vout=$vout \
                +uplead=$uplead +dnlead=$dnlead 2>@1} output]
            if {$status} {
                error "model run at $vout V ($kind) failed: $output"
            }
            dict set charges "$kind [tables::tag $vout]" [agreement::model_fc $output]
        }
    }
    return $charges
}

# ------------------------------------------------------------------------------
# Transistors, the deck of the qnet bench
# ------------------------------------------------------------------------------

# The deck is split into one run for each window point. The runs go into the
# queue ahead of the block runs, because together they take about as long.
proc model::start_spice {header netlist folder} {
    set full [tables::deck qnet $header $netlist $folder]
    set lines [split [tables::slurp $full] \n]
    file delete $full
    set starts [lsearch -all -regexp $lines {^alterparam\s+vset\s*=}]
    set end [lsearch -regexp $lines {^\.endc}]
    if {[llength $starts] != 3 || $end < 0} {
        error "qnet.sp: expected three 'alterparam vset=' sections in .control"
    }
    set head [lrange $lines 0 [lindex $starts 0]-1]
    set tail [lrange $lines $end end]
    set decks {}
    foreach first $starts last [concat [lrange $starts 1 end] $end] {
        regexp {vset\s*=\s*(\S+)} [lindex $lines $first] -> vout
        set path [tables::spill [file join $folder qnet_[tables::tag $vout].sp] \
            [concat $head [lrange $lines $first $last-1] $tail]]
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
    set phases {eq 0 up 40e-12 dn -40e-12}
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
        set spice [finish_spice $decks $folder]
    } message options]} {
        tables::stop
        return -options $options $message
    }
    write_points $spice [file join $dir transistor_points.txt]
    charge::report [agreement::figures $model $spice]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
