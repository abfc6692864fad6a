#!/usr/bin/env tclsh
# ==============================================================================
# tables.tcl -- block runs that fill the model tables
# ==============================================================================

namespace eval tables {
    variable benches [file dirname [file normalize [info script]]]
}
source [file join [file dirname $tables::benches] meas tables.tcl]

namespace eval tables {
    variable samples 30
    variable points  {0.40 0.55 0.70}
    variable timing  0.55

    # windows of tables_pulse.sp
    variable lead    2e-9
    variable slot    19.2e-9
    variable widths  6

    # quiet time before the packet of tables_buffer.sp
    variable quiet   3e-9

    # log lines that void a run. A failed gmin or source stepping that ends
    # in a fallback transient start is caught by the last one.
    variable fatal {
        {error}
        {timestep too small}
        {meas.*fail}
        {transient op finished}
    }
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc tables::slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc tables::spill {path lines} {
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}

# Copy of a bench deck with the header, netlist and extra files included after
# its title, its relative includes made absolute and the given .param lines
# replaced
proc tables::deck {name header netlist folder {params {}} {extra {}}} {
    variable benches
    set lines [split [string trimright [slurp [file join $benches $name.sp]] \n] \n]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach path $extra {
        lappend out ".include $path"
    }
    set seen {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> target]
                && [file pathtype $target] eq "relative"} {
            set line ".include [file normalize [file join $benches $target]]"
        }
        if {[regexp {^\.param\s+(\w+)\s*=\s*\S+\s*$} $line -> key] && [dict exists $params $key]} {
            set line ".param $key=[dict get $params $key]"
            dict incr seen $key
        }
        lappend out $line
    }
    dict for {key value} $params {
        if {![dict exists $seen $key] || [dict get $seen $key] != 1} {
            error "$name.sp: no single '.param $key=' line to set"
        }
    }
    file mkdir $folder
    return [spill [file join $folder $name.sp] $out]
}

# Header of one mismatch sample: the mos, res, cap and hbt sections become
# their _mismatch sections and the seed is set. Diodes and the bond pad stay.
proc tables::sample_header {header seed path} {
    set out {}
    set changed 0
    foreach line [split [string trimright [slurp $header] \n] \n] {
        if {[regexp -nocase {^(\.lib\s+\S+\s+)((mos|res|cap|hbt)_\w+)\s*$} $line -> head section]} {
            if {![string match *_mismatch $section]} {
                set section ${section}_mismatch
            }
            set line $head$section
            incr changed
        } elseif {[regexp -nocase {^\.options?\M} $line]} {
            regsub -all -nocase {\s+seed\s*=\s*\S+} $line "" line
            if {[regexp -nocase {^\.options?\s*$} $line]} {
                continue
            }
        }
        lappend out $line
    }
    if {$changed != 5} {
        error "$header: found $changed of the mos, mos, res, cap and hbt .lib lines"
    }
    lappend out ".option seed=$seed"
    return [spill $path $out]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Folder whose .spiceinit every run reads. It must set one thread.
proc tables::init_folder {dir} {
    if {[info exists ::env(SPICE_USERINIT_DIR)] && $::env(SPICE_USERINIT_DIR) ne ""} {
        set folder $::env(SPICE_USERINIT_DIR)
    } else {
        set folder $dir
    }
    set path [file join $folder .spiceinit]
    if {![file isfile $path]} {
        error "no .spiceinit in $folder: set SPICE_USERINIT_DIR or place one in $dir"
    }
    if {![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} [slurp $path]]} {
        error "$path does not set num_threads=1"
    }
    return [file normalize $folder]
}

# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------
# Decks are queued and at most width of them run at once, each on one thread.
# The log is taken from ngspice's output pipe and not written with -o,
# because -o closes the pipe at once and the end of the run is then missed.

# SPICE_JOBS can lower the width while other work shares the machine
namespace eval tables {
    variable width    [expr {[info exists ::env(SPICE_JOBS)] ? $::env(SPICE_JOBS) : 4}]
    variable queue    {}
    variable running  {}
    variable finished {}
    variable ended    ""
}

