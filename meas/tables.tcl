# ==============================================================================
# tables.tcl -- model tables from the block runs
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] charge.tcl]

namespace eval tables {
    # rows each table must hold, where the count is fixed
    variable counts {timing 4 buffer 3 filter 1}

    variable headers {
        currents {vout_v  iup_a  idn_a  ileak_a  sigma_a}
        timing   {edge  delay_s}
        charge   {side  vout_v  width_s  charge_c}
        buffer   {vout_v  tau_s  cdum_f}
        filter   {r1_ohm  c1_f  c2_f}
    }

    # DC sweep of OUT, from 0 V to the first step at or above VDD
    variable sweep_step  0.05
    variable window      {0.40 0.70}

    # accuracy of the pulse runs, in C
    variable noise       0.05e-15
}

# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

# Crossings of y through level as {time direction}, direction 1 rising and -1
# falling. A sample exactly at the level counts as above it.
proc tables::crossings {xs ys level} {
    set found {}
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        set below0 [expr {$y0 < $level}]
        set below1 [expr {$y < $level}]
        if {$below0 != $below1} {
            set t [expr {$x0 + ($level - $y0) * ($x - $x0) / ($y - $y0)}]
            lappend found [list $t [expr {$below0 ? 1 : -1}]]
        }
        set x0 $x
        set y0 $y
    }
    return $found
}

