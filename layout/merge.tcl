# ==============================================================================
# merge.tcl -- extracted core fingers merged into schematic devices
# ==============================================================================
# Magic extracts one device per finger. Every bench that simulates the core
# then carries about five times the device count of the schematic, for the
# same circuit. The fingers are merged back into the devices of the
# schematic, each instance with its own fingers, so every instance keeps its
# own mismatch draw as in the schematic. Junction areas and perimeters are
# summed, and every capacitor is kept as extracted.
#
#   tclsh layout/merge.tcl SCHEMATIC EXTRACTED OUTPUT

namespace eval merge {}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

proc merge::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $lower -> mantissa suffix]} {
        if {$suffix eq ""} {
            return [expr {double($mantissa)}]
        }
        return [expr {$mantissa * [dict get $scale $suffix]}]
    }
    error "not a number: '$text'"
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# A device line as a dict: name, drain, gate, source, bulk, model and its
# parameters. Returns "" for any other line.
proc merge::device {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $fields 0]]} {
        return ""
    }
    if {[llength $fields] < 6 || [string first = [join [lrange $fields 0 5]]] >= 0} {
        error "device line with fewer than four nets and a model: '$line'"
    }
    lassign $fields name drain gate source bulk model
    set parameters {}
    foreach field [lrange $fields 6 end] {
        if {[string index $field 0] eq ";"} {
            break
        }
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $field -> key value]} {
            error "parameter not of the form key=value: '$field' in '$line'"
        }
        dict set parameters [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "device without $key: '$line'"
        }
    }
    return [dict create name $name drain $drain gate $gate source $source \
        bulk $bulk model $model parameters $parameters]
}

# Fingers of one kind share model, gate, bulk, length, finger width and the
# pair of source and drain nets in either order.
proc merge::key {device fingers} {
    dict with device {}
    set width [expr {[number [dict get $parameters w]] / $fingers}]
    set ends [lsort [list $drain $source]]
    return [list $model $gate $bulk [format %.4e [number [dict get $parameters l]]] \
        [format %.4e $width] {*}$ends]
}

proc merge::subcircuit {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set inside 0
    set body {}
    set header ""
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            if {$inside || $header ne ""} {
                error "$path: more than one subcircuit"
            }
            set inside 1
            set header $line
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {$header eq ""} {
        error "$path: no subcircuit"
    }
    if {$inside} {
        error "$path: subcircuit without .ends"
    }
    return [list $header $body]
}

# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------

# Schematic instances of each kind, as {instances fingers}
proc merge::plan {body} {
    set plan {}
    foreach line $body {
        if {[regexp {^\s*\*} $line]} continue
        set device [device $line]
        if {$device eq ""} continue
        set parameters [dict get $device parameters]
        set fingers [expr {[dict exists $parameters ng] ? int([number [dict get $parameters ng]]) : 1}]
        set key [key $device $fingers]
        if {[dict exists $plan $key]} {
            lassign [dict get $plan $key] count previous
            if {$previous != $fingers} {
                error "schematic devices of one kind with $previous and $fingers fingers: $key"
            }
            dict set plan $key [list [expr {$count + 1}] $fingers]
        } else {
            dict set plan $key [list 1 $fingers]
        }
    }
    return $plan
}

# One device from a list of fingers, in the orientation of the first
proc merge::combine {name fingers} {
    set first [lindex $fingers 0]
    set sums {ad 0.0 as 0.0 pd 0.0 ps 0.0}
    foreach finger $fingers {
        set parameters [dict get $finger parameters]
        set swap [expr {[dict get $finger drain] ne [dict get $first drain]}]
        foreach key {ad as pd ps} other {as ad ps pd} {
            set from [expr {$swap ? $other : $key}]
            if {[dict exists $parameters $from]} {
                dict set sums $key [expr {[dict get $sums $key] + [number [dict get $parameters $from]]}]
            }
        }
    }
    set parameters [dict get $first parameters]
    set count [llength $fingers]
    set width [expr {[number [dict get $parameters w]] * $count}]
    set line [format "%s %s %s %s %s %s" $name [dict get $first drain] [dict get $first gate] \
        [dict get $first source] [dict get $first bulk] [dict get $first model]]
    foreach key {ad pd as ps} {
        append line [format " %s=%.6g" $key [dict get $sums $key]]
    }
    append line [format " w=%.6g l=%s ng=%d" $width [dict get $parameters l] $count]
    dict for {key value} $parameters {
        if {$key ni {ad pd as ps w l ng m}} {
            append line " $key=$value"
        }
    }
    return $line
}

proc merge::run {schematic extracted} {
    lassign [subcircuit $schematic] - reference
    lassign [subcircuit $extracted] header body
    set plan [plan $reference]

    set kinds {}
    set order {}
    set others {}
    foreach line $body {
        set device [device $line]
        if {$device eq ""} {
            if {[string trim $line] ne ""} {
                lappend others $line
            }
            continue
        }
        if {[dict exists [dict get $device parameters] ng] &&
                [number [dict get $device parameters ng]] != 1} {
            error "extracted device with more than one finger: '$line'"
        }
        set key [key $device 1]
        if {![dict exists $kinds $key]} {
            lappend order $key
        }
        dict lappend kinds $key $device
    }
    dict for {key value} $plan {
        if {![dict exists $kinds $key]} {
            error "no extracted fingers for the schematic devices $key"
        }
    }

    set lines [list $header]
    set serial 0
    foreach key $order {
        set fingers [dict get $kinds $key]
        if {[dict exists $plan $key]} {
            lassign [dict get $plan $key] instances each
            if {[llength $fingers] != $instances * $each} {
                error "[llength $fingers] extracted fingers for $instances schematic devices\
                    of $each fingers: $key"
            }
        } else {
            set instances 1
            set each [llength $fingers]
        }
        for {set k 0} {$k < $instances} {incr k} {
            set part [lrange $fingers [expr {$k * $each}] [expr {($k + 1) * $each - 1}]]
            lappend lines [combine X$serial $part]
            incr serial
        }
    }
    lappend lines {*}$others .ends
    return [join $lines \n]\n
}

proc merge::main {argv} {
    if {[llength $argv] != 3} {
        error "usage: merge.tcl SCHEMATIC EXTRACTED OUTPUT"
    }
    lassign $argv schematic extracted output
    set text [run $schematic $extracted]
    set f [open $output w]
    puts -nonewline $f "* written by layout/merge.tcl from [file tail $extracted]:\
        fingers merged into the devices of [file tail $schematic]\n$text"
    close $f
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {merge::main $::argv} message]} {
        puts stderr "merge.tcl: $message"
        exit 1
    }
}
