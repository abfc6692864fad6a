# ==============================================================================
# plots.tcl -- datasheet plots from result files
# ==============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] meas charge.tcl]

namespace eval plots {
    variable corners  {tt ss_cold ss_hot ff_hot}
    variable points   {0.40 0.55 0.70}
    variable window   {0.40 0.70}
    variable size     {640 400}

    variable currents_names {vout_v iup_a idn_a ileak_a sigma_a}
    variable currents_span  {0.30 0.90}
    variable charge_names   {phase_s vout_v q_c}
}

# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

proc plots::finite {path number field} {
    if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
        error "$path:$number: not a finite number: '$field'"
    }
    return [expr {double($field)}]
}

# Table with a comment line of column names first, then rows of numbers and
# further comments. Returns a list of rows.
proc plots::read_table {path names} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    set text [read $f]
    close $f

    set header ""
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$header eq ""} {
            if {![string match #* $line]} {
                error "$path:$number: expected a comment line naming the columns first"
            }
            set header [regexp -all -inline {\S+} [string range $line 1 end]]
            if {$header ne $names} {
                error "$path:$number: columns are '$header', expected '$names'"
            }
            continue
        }
        if {[string match #* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: [llength $fields] fields, expected [llength $names]"
        }
        set row {}
        foreach field $fields {
            lappend row [finite $path $number $field]
        }
        lappend rows $row
    }
    if {$header eq ""} {
        error "$path: empty file"
    }
    if {![llength $rows]} {
        error "$path: no data rows"
    }
    return $rows
}

# Rows of VOUT (V), IUP, IDN (uA) from a currents.tbl, which must cover the
# plotted span
proc plots::read_currents {path} {
    variable currents_names
    variable currents_span
    set rows [read_table $path $currents_names]
    lassign $currents_span low high
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {!($first <= $low + 1e-6) || !($last >= $high - 1e-6)} {
        error [format "%s: VOUT runs from %.2f to %.2f V, not over %.2f to %.2f V" $path $first $last $low $high]
    }

    set result {}
    set previous -inf
    foreach row $rows {
        lassign $row vout iup idn
        if {!($vout > $previous)} {
            error "$path: VOUT does not rise at $vout V"
        }
        set previous $vout

        # Currents of a milliampere or more mean the file is not in amperes
        foreach value [list $iup $idn] {
            if {abs($value) >= 1e-3} {
                error "$path: current $value A at $vout V is not in amperes"
            }
        }
        lappend result [list $vout [expr {$iup * 1e6}] [expr {$idn * 1e6}]]
    }
    return $result
}

# Rows of frequency (Hz) and density (pA/rtHz) from a wrdata file of the noise
# bench
proc plots::read_noise {path} {
    set data [wrdata::read $path]
    set result {}
    foreach frequency [wrdata::scale $data frequency] density [wrdata::real $data onoise_spectrum] {
        if {!($frequency > 0) || !($density > 0)} {
            error "$path: a log-log plot needs positive values, got $density at $frequency Hz"
        }
        lappend result [list $frequency [expr {$density * 1e12}]]
    }
    return $result
}

# Dict from VOUT (V, two decimals) to rows of phase (ns) and charge (fC)
proc plots::read_charges {path} {
    variable charge_names
    set result {}
    foreach row [read_table $path $charge_names] {
        lassign $row phase vout q
        if {abs($phase) > 1e-7 || abs($q) > 1e-12} {
            error "$path: phase $phase s or charge $q C is not in seconds and coulombs"
        }
        dict lappend result [format %.2f $vout] [list [expr {$phase * 1e9}] [expr {$q * 1e15}]]
    }
    dict for {vout rows} $result {
        dict set result $vout [lsort -real -index 0 $rows]
    }
    return $result
}

# ------------------------------------------------------------------------------
# gnuplot scripts
# ------------------------------------------------------------------------------

proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.6g $value}] " "] \n
    }
    append text "EOD\n"
    return $text
}