proc tables::extremes {ys} {
    set low [lindex $ys 0]
    set high $low
    foreach y $ys {
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    return [list $low $high]
}

# Pulses of a logic pin as {rise fall} at half its swing. The pin must start
# low and end low.
proc tables::pulses {xs ys name} {
    lassign [extremes $ys] low high
    if {$high - $low < 0.5} {
        error "$name swings by only [format %.3g [expr {$high - $low}]] V"
    }
    set level [expr {0.5 * ($low + $high)}]
    set found {}
    set rise ""
    foreach crossing [crossings $xs $ys $level] {
        lassign $crossing t direction
        if {$direction > 0} {
            if {$rise ne ""} {
                error "$name rises twice without falling (at $rise and $t)"
            }
            set rise $t
        } else {
            if {$rise eq ""} {
                error "$name falls at $t without a rise before it"
            }
            lappend found [list $rise $t]
            set rise ""
        }
    }
    if {$rise ne ""} {
        error "$name rises at $rise and never falls"
    }
    return $found
}

# Sample standard deviation (n - 1)
proc tables::deviation {values} {
    set n [llength $values]
    if {$n < 2} {
        error "standard deviation needs two values or more, got $n"
    }
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach v $values {
        set squares [expr {$squares + ($v - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($n - 1))}]
}

# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

# Sweep column of a DC file, checked against 0 V to the first 0.05 V step at
# or above top
proc tables::sweep {data top} {
    variable sweep_step
    set path [dict get $data path]
    set vout [wrdata::real $data vout]
    set rows [expr {int(ceil($top / $sweep_step - 1e-6)) + 1}]
    if {[llength $vout] != $rows} {
        error "$path: [llength $vout] sweep points, expected $rows from 0 V to $top V"
    }
    set k 0
    foreach v $vout {
        set expected [expr {$k * $sweep_step}]
        if {abs($v - $expected) > 1e-6} {
            error "$path: sweep point [expr {$k + 1}] is $v V, expected $expected V"
        }
        incr k
    }
    return $vout
}

# One data set from DC files that sweep parts of the range, each from its own
# start. Rows are sorted by vout, a point swept twice is kept once, and only
# the points on the 0.05 V grid are kept. The decks sweep in 10 mV steps:
# in 50 mV steps the one from 1.10 to 1.15 V, above a supply of 1.14 V, took
# about 80 s of Newton iterations, and the sweeps of one mismatch table
# sample took 102 s against 10 s in 10 mV steps (ss_hot, sample 20).
proc tables::joined {paths} {
    variable sweep_step
    if {![llength $paths]} {
        error "no DC files to join"
    }
    set names ""
    set rows {}
    foreach path $paths {
        set data [wrdata::read $path]
        if {$names eq ""} {
            set names [dict get $data names]
        } elseif {[dict get $data names] ne $names} {
            error "$path: columns '[dict get $data names]' differ from '$names'"
        }
        set position [lindex [wrdata::positions $data vout] 0]
        set columns [dict get $data columns]
        for {set k 0} {$k < [dict get $data rows]} {incr k} {
            set row {}
            foreach column $columns {
                lappend row [lindex $column $k]
            }
            lappend rows $row
        }
    }

    set kept {}
    set last ""
    foreach row [lsort -real -index $position $rows] {
        set v [lindex $row $position]
        if {$last ne "" && abs($v - $last) < 1e-9} {
            continue
        }
        set steps [expr {$v / $sweep_step}]
        if {abs($steps - round($steps)) * $sweep_step > 1e-6} {
            continue
        }
        lappend kept $row
        set last $v
    }
    set columns {}
    foreach name $names {
        lappend columns {}
    }
    foreach row $kept {
        set index 0
        foreach value $row {
            lset columns $index end+1 $value
            incr index
        }
    }
    return [dict create path [join $paths " + "] names $names columns $columns rows [llength $kept]]
}

# Rows of currents.tbl up to top (VDD). nominal lists the files with iup,
# idn and ileak, and each entry of samples those of one sample with idiff,
# both sides on. Outside the window a source may run out of headroom, so
# only the window needs both currents positive.
proc tables::currents {nominal samples top} {
    variable window
    lassign $window low high
    set data [joined $nominal]
    set vout [sweep $data $top]
    set iup [wrdata::real $data iup]
    set idn [wrdata::real $data idn]
    set ileak [wrdata::real $data ileak]

    set columns {}
    foreach paths $samples {
        set sample [joined $paths]
        sweep $sample $top
        lappend columns [wrdata::real $sample idiff]
    }

    set rows {}
    set k 0
    foreach v $vout up $iup dn $idn leak $ileak {
        if {$v > $low - 1e-6 && $v < $high + 1e-6 && (!($up > 0) || !($dn > 0))} {
            error "[dict get $data path]: IUP $up A and IDN $dn A at $v V must both be positive"
        }
        set spread {}
        foreach column $columns {
            lappend spread [lindex $column $k]
        }
        lappend rows [list $v $up $dn $leak [deviation $spread]]
        incr k
    }
    return $rows
}

# Worst |IUP - IDN| of each sample over the given points, in percent of the
# nominal mean of IUP and IDN there. nominal and samples as for currents.
proc tables::worst_shares {nominal samples points} {
    set data [joined $nominal]
    set vout [wrdata::real $data vout]
    set iup [wrdata::real $data iup]
    set idn [wrdata::real $data idn]
    set rows {}
    foreach point $points {
        set k -1
        set index 0
        foreach v $vout {
            if {abs($v - $point) < 1e-6} {
                set k $index
            }
            incr index
        }
        if {$k < 0} {
            error "[dict get $data path]: no sweep point at $point V"
        }
        lappend rows [list $k [expr {0.5 * ([lindex $iup $k] + [lindex $idn $k])}]]
    }
    set shares {}
    foreach paths $samples {
        set sample [joined $paths]
        set idiff [wrdata::real $sample idiff]
        set sample_vout [wrdata::real $sample vout]
        set worst 0.0
        foreach row $rows {
            lassign $row k mean
            if {abs([lindex $sample_vout $k] - [lindex $vout $k]) > 1e-6} {
                error "[dict get $sample path]: sweep differs from the nominal one"
            }
            set worst [expr {max($worst, 100.0 * abs([lindex $idiff $k]) / $mean)}]
        }
        lappend shares $worst
    }
    return $shares
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# Delays from the pin edges of every pulse to the crossings of the steering
# pair, as {width rise fall}. The pair must cross twice between a pulse and
# the next, first in the direction given by sense. A pulse too short to make
# the pair cross at all (90 ps at ss_cold) gives {width}.
proc tables::delays {data pin first second sense} {
    set path [dict get $data path]
    set time [wrdata::scale $data time]
    set found [pulses $time [wrdata::real $data $pin] "$path: $pin"]

    set difference {}
    foreach a [wrdata::real $data $first] b [wrdata::real $data $second] {
        lappend difference [expr {$a - $b}]
    }
    set cross [crossings $time $difference 0.0]
    if {[llength $cross] && [lindex $cross 0 0] <= [lindex $found 0 0]} {
        error "$path: $first and $second cross at [lindex $cross 0 0], before the first $pin pulse"
    }

    set rows {}
    set k 0
    foreach pulse $found next [lrange $found 1 end] {
        lassign $pulse rise fall
        set end [expr {$next eq "" ? [lindex $time end] : [lindex $next 0]}]
        set own {}
        while {$k < [llength $cross] && [lindex $cross $k 0] < $end} {
            lappend own [lindex $cross $k]
            incr k
        }
        set row [list [expr {$fall - $rise}]]
        if {[llength $own] == 2} {
            foreach crossing $own edge $pulse expected [list $sense [expr {-$sense}]] {
                lassign $crossing t direction
                if {$direction != $expected} {
                    error "$path: $first - $second crosses the wrong way at $t"
                }
                lappend row [expr {$t - $edge}]
            }
        } elseif {[llength $own]} {
            error "$path: $first and $second cross [llength $own] times after the $pin pulse at $rise"
        }
        lappend rows $row
    }
    return $rows
}

# Delays of the widest pulse. On the 100 ps pulse the falling edge starts
# before the rising one has settled, and its delay came out 20 ps short at tt.
proc tables::widest {rows} {
    if {![llength $rows]} {
        error "no pulses"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] > [lindex $best 0]} {
            set best $row
        }
    }
    if {[llength $best] != 3} {
        error "the widest pulse ([lindex $best 0] s) never switches the steering pair"
    }
    return [lrange $best 1 2]
}

# Rows of timing.tbl. UPN falls below UPD as UP rises, and DNO rises above
# DND as DN rises.
proc tables::timing {path} {
    set data [wrdata::read $path]
    lassign [widest [delays $data vup upn upd -1]] uprise upfall
    lassign [widest [delays $data vdn dno dnd 1]] dnrise dnfall
    return [list [list up_rise $uprise] [list up_fall $upfall] \
                 [list dn_rise $dnrise] [list dn_fall $dnfall]]
}

# ------------------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------------------

# Whether the steering pair of a side crossed within the window. A pulse
# that the drivers swallow leaves the pair uncrossed, and the feedthrough of
# its half-swung gates may then bring a little charge of either sign (up to
# 0.23 fC at ss_hot_bcs, 0.70 V, for 100 ps of DN).
proc tables::switched {data side start stop} {
    lassign [dict get {up {upn upd} dn {dno dnd}} $side] first second
    set time [wrdata::scale $data time]
    set a [wrdata::real $data $first]
    set b [wrdata::real $data $second]
    set before [expr {[charge::sample $time $a $start] - [charge::sample $time $b $start]}]
    foreach t $time x $a y $b {
        if {$t > $start && $t < $stop && ($x - $y) * $before < 0} {
            return 1
        }
    }
    return 0
}

# Lone pulses of one side as {width charge}. Window k of length slot starts at
# lead + k * slot. Window 0 holds no pulse and gives the baseline, and every
# pulse must lie alone in a later window. A pulse that switched the pump
# must bring charge of its own sign, within the run's accuracy.
proc tables::lone {data side lead slot} {
    variable noise
    set path [dict get $data path]
    set time [wrdata::scale $data time]
    set iout [wrdata::real $data iout]
    set end [lindex $time end]

    set windows {}
    foreach pin {vup vdn} {
        foreach pulse [pulses $time [wrdata::real $data $pin] "$path: $pin"] {
            lassign $pulse rise fall
            set k [expr {int(floor(($rise - $lead) / $slot))}]
            set start [expr {$lead + $k * $slot}]
            if {$k < 1 || $fall >= $start + $slot} {
                error "$path: $pin pulse at $rise does not lie within a window after the first"
            }
            if {$start + $slot > $end} {
                error "$path: window of the $pin pulse at $rise runs past the end of the run"
            }
            if {[dict exists $windows $k]} {
                error "$path: two pulses in the window starting at $start"
            }
            dict set windows $k [list $pin $rise $fall]
        }
    }

    set baseline [charge::integrate $time $iout $lead [expr {$lead + $slot}]]
    set sign [dict get {up 1.0 dn -1.0} $side]
    set pin [dict get {up vup dn vdn} $side]
    set found {}
    foreach k [lsort -integer [dict keys $windows]] {
        lassign [dict get $windows $k] which rise fall
        if {$which ne $pin} {
            continue
        }
        set start [expr {$lead + $k * $slot}]
        set q [expr {$sign * ([charge::integrate $time $iout $start [expr {$start + $slot}]] - $baseline)}]
        if {$q < -$noise && [switched $data $side $start [expr {$start + $slot}]]} {
            error "$path: $side pulse at $rise gives [format %.4g $q] C, the wrong sign"
        }
        lappend found [list [expr {$fall - $rise}] $q]
    }
    return $found
}

# Rows of charge.tbl from runs given as a list of {vout path}, UP first.
# Each side and point starts with a pulse of width 0 and no charge, so the
# model interpolates below the narrowest pulse.
proc tables::charge {runs lead slot pulses} {
    set rows {}
    foreach side {up dn} {
        foreach run $runs {
            lassign $run vout path
            set found [lone [wrdata::read $path] $side $lead $slot]
            if {[llength $found] != $pulses} {
                error "$path: [llength $found] lone $side pulses, expected $pulses"
            }
            lappend rows [list $side $vout 0.0 0.0]
            foreach pair $found {
                lappend rows [list $side $vout {*}$pair]
            }
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Buffer
# ------------------------------------------------------------------------------

# Time constant and capacitance of the dummy node from a charge packet. The
# offset of DUM - OUT before the packet is removed first. The response must
# have fallen below 2 % of its peak by the end of the run.
proc tables::step {data quiet} {
    set path [dict get $data path]
    set time [wrdata::scale $data time]
    set ipacket [wrdata::real $data ipacket]
    set difference [wrdata::real $data vdiff]
    set first [lindex $time 0]
    set end [lindex $time end]

    lassign [extremes $ipacket] low high
    if {!($high > 0) || $low < -0.01 * $high} {
        error "$path: packet current must be positive, found $low to $high A"
    }
    set start ""
    foreach t $time i $ipacket {
        if {$i > 0.01 * $high} {
            set start $t
            break
        }
    }
    set q [charge::integrate $time $ipacket $first $end]
    set moment {}
    foreach t $time i $ipacket {
        lappend moment [expr {$t * $i}]
    }
    set centre [expr {[charge::integrate $time $moment $first $end] / $q}]

    set from [expr {$start - $quiet}]
    if {$from < $first} {
        error "$path: packet at $start leaves less than $quiet s of quiet time before it"
    }
    set offset [expr {[charge::integrate $time $difference $from $start] / $quiet}]
    set response {}
    set peak 0.0
    foreach e $difference {
        set value [expr {$e - $offset}]
        lappend response $value
        set peak [expr {max($peak, abs($value))}]
    }
    if {abs([lindex $response end]) > 0.02 * $peak} {
        error "$path: DUM - OUT has not settled by the end of the run\
               ([format %.3g [lindex $response end]] V of [format %.3g $peak] V)"
    }

    set weighted {}
    foreach t $time value $response {
        lappend weighted [expr {($t - $centre) * $value}]
    }
    set area [charge::integrate $time $response $centre $end]
    if {!($area > 0)} {
        error "$path: DUM - OUT does not rise after a positive packet"
    }
    set tau [expr {[charge::integrate $time $weighted $centre $end] / $area}]
    set whole [charge::integrate $time $response $start $end]
    return [list $tau [expr {$q * $tau / abs($whole)}]]
}

# Rows of buffer.tbl from runs given as a list of {vout path}
proc tables::buffer {runs quiet} {
    set rows {}
    foreach run $runs {
        lassign $run vout path
        lappend rows [list $vout {*}[step [wrdata::read $path] $quiet]]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

proc tables::inverse {re im} {
    set m [expr {$re * $re + $im * $im}]
    if {$m == 0} {
        error "admittance is zero"
    }
    return [list [expr {$re / $m}] [expr {-$im / $m}]]
}

# R1, C1 and C2 of C2 in parallel with R1 in series with C1, from the
# admittance at a frequency far below the zero and one far above it. The
# first guesses are the textbook ones, and five rounds of correction make the
# inversion exact for the three-element network.
proc tables::elements {low ylow high yhigh} {
    set wl [expr {2 * acos(-1) * $low}]
    set wh [expr {2 * acos(-1) * $high}]
    lassign $ylow gl bl
    lassign $yhigh gh bh
    if {!($gh > 0) || !($bl > 0) || !($bh > 0)} {
        error "admittance at $low Hz and $high Hz is not that of an RC filter"
    }
    set c2 [expr {$bh / $wh}]
    set r1 [expr {1.0 / $gh}]
    set c1 [expr {$bl / $wl - $c2}]
    for {set round 0} {$round < 5} {incr round} {
        # C1 branch at the high frequency, then C2 from what is left
        lassign [inverse $r1 [expr {-1.0 / ($wh * $c1)}]] branch_g branch_b
        set c2 [expr {($bh - $branch_b) / $wh}]
        lassign [inverse $gh [expr {$bh - $wh * $c2}]] zr zi
        set r1 $zr
        lassign [inverse $gl [expr {$bl - $wl * $c2}]] zr zi
        set c1 [expr {-1.0 / ($wl * $zi)}]
    }
    foreach value [list $r1 $c1 $c2] {
        if {!($value > 0)} {
            error "filter element comes out at $value"
        }
    }
    return [list $r1 $c1 $c2]
}

# Admittance of a one-point AC file as {frequency {re im}}
proc tables::admittance {path} {
    set data [wrdata::read $path]
    if {[dict get $data rows] != 1} {
        error "$path: [dict get $data rows] rows, expected one frequency"
    }
    set frequency [lindex [wrdata::real $data frequency] 0]
    set y [lindex [wrdata::complex $data y] 0]
    return [list $frequency $y]
}

proc tables::filter {low high} {
    lassign [admittance $low] fl yl
    lassign [admittance $high] fh yh
    if {!($fh > 100 * $fl)} {
        error "filter frequencies $fl Hz and $fh Hz are less than a factor of 100 apart"
    }
    return [list [elements $fl $yl $fh $yh]]
}

# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

proc tables::field {value} {
    if {[string is double -strict $value]} {
        if {$value != $value || abs($value) > 1e300} {
            error "not a finite number: $value"
        }
        return [format %.6e $value]
    }
    if {![regexp {^[a-z_]+$} $value]} {
        error "not a table word: '$value'"
    }
    return $value
}

proc tables::write {folder name rows} {
    variable counts
    variable headers
    if {![dict exists $headers $name]} {
        error "no table called $name"
    }
    if {[dict exists $counts $name] && [llength $rows] != [dict get $counts $name]} {
        error "$name: [llength $rows] rows, expected [dict get $counts $name]"
    }
    if {![llength $rows]} {
        error "$name: no rows"
    }
    set width [llength [dict get $headers $name]]
    set lines [list "# [dict get $headers $name]"]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "$name: row '$row' has [llength $row] fields, expected $width"
        }
        set fields {}
        foreach value $row {
            lappend fields [field $value]
        }
        lappend lines [join $fields "  "]
    }
    file mkdir $folder
    set path [file join $folder $name.tbl]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}
