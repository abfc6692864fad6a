# ==============================================================================
# gmid.tcl -- gm/ID, gamma and noise corner charts
# ==============================================================================
# gamma and fco follow the gm/ID noise optimisation paper of Ou and Ferreira
# (A gm/ID-Based Noise Optimization for CMOS Folded-Cascode Operational
# Amplifier, Section II): gamma is the white drain current noise over 4kT gm,
# and fco is the frequency at which flicker noise equals the white noise.

source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] charge.tcl]

namespace eval gmid {
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable corners {tt ss_hot}
    variable lengths {0.13 0.3 0.5 1 2 4}
    variable width   10
    variable drains  {0.3 0.6}
    variable targets {8 12 16 20}

    # gate sweep in V, magnitude
    variable vgs_first 0.10
    variable vgs_step  0.02
    variable vgs_count 56

    # noise sweep
    variable f_first 1
    variable f_last  1e10
    variable f_per_decade 10

    variable boltzmann 1.380649e-23

    variable columns {vds_v vgs_v id_w_ua_um gm_id gm_gds ft_ghz vdsat_mv gamma fco_khz}
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc gmid::instance {device} {
    return "n.xdut.n$device"
}

proc gmid::sign {device} {
    switch -- $device {
        sg13_lv_nmos { return 1 }
        sg13_lv_pmos { return -1 }
    }
    error "unknown device '$device' (known: sg13_lv_nmos sg13_lv_pmos)"
}

proc gmid::gate_list {} {
    variable vgs_first
    variable vgs_step
    variable vgs_count
    set values {}
    for {set k 0} {$k < $vgs_count} {incr k} {
        lappend values [format %.4f [expr {$vgs_first + $k * $vgs_step}]]
    }
    return $values
}

# The drain is held by vd through the 0 V sense source vsense, and hout turns
# the sense current into the noise output at 1 V/A, so onoise is the drain
# current noise in A/rtHz. Source and bulk are at ground, so the PMOS runs with
# negative gate and drain voltages.
proc gmid::deck {corner device l vds gates} {
    variable width
    variable f_first
    variable f_last
    variable f_per_decade
    variable vgs_step
    set s [sign $device]
    set at [instance $device]
    set params {ids gm gds cgg vdss sid sfl}
    set saves {}
    set lets {}
    foreach p $params {
        lappend saves "@$at\[$p\]"
        lappend lets "let $p = @$at\[$p\]"
    }
    set first [expr {$s * [lindex $gates 0]}]
    set last [expr {$s * [lindex $gates end]}]
    set step [expr {$s * $vgs_step}]

    set lines [list "* gm/ID sweep $device L=${l}u W=${width}u VDS=$vds $corner"]
    lappend lines [string trimright [kit::header $corner] \n]
    lappend lines \
        "vg g 0 dc $first ac 1" \
        "vd dd 0 dc [expr {$s * $vds}]" \
        "vsense dd d 0" \
        "hout out 0 vsense 1" \
        "xdut d g 0 0 $device w=${width}u l=${l}u ng=1" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save [join $saves]" \
        "dc vg $first $last $step"
    lappend lines {*}$lets

    # The save list would also strip the noise plots, so it is deleted after
    # the sweep. noise leaves the integrated plot current, so the spectrum is
    # one plot back.
    lappend lines "wrdata op.txt [join $params]" "delete all"
    set k 0
    foreach v $gates {
        lappend lines \
            "alter vg dc = [expr {$s * $v}]" \
            "noise v(out) vg dec $f_per_decade $f_first $f_last" \
            "setplot previous" \
            "wrdata noise_$k.txt onoise_spectrum" \
            "destroy all"
        incr k
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Noise figures
# ------------------------------------------------------------------------------

# White level of a drain noise PSD (A^2/Hz). The top of the sweep is not white,
# because the drain noise of the kit's models rises again in the GHz range.
# The floor of the spectrum is taken instead, less the flicker noise left
# there, which is extrapolated as 1/f from the first point.
proc gmid::white {freqs psd} {
    set floor [lsearch -exact $psd [::tcl::mathfunc::min {*}$psd]]
    set flicker [expr {[lindex $psd 0] * [lindex $freqs 0] / [lindex $freqs $floor]}]
    set level [expr {[lindex $psd $floor] - $flicker}]
    if {!($level > 0.5 * [lindex $psd $floor])} {
        error "noise spectrum has no white floor below [lindex $freqs end] Hz"
    }
    return $level
}

# Frequency below the floor at which the PSD is twice the white level, so that
# flicker equals white. Interpolated in log-log.
proc gmid::corner_frequency {freqs psd white} {
    set level [expr {2.0 * $white}]
    if {[lindex $psd 0] < $level} {
        error "flicker noise is below the white level at [lindex $freqs 0] Hz, so fco is out of the sweep"
    }
    set floor [lsearch -exact $psd [::tcl::mathfunc::min {*}$psd]]
    for {set k 1} {$k <= $floor} {incr k} {
        set s1 [lindex $psd $k]
        if {$s1 < $level} {
            set j [expr {$k - 1}]
            set s0 [lindex $psd $j]
            set f0 [lindex $freqs $j]
            set f1 [lindex $freqs $k]
            set fraction [expr {log($s0 / $level) / log($s0 / $s1)}]
            return [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
        }
    }
    error "noise spectrum never falls to twice its floor, so fco is undecided"
}

proc gmid::gamma {white gm kelvin} {
    variable boltzmann
    if {!($gm > 0)} {
        error "gm is not positive ($gm)"
    }
    return [expr {$white / (4.0 * $boltzmann * $kelvin * $gm)}]
}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

# Loads one run folder. Returns a list of dicts, one per gate voltage, with the
# raw operating point and the noise white level and corner.
proc gmid::load {folder gates} {
    set op [wrdata::read [file join $folder op.txt]]
    set sweep [wrdata::real $op v-sweep]
    if {[llength $sweep] != [llength $gates]} {
        error "$folder/op.txt: [llength $sweep] points, expected [llength $gates]"
    }
    set points {}
    set k 0
    foreach v $gates swept $sweep {
        if {abs(abs($swept) - $v) > 1e-6} {
            error "$folder/op.txt: point $k is at $swept V, expected $v V"
        }
        set point [dict create vgs $v]
        foreach p {ids gm gds cgg vdss sid sfl} {
            dict set point $p [lindex [wrdata::real $op $p] $k]
        }
        set noise [wrdata::read [file join $folder noise_$k.txt]]
        set freqs [wrdata::scale $noise frequency]
        set psd {}
        foreach density [wrdata::real $noise onoise_spectrum] {
            lappend psd [expr {$density * $density}]
        }
        set w [white $freqs $psd]
        dict set point white $w
        dict set point fco [corner_frequency $freqs $psd $w]
        lappend points $point
        incr k
    }
    return $points
}

# Table rows in the units of the columns variable
proc gmid::rows {points vds kelvin} {
    variable width
    set rows {}
    foreach point $points {
        dict with point {}
        set id [expr {abs($ids)}]
        if {!($id > 0) || !($gm > 0) || !($gds > 0) || !($cgg > 0)} {
            error "operating point at VGS $vgs V is not usable (ids $ids, gm $gm, gds $gds, cgg $cgg)"
        }
        lappend rows [list $vds $vgs \
            [expr {$id / $width * 1e6}] \
            [expr {$gm / $id}] \
            [expr {$gm / $gds}] \
            [expr {$gm / (2.0 * acos(-1.0) * $cgg) / 1e9}] \
            [expr {abs($vdss) * 1e3}] \
            [gamma $white $gm $kelvin] \
            [expr {$fco / 1e3}]]
    }
    return $rows
}

proc gmid::simulate {folder corner device l vds} {
    set gates [gate_list]
    set log [kit::ngspice $folder [deck $corner $device $l $vds $gates]]
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)} $line]} {
            error "ngspice failed in $folder: $line"
        }
    }
    set kelvin [expr {[dict get [kit::corner $corner] temp] + 273.15}]
    return [rows [load $folder $gates] $vds $kelvin]
}