proc plots::terminal {path} {
    variable size
    if {[string match {*['"]*} $path]} {
        error "output path must not hold a quote: $path"
    }
    return "set terminal pngcairo size [join $size ,] font 'Sans,10'\nset output '$path'\n"
}

proc plots::currents_script {path tables} {
    variable window
    set text [terminal $path]
    set plots {}
    set color 1
    dict for {corner rows} $tables {
        append text [datablock $corner $rows]
        lappend plots "\$$corner using 1:2 with lines lc $color dt 1 lw 1.5 title 'IUP $corner' noenhanced"
        lappend plots "\$$corner using 1:3 with lines lc $color dt 2 lw 1.5 title 'IDN $corner' noenhanced"
        incr color
    }
    lassign $window low high
    set middle [expr {($low + $high) / 2.0}]
    append text [string map [list LOW $low HIGH $high MIDDLE $middle] {
set xrange [0.30:0.90]
set xlabel 'VOUT (V)'
set ylabel 'current (uA)'
set title 'UP and DN source currents'
set grid
set key bottom center horizontal maxcols 4
set object 1 rect from LOW, graph 0 to HIGH, graph 1 behind fillcolor rgb '#e8e8e8' fillstyle solid noborder
set label 1 'window' at first MIDDLE, graph 0.93 center
}]
    append text "plot [join $plots {, }]\n"
    return $text
}

proc plots::noise_script {path spectra} {
    set text [terminal $path]
    set plots {}
    set index 0
    dict for {point rows} $spectra {
        append text [datablock noise$index $rows]
        lappend plots "\$noise$index using 1:2 with lines lw 1.5 title 'OUT = $point V'"
        incr index
    }
    append text {
set logscale xy
set autoscale xfix
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'output current noise (pA/rtHz)'
set title 'Output current noise at tt, estimate from .noise with both sources on'
set grid xtics ytics mxtics mytics
set key top right
}
    append text "plot [join $plots {, }]\n"
    return $text
}

# Round step of 1, 2 or 5 times a power of ten, about a quarter of the span
proc plots::tick_step {values} {
    if {[llength $values] < 2} {
        return 1
    }
    set span [expr {max(1e-3, [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    set raw [expr {$span / 4.0}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw} {
            return [format %g [expr {$factor * $decade}]]
        }
    }
}

proc plots::linearity_script {path model measured} {
    set text [terminal $path]
    set vouts [lsort -real -unique [concat [dict keys $model] [dict keys $measured]]]
    set plots {}
    foreach vout $vouts {
        set color [expr {[lsearch -exact $vouts $vout] + 1}]
        set name [string map {. p} $vout]
        if {[dict exists $model $vout]} {
            append text [datablock model$name [dict get $model $vout]]
            lappend plots "\$model$name using 1:2 with lines lc $color lw 1.5 title 'model $vout V'"
        }
        if {[dict exists $measured $vout]} {
            append text [datablock points$name [dict get $measured $vout]]
            lappend plots "\$points$name using 1:2 with points lc $color pt 7 ps 1 title 'transistors $vout V'"
        }
    }
    set command "plot [join $plots {, }]\n"

    # inset around the transistor points, with about four steps of charge
    set inset {}
    foreach table [list $model $measured] {
        dict for {vout rows} $table {
            foreach row $rows {
                lassign $row phase q
                if {abs($phase) <= 0.06} {
                    lappend inset $q
                }
            }
        }
    }
    set step [tick_step $inset]
    append text {
set multiplot
set xrange [-2:2]
set xlabel 'phase error (ns)'
set ylabel 'charge per cycle (fC)'
set title 'Charge per cycle against phase error'
set grid
set key bottom right
} $command [string map [list STEP $step] {
set origin 0.14, 0.50
set size 0.36, 0.36
set xrange [-0.06:0.06]
set xtics 0.04
set ytics STEP
unset xlabel
unset ylabel
unset title
unset key
}] $command {
unset multiplot
}
    return $text
}

# ------------------------------------------------------------------------------
# PNG output
# ------------------------------------------------------------------------------

# Width and height from the IHDR chunk
proc plots::png_size {path} {
    set f [open $path rb]
    set head [read $f 24]
    close $f
    if {[string length $head] < 24 || [string range $head 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "$path: not a PNG file"
    }
    binary scan [string range $head 16 23] II width height
    return [list $width $height]
}

# Runs gnuplot into a temporary file and moves it into place only when the
# run was clean, so a failed plot never leaves an old or partial PNG behind.
proc plots::render {path builder args} {
    variable size
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot not found"
    }
    set partial $path.partial
    file delete -force $path $partial
    set script [$builder $partial {*}$args]
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        file delete -force $partial
        error "gnuplot failed on [file tail $path]: $message"
    }
    if {![file isfile $partial] || [file size $partial] == 0} {
        error "gnuplot wrote no [file tail $path]"
    }
    if {[png_size $partial] ne $size} {
        error "[file tail $path] is [join [png_size $partial] x], expected [join $size x]"
    }
    file rename -force $partial $path
    return $path
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# --currents and --noise repeat, once for each corner or window point, as
# KEY=FILE
proc plots::options {argv} {
    variable corners
    variable points
    set options {out "" currents {} noise {} model "" transistors ""}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {![string match --* $word] || ![dict exists $options [string range $word 2 end]]} {
            error "unknown argument $word"
        }
        if {![llength $argv]} {
            error "option $word needs a value"
        }
        set argv [lassign $argv value]
        set key [string range $word 2 end]
        switch -- $key {
            currents - noise {
                if {![regexp {^([^=]+)=(.+)$} $value -> name path]} {
                    error "option $word needs NAME=FILE, got '$value'"
                }
                set known [expr {$key eq "currents" ? $corners : $points}]
                if {$name ni $known} {
                    error "option $word: '$name' is not one of $known"
                }
                if {[dict exists $options $key $name]} {
                    error "option $word: '$name' given twice"
                }
                dict set options $key $name $path
            }
            default {
                dict set options $key $value
            }
        }
    }

    foreach key {out model transistors} {
        if {[dict get $options $key] eq ""} {
            error "option --$key is missing"
        }
    }
    foreach key {currents noise} known [list $corners $points] {
        foreach name $known {
            if {![dict exists $options $key $name]} {
                error "option --$key $name=FILE is missing"
            }
        }
    }
    return $options
}

proc plots::main {argv} {
    variable corners
    variable points
    set options [options $argv]
    set out [dict get $options out]

    # every input is read before any plot is drawn
    set tables {}
    foreach corner $corners {
        dict set tables $corner [read_currents [dict get $options currents $corner]]
    }
    set spectra {}
    foreach point $points {
        dict set spectra $point [read_noise [dict get $options noise $point]]
    }
    set model [read_charges [dict get $options model]]
    set measured [read_charges [dict get $options transistors]]

    file mkdir $out
    set written {}
    lappend written [render [file join $out iup_idn.png] currents_script $tables]
    lappend written [render [file join $out noise.png] noise_script $spectra]
    lappend written [render [file join $out linearity.png] linearity_script $model $measured]
    puts [join $written \n]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "plots.tcl: $message"
        exit 1
    }
}
