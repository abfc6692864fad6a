# ==============================================================================
# rules.tcl -- LU.b, wide-metal spacing and tie contacts on a layout
# ==============================================================================

namespace eval rules {
    variable folder [file dirname [file normalize [info script]]]

    # name         layer/datatype
    variable layers {
        Activ        1/0
        pSD          14/0
        nSD_block    7/21
        NWell        31/0
        PWell_block  46/21
        DigiSub      60/0
        GatPoly      5/0
        Cont         6/0
        Metal1       8/0
        Via1         19/0
        Metal2       10/0
        Via2         29/0
        Metal3       30/0
        Via3         49/0
        Metal4       50/0
        Metal5       67/0
        TopMetal1    126/0
        TopMetal2    134/0
    }

    variable density_layers {Activ GatPoly Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable known {lub wide ties density labels}

    variable lub_um 20.0

    # name  layer       width  run   space
    variable wide {
        m1   Metal1      0.30   1.0   0.22
        m1   Metal1     10.0   10.0   0.60
        m2   Metal2      0.39   1.0   0.24
        m2   Metal2     10.0   10.0   0.60
        m3   Metal3      0.39   1.0   0.24
        m3   Metal3     10.0   10.0   0.60
        m4   Metal4      0.39   1.0   0.24
        m4   Metal4     10.0   10.0   0.60
        m5   Metal5      0.39   1.0   0.24
        m5   Metal5     10.0   10.0   0.60
        tm2  TopMetal2   5.0   50.0   5.00
    }

    # Neighbours up to this far beyond the required space are measured, so
    # the smallest space is reported even where nothing violates
    variable reach_um 1.0
}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

proc rules::layer {name} {
    variable layers
    return [dict get $layers $name]
}

# A GDS stream opens with a HEADER record (length 6, type 0x0002)
proc rules::check_gds {path} {
    if {![file exists $path]} {
        error "no GDS at $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is not a readable file"
    }
    if {[file size $path] == 0} {
        error "$path is empty"
    }
    set f [open $path rb]
    set head [read $f 4]
    close $f
    if {[string length $head] < 4 || [binary scan $head SuSu length type] != 2
            || $length != 6 || $type != 2} {
        error "$path does not start with a GDS header record"
    }
}

proc rules::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return /opt/eda/bin/python
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# Returns a dict: lub {worst x y nplus ties activ}, per wide-rule name
# {smallest violations polygons}, ties {{kind contacts x y} ...}, density
# {layer percent ...} and labels {count}
proc rules::measure {gds cell which} {
    variable folder
    variable wide
    variable reach_um
    variable density_layers
    check_gds $gds

    set command [list [python] [file join $folder rules.py] --gds $gds --cell $cell \
        --reach $reach_um]
    if {"lub" in $which} {
        lappend command --lub
        foreach name {Activ pSD nSD_block NWell PWell_block DigiSub} {
            lappend command [layer $name]
        }
    }
    if {"wide" in $which} {
        set jobs {}
        foreach {name metal width run space} $wide {
            dict lappend jobs $name [list $metal $width:$run:$space]
        }
        dict for {name entries} $jobs {
            lappend command --wide $name [layer [lindex $entries 0 0]]
            foreach entry $entries {
                lappend command [lindex $entry 1]
            }
        }
    }

    if {"ties" in $which} {
        lappend command --ties
        foreach name {Activ pSD NWell Cont Metal1 Via1 Metal2 Via2 Metal3 Via3 Metal4} {
            lappend command [layer $name]
        }
    }
    if {"density" in $which} {
        lappend command --density
        foreach name $density_layers {
            lappend command $name=[layer $name]
        }
    }
    if {"labels" in $which} {
        lappend command --labels
    }

    # KLayout's reader warnings go straight to stderr, so only figures are parsed
    if {[catch {exec {*}$command 2>@stderr} output]} {
        regsub {\s*child process exited abnormally$} $output "" output
        error [string trim "rules.py failed $output"]
    }

    set result {}
    foreach line [split $output \n] {
        set words [regexp -inline -all {\S+} $line]
        switch -- [lindex $words 0] {
            lub  { dict set result lub [lrange $words 1 end] }
            wide { dict set result [lindex $words 1] [lrange $words 2 end] }
            ties {
                if {[lindex $words 1] eq "none"} {
                    error "no Activ shapes in the cell"
                }
                dict lappend result ties [lrange $words 1 end]
            }
            density {
                if {[lindex $words 1] eq "none"} {
                    error "the cell has no outline"
                }
                dict lappend result density {*}[lrange $words 1 end]
            }
            labels { dict set result labels [lindex $words 1] }
            ""   {}
            default { error "unexpected line from rules.py: $line" }
        }
    }
    if {"lub" in $which && ![dict exists $result lub]} {
        error "rules.py gave no LU.b figures"
    }
    if {"density" in $which && ![dict exists $result density]} {
        error "rules.py gave no density figures"
    }
    if {"labels" in $which && ![dict exists $result labels]} {
        error "rules.py gave no text count"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

proc rules::value {text} {
    if {$text eq "none"} {
        return none
    }
    if {![string is double -strict $text] || $text != $text} {
        error "rules.py gave a figure that is not a number: $text"
    }
    return [format %.3f $text]
}

proc rules::count {text} {
    if {![string is integer -strict $text] || $text < 0} {
        error "rules.py gave a count that is not a whole number: $text"
    }
    return $text
}

# Returns {lines failures}, where lines are name = value pairs
proc rules::judge {result which} {
    variable lub_um
    variable wide
    set lines {}
    set failures {}

    if {"lub" in $which} {
        lassign [dict get $result lub] worst x y nplus ties activ
        foreach name {nplus ties activ} {
            set $name [count [set $name]]
        }
        if {$activ == 0} {
            error "no Activ shapes in the cell"
        }
        set worst [value $worst]
        lappend lines lub_worst_um $worst lub_worst_x_um [value $x] lub_worst_y_um [value $y] \
            lub_nplus_areas $nplus lub_ties $ties
        if {$nplus > 0 && $ties == 0} {
            lappend failures "LU.b: N+ outside a well with no substrate tie"
        } elseif {$worst ne "none" && $worst > $lub_um} {
            lappend failures "LU.b: N+ lies $worst um from the nearest tie (limit $lub_um um)"
        }
    }

    if {"wide" in $which} {
        set metal 0
        set names {}
        foreach {name layer width run space} $wide {
            if {$name ni $names} {
                lappend names $name
            }
        }
        foreach name $names {
            if {![dict exists $result $name]} {
                error "rules.py gave no figures for $name"
            }
            lassign [dict get $result $name] smallest violations polygons
            set violations [count $violations]
            set polygons [count $polygons]
            incr metal $polygons
            lappend lines ${name}_wide_space_min_um [value $smallest] \
                ${name}_wide_violations $violations
            if {$violations > 0} {
                lappend failures "$name: $violations wide-line spacing violations"
            }
        }
        if {$metal == 0} {
            error "no shapes on Metal1 to Metal5 or TopMetal2 in the cell"
        }
    }

    # Networks are numbered per kind from the bottom left
    if {"ties" in $which} {
        if {![dict exists $result ties]} {
            error "no tie network in the cell"
        }
        set serial {p 0 n 0}
        foreach network [dict get $result ties] {
            lassign $network kind contacts x y
            set contacts [count $contacts]
            dict incr serial $kind
            set name ${kind}tie_[dict get $serial $kind]
            lappend lines ${name}_rail_contacts $contacts
            if {$contacts == 0} {
                lappend failures "$name at [value $x] [value $y] um has no rail contact"
            }
        }
        foreach kind {p n} {
            lappend lines ${kind}tie_networks [dict get $serial $kind]
        }
    }

    if {"density" in $which} {
        foreach {name percent} [dict get $result density] {
            lappend lines density_${name}_pct [format %.2f [value $percent]]
        }
    }

    if {"labels" in $which} {
        set texts [count [dict get $result labels]]
        lappend lines subcell_texts $texts
        if {$texts > 0} {
            lappend failures "$texts texts inside subcells"
        }
    }
    return [list $lines $failures]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc rules::main {argv} {
    variable known
    set options [list gds "" cell "" rules $known]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        set key [string range $word 2 end]
        if {![string match --* $word] || ![dict exists $options $key]} {
            error "unknown argument $word (known: --gds --cell --rules)"
        }
        if {![llength $argv]} {
            error "option $word needs a value"
        }
        set argv [lassign $argv value]
        dict set options $key $value
    }
    dict with options {}
    if {$gds eq "" || $cell eq ""} {
        error "usage: rules.tcl --gds FILE --cell NAME ?--rules {$known}?"
    }
    set which [split [string map {, " "} $rules]]
    foreach rule $which {
        if {$rule ni $known} {
            error "unknown rule $rule (known: [join $known {, }])"
        }
    }

    lassign [judge [measure $gds $cell $which] $which] lines failures
    foreach {name value} $lines {
        puts [format "%-24s = %s" $name $value]
    }
    foreach failure $failures {
        puts stderr $failure
    }
    if {[llength $failures]} {
        puts "result = fail"
        return 1
    }
    puts "result = pass"
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {rules::main $::argv} status]} {
        puts stderr "rules.tcl: $status"
        puts "result = fail"
        exit 2
    }
    exit $status
}