# ------------------------------------------------------------------------------
# Tables and summary
# ------------------------------------------------------------------------------

proc gmid::write_table {path rows} {
    variable columns
    set f [open $path w]
    puts $f [format_row $columns]
    foreach row $rows {
        set cells {}
        foreach value $row {
            lappend cells [format %.5g $value]
        }
        puts $f [format_row $cells]
    }
    close $f
}

proc gmid::format_row {cells} {
    set text ""
    foreach cell $cells {
        append text [format %-13s $cell]
    }
    return [string trimright $text]
}

# Row at a given gm/ID on the strong-inversion side of the peak, or "" when
# the sweep never reaches it. Current density, fT and fco are interpolated in
# log, the rest linearly.
proc gmid::at {rows target} {
    set peak 0
    for {set k 1} {$k < [llength $rows]} {incr k} {
        if {[lindex $rows $k 3] > [lindex $rows $peak 3]} {
            set peak $k
        }
    }
    for {set k [expr {$peak + 1}]} {$k < [llength $rows]} {incr k} {
        set a [lindex $rows [expr {$k - 1}]]
        set b [lindex $rows $k]
        set ga [lindex $a 3]
        set gb [lindex $b 3]
        if {$ga >= $target && $gb <= $target} {
            set fraction [expr {$ga == $gb ? 0.0 : double($ga - $target) / ($ga - $gb)}]
            set row {}
            foreach va $a vb $b index {0 1 2 3 4 5 6 7 8} {
                if {$index in {2 5 8}} {
                    lappend row [expr {exp(log($va) + $fraction * (log($vb) - log($va)))}]
                } else {
                    lappend row [expr {$va + $fraction * ($vb - $va)}]
                }
            }
            lset row 3 $target
            return $row
        }
    }
    return ""
}