# A deck submitted with first set goes to the head of the queue
proc tables::submit {deck {first 0}} {
    variable queue
    if {$first} {
        set queue [linsert $queue 0 $deck]
    } else {
        lappend queue $deck
    }
    fill
}

proc tables::fill {} {
    variable width
    variable queue
    variable running
    variable finished
    while {[llength $queue] && [dict size $running] < $width} {
        set queue [lassign $queue deck]
        set folder [file dirname $deck]
        set name [file rootname [file tail $deck]]
        set here [pwd]
        cd $folder
        set status [catch {open "|ngspice -b $name.sp 2>@1" r} pipe]
        cd $here
        if {$status} {
            dict set finished $deck [list error "$deck: ngspice did not start: $pipe"]
            continue
        }
        set out [open [file join $folder $name.log] w]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list tables::drain $pipe]
        dict set running $pipe [list $deck $out [clock milliseconds]]
    }
}

proc tables::drain {pipe} {
    variable running
    variable finished
    variable ended
    lassign [dict get $running $pipe] deck out start
    puts -nonewline $out [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    close $out
    dict unset running $pipe
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set folder [file dirname $deck]
    set name [file rootname [file tail $deck]]
    if {$status} {
        set result [list error "$deck: ngspice failed ([lindex [split $message \n] 0]), see $name.log"]
    } elseif {[catch {check_log [file join $folder $name.log]} message]} {
        set result [list error $message]
    } else {
        set result [list ok $seconds]
    }
    dict set finished $deck $result
    fill
    set ended $deck
}

# Waits for the given decks and returns their run times in seconds. The
# first failure among them is raised.
proc tables::wait {decks} {
    variable finished
    variable ended
    foreach deck $decks {
        while {![dict exists $finished $deck]} {
            vwait tables::ended
        }
    }
    set seconds {}
    foreach deck $decks {
        lassign [dict get $finished $deck] state value
        if {$state eq "error"} {
            error $value
        }
        lappend seconds $value
    }
    return $seconds
}

# Ends every queued and running deck, after a failure
proc tables::stop {} {
    variable queue
    variable running
    set queue {}
    dict for {pipe entry} $running {
        catch {exec kill {*}[pid $pipe]}
        catch {close $pipe}
        catch {close [lindex $entry 1]}
    }
    set running {}
}

proc tables::check_log {path} {
    variable fatal
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        foreach pattern $fatal {
            if {[regexp -nocase $pattern $line]} {
                error "$path:$number: $line"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Whole set
# ------------------------------------------------------------------------------

proc tables::tag {vout} {
    return [string map {. p} [format %.2f $vout]]
}

proc tables::make {header netlist dir} {
    variable samples
    variable points
    variable timing
    variable lead
    variable slot
    variable widths
    variable quiet

    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            error "$path: no such file"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, and the bench harness includes the kit's cells through it"
    }
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    set dir [file normalize $dir]
    set top [supply $header]
    file mkdir $dir
    set ::env(SPICE_USERINIT_DIR) [init_folder $dir]

    set log [open [file join $dir tables.log] w]
    set status [catch {runs $header $netlist $dir $log} message options]
    close $log
    if {$status} {
        stop
        return -options $options $message
    }

    # tables
    set pulses {}
    set steps {}
    foreach vout $points {
        lappend pulses [list $vout [file join $dir pulse_[tag $vout] tables_pulse.txt]]
        lappend steps [list $vout [file join $dir buffer_[tag $vout] tables_buffer.txt]]
    }
    lassign [dc_files $dir] halves spread
    set rows [dict create \
        currents [currents $halves $spread $top] \
        timing   [timing [file join $dir pulse_[tag $timing] tables_pulse.txt]] \
        charge   [charge $pulses $lead $slot $widths] \
        buffer   [buffer $steps $quiet] \
        filter   [filter [file join $dir filter tables_filter_low.txt] \
                         [file join $dir filter tables_filter_high.txt]]]

    set written {}
    dict for {name table} $rows {
        set path [write [file join $dir tables] $name $table]
        puts "table $name written to $path"
        lappend written $path
    }
    return $written
}

# VDD of the corner, from the '.param vdd=' line of the header
proc tables::supply {header} {
    set found [regexp -all -inline -line -nocase {^\.param\s+vdd\s*=\s*(\S+)\s*$} [slurp $header]]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "$header: no single '.param vdd=' line with a number"
    }
    return [lindex $found 1]
}

# Worst window mismatch of every sample, from the files of make in dir
proc tables::sample_worst {dir} {
    variable points
    lassign [dc_files $dir] halves spread
    return [worst_shares $halves $spread $points]
}

# The two halves of the nominal DC sweep, and the two halves of each
# mismatch sample's sweep, as the runs in dir write them
proc tables::dc_files {dir} {
    variable samples
    set halves {}
    foreach half {low high} {
        lappend halves [file join $dir dc tables_dc_$half.txt]
    }
    set spread {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set folder [file join $dir mismatch [format %02d $seed]]
        lappend spread [list [file join $folder tables_mismatch_low.txt] \
                             [file join $folder tables_mismatch_high.txt]]
    }
    return [list $halves $spread]
}

# The DC run goes to the head of the queue, because its node voltages seed
# the transient decks. Every other deck then goes to its end.
proc tables::runs {header netlist dir log} {
    variable samples
    variable points

    set dc [file join $dir dc]
    timed $log $dir [list [deck tables_dc $header $netlist $dc]] 1
    set nodes [list [file join $dc tables_dc_nodes_low.txt] [file join $dc tables_dc_nodes_high.txt]]

    set decks {}
    foreach vout $points {
        set seeds [nodesets $nodes $vout [file join $dc nodesets_[tag $vout].spice]]
        foreach name {tables_pulse tables_buffer} folder {pulse buffer} {
            lappend decks [deck $name $header $netlist [file join $dir ${folder}_[tag $vout]] \
                [list vset $vout] [list $seeds]]
        }
    }

    lappend decks [deck tables_filter $header $netlist [file join $dir filter]]

    for {set seed 1} {$seed <= $samples} {incr seed} {
        set folder [file join $dir mismatch [format %02d $seed]]
        file mkdir $folder
        set own [sample_header $header $seed [file join $folder header.spice]]
        lappend decks [deck tables_mismatch $own $netlist $folder]
    }
    timed $log $dir $decks
}

proc tables::timed {log dir decks {first 0}} {
    foreach deck [expr {$first ? [lreverse $decks] : $decks}] {
        submit $deck $first
    }
    foreach deck $decks seconds [wait $decks] {
        puts $log [format "%-40s %8.1f s" [string range $deck [string length $dir/] end] $seconds]
    }
    flush $log
}

# .nodeset lines for every circuit node at one sweep point of the DC node
# files. Branch currents and the inner nodes of compact models are left out.
proc tables::nodesets {paths vout path} {
    foreach file $paths {
        set data [wrdata::read $file]
        set k 0
        foreach v [wrdata::real $data out] {
            if {abs($v - $vout) < 1e-6} {
                set lines {}
                foreach name [dict get $data names] column [dict get $data columns] {
                    if {[regexp {^[A-Za-z0-9_][A-Za-z0-9_.]*$} $name] && ![string match n.* $name]} {
                        lappend lines ".nodeset v($name)=[format %.9g [lindex $column $k]]"
                    }
                }
                return [spill $path $lines]
            }
            incr k
        }
    }
    error "no DC node voltages at $vout V in [join $paths { or }]"
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc tables::main {argv} {
    set options {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word ni {--header --netlist --dir}} {
            error "unknown argument '$word'"
        }
        if {![llength $argv]} {
            error "$word needs a value"
        }
        set argv [lassign $argv value]
        dict set options $word $value
    }
    foreach word {--header --netlist --dir} {
        if {![dict exists $options $word]} {
            error "usage: tables.tcl --header FILE --netlist FILE --dir FOLDER"
        }
    }
    make [dict get $options --header] [dict get $options --netlist] [dict get $options --dir]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {tables::main $::argv} message]} {
        puts stderr "tables.tcl: $message"
        exit 1
    }
}
