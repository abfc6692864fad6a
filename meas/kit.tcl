# ==============================================================================
# kit.tcl -- ngspice model headers and runs for block sweeps
# ==============================================================================
# The sign-off benches get their models from signoff. Sweeps outside it
# (gm/ID charts, block bring-up, corner crossings) load the same sections
# through these procedures.

namespace eval kit {
    variable models "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models"
    variable osdi   "$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi"

    # name     process  vdd   temp  res  cap
    variable corners {
        tt        {tt 1.20   27 typ typ}
        ss_cold   {ss 1.14  -20 wcs wcs}
        ss_hot    {ss 1.14  105 wcs wcs}
        ff_hot    {ff 1.26  105 bcs bcs}
        ff_lowv   {ff 1.14  105 bcs bcs}
        ss_cold_p {ss 1.14  -20 bcs bcs}
        ff_hot_p  {ff 1.26  105 wcs wcs}
    }
}

# ------------------------------------------------------------------------------
# Corner lookup
# ------------------------------------------------------------------------------

proc kit::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [dict keys $corners])"
    }
    lassign [dict get $corners $name] process vdd temp res cap
    return [dict create process $process vdd $vdd temp $temp res $res cap $cap]
}

# ------------------------------------------------------------------------------
# Model header
# ------------------------------------------------------------------------------

proc kit::header {name {seed ""}} {
    variable models
    set c [corner $name]
    set end [expr {$seed eq "" ? "" : "_mismatch"}]
    set process [dict get $c process]
    set lines [list \
        ".lib $models/cornerMOSlv.lib mos_${process}$end" \
        ".lib $models/cornerRES.lib res_[dict get $c res]$end" \
        ".lib $models/cornerCAP.lib cap_[dict get $c cap]$end" \
        ".option seed=[expr {$seed eq "" ? 1 : $seed}]" \
        ".temp [dict get $c temp]" \
        ".param vdd=[dict get $c vdd]"]
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Run folder and simulator
# ------------------------------------------------------------------------------

proc kit::spiceinit {folder} {
    variable osdi
    file mkdir $folder
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach path [lsort [glob -directory $osdi *.osdi]] {
        lappend lines "osdi $path"
    }
    set f [open [file join $folder .spiceinit] w]
    puts $f [join $lines \n]
    close $f
}

# Runs one deck in its folder and returns the log. Any error line fails.
proc kit::ngspice {folder deck} {
    spiceinit $folder
    set path [file join $folder run.sp]
    set f [open $path w]
    puts $f $deck
    close $f
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} log]
    cd $here
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|Timestep too small|simulation\(s\) aborted} $line]} {
            error "ngspice failed in $folder: $line"
        }
    }
    if {$status && ![string match "*Note: Simulation executed*" $log] && [string length $log] == 0} {
        error "ngspice did not run in $folder"
    }
    return $log
}