proc gmid::table_name {device corner l} {
    return ${device}_${corner}_l[string map {. p} $l].txt
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc gmid::main {argv} {
    variable devices
    variable lengths
    variable drains
    variable targets
    variable columns
    lassign [charge::options $argv [list out build/gmid corners $gmid::corners]] options rest
    if {[llength $rest]} {
        error "unexpected arguments: $rest"
    }
    set out [file normalize [dict get $options out]]
    file mkdir $out

    set summary [list [format_row [list device corner l_um {*}$columns]]]
    foreach corner [dict get $options corners] {
        kit::corner $corner
        foreach device $devices {
            foreach l $lengths {
                set rows {}
                foreach vds $drains {
                    set folder [file join $out sim ${device}_${corner}_l${l}_vds$vds]
                    lappend rows {*}[simulate $folder $corner $device $l $vds]
                }
                write_table [file join $out [table_name $device $corner $l]] $rows
                foreach vds $drains {
                    set part {}
                    foreach row $rows {
                        if {[lindex $row 0] == $vds} {
                            lappend part $row
                        }
                    }
                    foreach target $targets {
                        set row [at $part $target]
                        set cells [list $device $corner $l]
                        if {$row eq ""} {
                            lappend cells $vds -- -- $target -- -- -- -- --
                        } else {
                            foreach value $row {
                                lappend cells [format %.4g $value]
                            }
                        }
                        lappend summary [format_row $cells]
                    }
                }
            }
        }
    }
    puts [join $summary \n]
    if {[lsearch -glob $summary "* -- *"] >= 0} {
        puts "-- marks a gm/ID that the sweep does not reach."
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {gmid::main $::argv} message]} {
        puts stderr "gmid.tcl: $message"
        exit 1
    }
}
