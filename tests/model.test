# ==============================================================================
# model.test -- model check bench, planted bugs and table faults
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
source [file join $root tests cases signals.tcl]
set scratch [signals::scratch model]

# The benches name their tables relative to the project
cd $root

set sources {cp_model_pkg.sv cp_steer_timing.sv cp_pump_model.sv cp_lf_model.sv cp_model.sv cp_pulse_source.sv}

# A missing simulator is an error, so every test that needs it fails
proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on the PATH"
    }
    return $path
}

# ------------------------------------------------------------------------------
# Copies, builds and runs
# ------------------------------------------------------------------------------

# Copy of model/ in its own folder, with a patch applied when one is given
proc copy {name {patch ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root model] $folder
    if {$patch ne ""} {
        exec [tool patch] -s -p1 -d $folder -i [file join $::cases $patch]
    }
    return $folder
}

# Compiles a bench from a copy. Returns the compiler's output, which must be
# empty.
proc build {folder bench} {
    set files [lmap name [concat $::sources $bench] {file join $folder model $name}]
    set image [file join $folder [file rootname $bench].vvp]
    set top [file rootname $bench]
    set log [exec [tool iverilog] -g2012 -Wall -s $top -o $image {*}$files 2>@1]
    return [list $image $log]
}

# Runs a compiled bench. Returns {status output}, status 0 for a clean exit.
proc run {image args} {
    set status [catch {exec [tool vvp] -n $image {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "vvp did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc failures {output} {
    lmap line [split $output \n] {
        if {![regexp {^FAIL  (.*?)\s{2,}} $line -> name]} continue
        set name
    }
}

# ------------------------------------------------------------------------------
# Check bench on the clean model and on planted bugs
# ------------------------------------------------------------------------------

test model-1.1 {clean model compiles without warnings and passes every check} -body {
    lassign [build [copy clean] cp_model_check.sv] image log
    lassign [run $image] status output
    list $log $status [failures $output] [string match "*\nPASS  all * checks" $output]
} -result {{} 0 {} 1}

test model-1.2 {UP and DN swapped is caught} -body {
    lassign [build [copy swap swap_up_dn.patch] cp_model_check.sv] image log
    lassign [run $image] status output
    set missed [failures $output]
    list $status [expr {"ideal UP lead 40 ps" in $missed}] [expr {"ideal DN lead 40 ps" in $missed}]
} -result {1 1 1}

test model-1.3 {half the current is caught} -body {
    lassign [build [copy halve halve_current.patch] cp_model_check.sv] image log
    lassign [run $image] status output
    list $status [regexp {FAIL  ideal UP lead 40 ps\s+2\.000000 fC} $output]
} -result {1 1}

test model-1.4 {a pump that never reads VOUT again is caught} -body {
    lassign [build [copy frozen frozen_vout.patch] cp_model_check.sv] image log
    lassign [run $image] status output
    list $status [expr {"joined skew, held UP, VCTRL against R1 IUP(VCTRL)" in [failures $output]}]
} -result {1 1}

test model-1.5 {the pump on V1 in place of VCTRL is caught} -body {
    lassign [build [copy on_v1 pump_on_v1.patch] cp_model_check.sv] image log
    lassign [run $image] status output
    list $status [expr {"joined skew, held UP, VCTRL against R1 IUP(VCTRL)" in [failures $output]}]
} -result {1 1}

test model-1.6 {a buffer table read at its centre row alone is caught} -body {
    lassign [build [copy flat flat_buffer.patch] cp_model_check.sv] image log
    lassign [run $image] status output
    list $status [expr {"skew DUM - OUT at 0.475 V, 1 ps after turn-off" in [failures $output]}]
} -result {1 1}

test model-1.7 {held UP leaves the tables once, with one warning that names VOUT} -body {
    lassign [build [copy warned] cp_model_check.sv] image log
    lassign [run $image] status output
    list $status [llength [regexp -all -inline {held\.pump\S*: VOUT of \S+ V at \S+ ps is outside the currents table \(0\.000 to 1\.200 V\)} $output]] \
        [llength [regexp -all -inline -line {^WARNING} $output]]
} -result {0 1 1}

# ------------------------------------------------------------------------------
# qnet bench
# ------------------------------------------------------------------------------

set qnet ""

proc qnet {args} {
    if {$::qnet eq ""} {
        lassign [build [copy qnet] qnet_tb.sv] ::qnet log
        if {$log ne ""} {
            error "qnet_tb.sv compiles with warnings: $log"
        }
    }
    return [run $::qnet {*}$args]
}

# Lines after q_fc: the draw's share of the mean current and the steps spent
# outside the currents table
proc charge_line {result} {
    lassign $result status output
    list $status [lindex [split $output \n] 0]
}

test model-2.1 {UP lead of 40 ps, ideal tables} -body {
    charge_line [qnet +tables=tests/cases/model +vout=0.55 +uplead=40e-12 +dnlead=0]
} -result {0 {q_fc = 4}}

test model-2.2 {DN lead of 40 ps, ideal tables} -body {
    charge_line [qnet +tables=tests/cases/model +vout=0.55 +uplead=0 +dnlead=40e-12]
} -result {0 {q_fc = -4}}

test model-2.3 {equal pulses, ideal tables} -body {
    lassign [qnet +tables=tests/cases/model +vout=0.40 +uplead=0 +dnlead=0] status output
    list $status [regexp -line {^q_fc = (\S+)$} $output -> q] [expr {abs($q) < 1e-6}]
} -result {0 1 1}

test model-2.4 {skewed tables, UP and then DN lead} -body {
    list [charge_line [qnet +tables=tests/cases/model/skew +vout=0.55 +uplead=40e-12 +dnlead=0]] \
        [charge_line [qnet +tables=tests/cases/model/skew +vout=0.55 +uplead=0 +dnlead=40e-12]]
} -result {{0 {q_fc = 12.14}} {0 {q_fc = 3.87333}}}

test model-2.7 {no seed draws nothing and stays inside the tables} -body {
    qnet +tables=tests/cases/model +vout=0.55 +uplead=0 +dnlead=0
} -result {0 {q_fc = 0
mismatch_pct = 0
outside_steps = 0}}

test model-2.8 {seed 3 moves the charge by its share of 2 uA} -body {
    # sigma 2 uA on 100 uA, so the share is 2 % times the draw, and the
    # charge moves by the draw's current over the 200 ps gates
    lassign [qnet +tables=tests/cases/model +vout=0.55 +uplead=0 +dnlead=0 +seed=3] status output
    regexp {q_fc = (\S+)\nmismatch_pct = (\S+)\noutside_steps = 0} $output -> q share
    list $status [expr {abs($share) > 0.1}] [expr {abs($q - $share / 100.0 * 100e-6 * 200e-12 * 1e15) < 1e-4}]
} -result {0 1 1}

test model-2.9 {a VOUT above the tables is counted} -body {
    lassign [qnet +tables=tests/cases/model +vout=1.25 +uplead=0 +dnlead=0] status output
    list $status [regexp {outside_steps = ([1-9]\d*)} $output] [string match {*WARNING*1.2500 V*} $output]
} -result {0 1 1}

test model-2.5 {missing plusarg fails} -body {
    lassign [qnet +tables=tests/cases/model +vout=0.55 +uplead=0] status output
    list $status [string match {*+dnlead= is missing*} $output] [string match {*q_fc*} $output]
} -result {1 1 0}

test model-2.6 {plusarg that is not a number fails} -body {
    lassign [qnet +tables=tests/cases/model +vout=0.55V +uplead=0 +dnlead=0] status output
    list $status [string match {*+vout=0.55V is not a number*} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Table faults
# ------------------------------------------------------------------------------

# Copy of the ideal tables with one file changed by a script on its lines
proc tables {name file script} {
    set folder [file join $::scratch tables_$name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob [file join $::cases *.tbl]] {
        file copy $path $folder
    }
    set path [file join $folder $file]
    set f [open $path r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set lines [apply [list lines $script] $lines]
    if {$lines eq "delete"} {
        file delete $path
    } else {
        set f [open $path w]
        puts $f [join $lines \n]
        close $f
    }
    return $folder
}

proc faulted {folder} {
    lassign [qnet +tables=$folder +vout=0.55 +uplead=40e-12 +dnlead=0] status output
    return [list $status [string match {*q_fc*} $output] $output]
}

test model-3.1 {missing table fails} -body {
    lassign [faulted [tables missing buffer.tbl {return delete}]] status printed output
    list $status $printed [string match {*cannot open *tables_missing/buffer.tbl*} $output]
} -result {1 0 1}

test model-3.2 {currents table that ends inside the window fails} -body {
    lassign [faulted [tables short currents.tbl {lrange $lines 0 15}]] status printed output
    list $status $printed [string match {*currents.tbl ends at 0.650 V, inside the window*} $output]
} -result {1 0 1}

test model-3.12 {currents table that does not start at 0 V fails} -body {
    lassign [faulted [tables late currents.tbl {lreplace $lines 2 2}]] status printed output
    list $status $printed [string match {*currents.tbl row 1 cannot be read*} $output]
} -result {1 0 1}

test model-3.13 {charge table without its width-0 row fails} -body {
    lassign [faulted [tables no_zero charge.tbl {lrange $lines 0 end-1}]] status printed output
    list $status $printed [string match {*charge.tbl has no width-0 row of charge 0*dn at 0.70 V*} $output]
} -result {1 0 1}

test model-3.14 {a width-0 row with charge fails} -body {
    lassign [faulted [tables zero_charge charge.tbl {
        lset lines end [string map {{0.000000e+00  0.000000e+00} {0.000000e+00  1.000000e-16}} [lindex $lines end]]
    }]] status printed output
    list $status $printed [string match {*charge.tbl has no width-0 row of charge 0*} $output]
} -result {1 0 1}

test model-3.3 {extra row fails} -body {
    lassign [faulted [tables long buffer.tbl {concat $lines [lrange $lines end end]}]] \
        status printed output
    list $status $printed [string match {*buffer.tbl has 4 rows, expected 3*} $output]
} -result {1 0 1}

test model-3.4 {garbled number fails} -body {
    lassign [faulted [tables garbled charge.tbl {
        lset lines 2 [string map {1.000000e-14 1.000000e-14x} [lindex $lines 2]]
    }]] status printed output
    list $status $printed [string match {*charge.tbl row 1 cannot be read*} $output]
} -result {1 0 1}

test model-3.5 {extra field fails} -body {
    lassign [faulted [tables field buffer.tbl {
        lset lines 3 "[lindex $lines 3] 1.0"
    }]] status printed output
    list $status $printed [string match {*buffer.tbl row 2 cannot be read*} $output]
} -result {1 0 1}

test model-3.6 {nan fails} -body {
    lassign [faulted [tables nan currents.tbl {
        lset lines 7 [string map {1.000000e-04 nan} [lindex $lines 7]]
    }]] status printed output
    list $status $printed [string match {*currents.tbl row 6 cannot be read*} $output]
} -result {1 0 1}

test model-3.7 {unknown edge fails} -body {
    lassign [faulted [tables edge timing.tbl {
        lset lines 5 [string map {dn_fall dn_fell} [lindex $lines 5]]
    }]] status printed output
    list $status $printed [string match {*timing.tbl row 4 cannot be read*} $output]
} -result {1 0 1}

test model-3.8 {charge row off the window points fails} -body {
    lassign [faulted [tables point charge.tbl {
        lset lines 2 [string map {4.000000e-01 5.000000e-01} [lindex $lines 2]]
    }]] status printed output
    list $status $printed [string match {*charge.tbl row 1 cannot be read*} $output]
} -result {1 0 1}

test model-3.10 {negative lone charge beyond 0.5 fC fails} -body {
    lassign [faulted [tables negative charge.tbl {
        lset lines 2 [string map {1.000000e-14 -1.000000e-15} [lindex $lines 2]]
    }]] status printed output
    list $status $printed [string match {*charge.tbl row 1 cannot be read*} $output]
} -result {1 0 1}

test model-3.11 {swallowed pulse 0.23 fC below zero is read} -body {
    lassign [faulted [tables swallowed charge.tbl {
        lset lines 2 [string map {1.000000e-14 -2.300000e-16} [lindex $lines 2]]
    }]] status printed output
    list $status $printed
} -result {0 1}

test model-3.9 {sweep row out of order fails} -body {
    lassign [faulted [tables order currents.tbl {
        set row [lindex $lines 3]
        lset lines 3 [lindex $lines 4]
        lset lines 4 $row
    }]] status printed output
    list $status $printed [string match {*currents.tbl row 3 cannot be read*} $output]
} -result {1 0 1}

# ------------------------------------------------------------------------------
# Filter table
# ------------------------------------------------------------------------------

set filter ""

proc filter {folder} {
    if {$::filter eq ""} {
        set copy [copy filter]
        file copy [file join $::cases lf_tb.sv] [file join $copy model]
        lassign [build $copy lf_tb.sv] ::filter log
        if {$log ne ""} {
            error "lf_tb.sv compiles with warnings: $log"
        }
    }
    return [run $::filter +tables=$folder]
}

test model-4.1 {filter tables give 1 pC over C2 after 1 ns} -body {
    # v2 = 0.5 + q / (C1 + C2) + d C1 / (C1 + C2), where d = v2 - v1 is
    # q / C2 less 1.2 % that has already passed through R1
    lassign [filter tests/cases/model] status output
    list $status [regexp {^v2 = (\S+)$} $output -> v2] [expr {abs($v2 - 0.616375) < 2e-6}]
} -result {0 1 1}

test model-4.2 {extra filter row fails} -body {
    lassign [filter [tables filter_long filter.tbl {concat $lines [lrange $lines end end]}]] \
        status output
    list $status [string match {*filter.tbl has 2 rows, expected 1*} $output]
} -result {1 1}

test model-4.3 {negative capacitor fails} -body {
    lassign [filter [tables filter_sign filter.tbl {
        lset lines end [string map {8.500000e-12 -8.500000e-12} [lindex $lines end]]
    }]] status output
    list $status [string match {*filter.tbl row 1 cannot be read*} $output]
} -result {1 1}

test model-4.4 {missing filter table fails} -body {
    lassign [filter [tables filter_missing filter.tbl {return delete}]] status output
    list $status [string match {*cannot open *filter.tbl*} $output]
} -result {1 1}

cd [file dirname $scratch]
file delete -force $scratch
cleanupTests
