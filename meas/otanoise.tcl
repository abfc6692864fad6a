# ==============================================================================
# otanoise.tcl -- servo OTA noise corner, predicted and simulated
# ==============================================================================
# The prediction is eq. 20 of the gm/ID noise optimisation paper of Ou and
# Ferreira (A gm/ID-Based Noise Optimization for CMOS Folded-Cascode
# Operational Amplifier, Section V): fco,OTA = sum of c_i fco,i, where c_i is
# the share of device i in the thermal channel noise at the output.

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

namespace eval otanoise {
    variable cells [file join [file dirname [file dirname [file normalize [info script]]]] cells]

    # bench
    variable vin  0.55
    variable iref 10e-6
    variable rref 10e6

    # noise sweep
    variable f_first      1
    variable f_last       1e8
    variable f_per_decade 20

    # The channel terms are read at 10 kHz, where ngspice reports them apart
    # from flicker and the current gains still have their low-frequency values.
    # The white level of the total is read at 300 kHz, just above the corners,
    # with its 1/f part taken off. Higher up the output rolls off (1 % at
    # 1 MHz and 10 % at 3 MHz at tt).
    variable thermal_hz 10e3
    variable white_hz   300e3
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# MOS instances of one subcircuit file, as {name model l_um}, with name
# prefixed by the instance that holds the subcircuit (xota.xinp2)
proc otanoise::devices {path instance} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set found {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {![string match -nocase x* [lindex $fields 0]]} {
            continue
        }
        set model [lindex $fields 5]
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
            continue
        }
        set l ""
        foreach field [lrange $fields 6 end] {
            regexp -nocase {^l=([0-9.eE+-]+)u$} $field -> l
        }
        if {![string is double -strict $l] || !($l > 0)} {
            error "$path: no length in um for [lindex $fields 0]"
        }
        lappend found [list $instance.[string tolower [lindex $fields 0]] $model $l]
    }
    if {![llength $found]} {
        error "$path: no sg13_lv devices"
    }
    return $found
}

# ngspice name of a device (n.xota.xinp2.nsg13_lv_pmos)
proc otanoise::node_name {device} {
    lassign $device name model
    return n.$name.n$model
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc otanoise::supplies {corner} {
    variable cells
    variable iref
    variable rref
    return [list \
        [string trimright [kit::header $corner] \n] \
        ".include [file join $cells cp_bias.spice]" \
        ".include [file join $cells cp_ota.spice]" \
        "vsup   vdd  0 {vdd}" \
        "ven    en   0 {vdd}" \
        "iref   vdd  iref $iref" \
        "rref   vdd  iref $rref" \
        "xbias  vdd  0 en iref iref vbn vcn vcp vpb vnb cp_bias"]
}

# VBP in normal operation is the gate voltage at which one core P source unit
# carries what one core N source unit on VBN sinks. A diode-connected unit
# gives it, a few mV off because the diode has VSD = VSG against 0.2 V in the
# core.
proc otanoise::bias_deck {corner} {
    set lines [list "* servo OTA noise, VBP at $corner"]
    lappend lines {*}[supplies $corner] \
        "xdiode vbp  vbp vdd vdd sg13_lv_pmos w=16u l=0.6u ng=2" \
        "xsink  vbp  vbn 0   0   sg13_lv_nmos w=24u l=2.5u ng=2" \
        ".control" \
        "op" \
        "let vbp_v = v(vbp)" \
        "print vbp_v" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Both inputs sit at 0.55 V and OUT is held at VBP by vout, so the OTA is at
# its servo operating point. hout turns the short-circuit output noise current
# into the noise output at 1 V/A, so every density reads in A/rtHz.
proc otanoise::noise_deck {corner vbp devices} {
    variable vin
    variable f_first
    variable f_last
    variable f_per_decade
    set lines [list "* servo OTA noise at $corner"]
    lappend lines {*}[supplies $corner] \
        "xota   vdd  0 en inp inn out vpb vnb cp_ota" \
        "vinp   inp  0 dc $vin ac 1" \
        "vinn   inn  0 dc $vin" \
        "vout   out  0 dc $vbp" \
        "hout   nout 0 vout 1" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "op"
    set names {}
    set k 0
    foreach device $devices {
        set at [node_name $device]
        foreach p {gm ids vds} {
            lappend lines "let m${k}_$p = @$at\[$p\]"
            lappend names m${k}_$p
        }
        incr k
    }
    lappend lines "wrdata op.txt [join $names]"

    # PSP lists two flicker sources per device, the edge one empty. ngspice
    # picks the first by name, which is the channel term.
    set spectra {onoise_spectrum}
    foreach device $devices {
        set at [node_name $device]
        lappend spectra onoise_${at}_idid onoise_${at}_igig onoise_${at}_flicker
    }
    lappend lines \
        "noise v(nout) vinp dec $f_per_decade $f_first $f_last 1" \
        "setplot noise1" \
        "wrdata noise.txt [join $spectra]" \
        ".endc" ".end"
    return [join $lines \n]\n
}

proc otanoise::parse_vbp {log} {
    if {![regexp -line {^\s*vbp_v\s*=\s*(\S+)} $log -> vbp] || ![string is double -strict $vbp]} {
        error "no VBP in the bias run"
    }
    if {!($vbp > 0.2 && $vbp < 1.2)} {
        error "VBP of $vbp V is outside 0.2 to 1.2 V"
    }
    return $vbp
}

# ------------------------------------------------------------------------------
# Run files
# ------------------------------------------------------------------------------

# Operating point as a dict of device name to {gm ids vds}
proc otanoise::load_op {path devices} {
    set data [wrdata::read $path]
    set points {}
    set k 0
    foreach device $devices {
        set values {}
        foreach p {gm ids vds} {
            lappend values [lindex [wrdata::real $data m${k}_$p] 0]
        }
        dict set points [lindex $device 0] $values
        incr k
    }
    return $points
}

# Spectrum as a dict: freqs, total (A^2/Hz), and per device name its thermal
# and flicker PSDs. PSP splits the channel thermal noise into idid and the
# part correlated with the induced gate noise, which ngspice lists as igig.
# Below the MHz range igig reaches the output only through the drain, so the
# thermal term of a device is idid plus igig (4kT gamma gm).
proc otanoise::load_noise {path devices} {
    set data [wrdata::read $path]
    set freqs [wrdata::scale $data frequency]
    set total [lmap v [wrdata::real $data onoise_spectrum] {expr {$v * $v}}]
    set thermal {}
    set flicker {}
    foreach device $devices {
        set at [node_name $device]
        set name [lindex $device 0]
        dict set thermal $name [lmap a [wrdata::real $data onoise_${at}_idid] \
            b [wrdata::real $data onoise_${at}_igig] {expr {$a * $a + $b * $b}}]
        dict set flicker $name [lmap v [wrdata::real $data onoise_${at}_flicker] {expr {$v * $v}}]
        if {[lindex [dict get $thermal $name] 0] > 0 && !([lindex [dict get $flicker $name] 0] > 0)} {
            error "$path: $name has thermal noise but no flicker noise"
        }
    }
    return [dict create freqs $freqs total $total thermal $thermal flicker $flicker]
}

# ------------------------------------------------------------------------------
# Noise arithmetic
# ------------------------------------------------------------------------------

# Index of the sweep point nearest to f in log
proc otanoise::nearest {freqs f} {
    set best 0
    set k 0
    foreach x $freqs {
        if {abs(log($x / $f)) < abs(log([lindex $freqs $best] / $f))} {
            set best $k
        }
        incr k
    }
    if {abs(log([lindex $freqs $best] / $f)) > 0.2} {
        error "no sweep point near $f Hz ([lindex $freqs 0] to [lindex $freqs end] Hz)"
    }
    return $best
}

# Frequency at which values falls through level, interpolated in log-log, so
# a power law is met exactly. Values must start above level.
proc otanoise::falls_through {freqs values level what} {
    if {!([lindex $values 0] > $level)} {
        error "$what is below its corner at [lindex $freqs 0] Hz, so the corner is under the sweep"
    }
    for {set k 1} {$k < [llength $values]} {incr k} {
        set v1 [lindex $values $k]
        if {$v1 <= $level} {
            set v0 [lindex $values [expr {$k - 1}]]
            set f0 [lindex $freqs [expr {$k - 1}]]
            set f1 [lindex $freqs $k]
            if {$v1 > 0} {
                set fraction [expr {log($v0 / $level) / log($v0 / $v1)}]
            } else {
                set fraction [expr {($v0 - $level) / ($v0 - $v1)}]
            }
            return [expr {exp(log($f0) + $fraction * log($f1 / $f0))}]
        }
    }
    error "$what never reaches its corner below [lindex $freqs end] Hz"
}

# Thermal shares c_i from the channel terms at one sweep point. Devices
# without channel noise (the enable switches, off) get no share.
proc otanoise::shares {thermal index} {
    set sum 0.0
    dict for {name psd} $thermal {
        set value [lindex $psd $index]
        if {![string is double -strict $value] || $value < 0} {
            error "thermal noise of $name is not a PSD: '$value'"
        }
        set sum [expr {$sum + $value}]
    }
    if {!($sum > 0)} {
        error "no thermal noise at the output"
    }
    set result {}
    dict for {name psd} $thermal {
        set value [lindex $psd $index]
        if {$value > 0} {
            dict set result $name [expr {$value / $sum}]
        }
    }
    return $result
}

# fco,i of every device with a share, where its flicker term meets its
# thermal term. A device that carries no current (a closed switch at VDS = 0)
# has channel noise without flicker, so its corner lies under the sweep. It
# is then taken as 1/f from the first point, which contributes less than
# c_i times the first frequency.
proc otanoise::device_corners {freqs thermal flicker names} {
    set result {}
    foreach name $names {
        set ratio {}
        foreach t [dict get $thermal $name] f [dict get $flicker $name] {
            lappend ratio [expr {$t > 0 ? $f / $t : 0.0}]
        }
        if {[lindex $ratio 0] <= 1.0} {
            dict set result $name [expr {[lindex $freqs 0] * [lindex $ratio 0]}]
        } else {
            dict set result $name [falls_through $freqs $ratio 1.0 "flicker noise of $name"]
        }
    }
    return $result
}

proc otanoise::predict {shares corners} {
    set sum 0.0
    dict for {name c} $shares {
        if {![dict exists $corners $name]} {
            error "no corner frequency for $name"
        }
        set sum [expr {$sum + $c * [dict get $corners $name]}]
    }
    return $sum
}

# White level of a total PSD, from the lowest point and the point at white_hz
# solved as W + K/f, so the 1/f part is taken off exactly
proc otanoise::white {freqs psd white_hz} {
    set b [nearest $freqs $white_hz]
    if {$b == 0} {
        error "white level point $white_hz Hz is the first sweep point"
    }
    set fa [lindex $freqs 0]
    set fb [lindex $freqs $b]
    set sa [lindex $psd 0]
    set sb [lindex $psd $b]
    set k [expr {($sa - $sb) / (1.0 / $fa - 1.0 / $fb)}]
    set level [expr {$sb - $k / $fb}]
    if {!($level > 0) || !($k > 0)} {
        error "total spectrum has no white level at $fb Hz (white $level, 1/f coefficient $k)"
    }
    return $level
}

# Corner of the total spectrum, where its excess over the white level equals
# the white level
proc otanoise::spectrum_corner {freqs psd white} {
    set excess [lmap s $psd {expr {$s - $white}}]
    return [falls_through $freqs $excess $white "total noise"]
}

# The n largest entries of a dict, largest first
proc otanoise::largest {values n} {
    set pairs {}
    dict for {name value} $values {
        lappend pairs [list $name $value]
    }
    return [lrange [lsort -real -decreasing -index 1 [lsort -index 0 $pairs]] 0 [expr {$n - 1}]]
}

# ------------------------------------------------------------------------------
# gm/ID charts
# ------------------------------------------------------------------------------

# fco in Hz from the chart of one length at a given gm/ID and drain voltage,
# or "" when the chart does not reach that gm/ID
proc otanoise::chart_at {folder model corner l gm_id vds} {
    set data [wrdata::read [file join $folder [gmid::table_name $model $corner $l]]]
    set columns [lmap name $gmid::columns {wrdata::real $data $name}]
    set drains [lsort -real -unique [lindex $columns 0]]
    set drain [lindex $drains 0]
    foreach d $drains {
        if {abs($d - $vds) < abs($drain - $vds)} {
            set drain $d
        }
    }
    set rows {}
    foreach k [lsearch -all -exact -real [lindex $columns 0] $drain] {
        lappend rows [lmap column $columns {lindex $column $k}]
    }
    set row [gmid::at $rows $gm_id]
    return [expr {$row eq "" ? "" : 1e3 * [lindex $row 8]}]
}

# Between chart lengths fco is interpolated in log-log. Above the longest it
# is scaled as 1/L (eq. 5 at fixed current density).
proc otanoise::chart_fco {folder model corner l gm_id vds} {
    set lengths [lsort -real $gmid::lengths]
    if {$l < [lindex $lengths 0]} {
        return ""
    }
    if {$l >= [lindex $lengths end]} {
        set fco [chart_at $folder $model $corner [lindex $lengths end] $gm_id $vds]
        return [expr {$fco eq "" ? "" : $fco * [lindex $lengths end] / $l}]
    }
    foreach l0 [lrange $lengths 0 end-1] l1 [lrange $lengths 1 end] {
        if {$l >= $l0 && $l <= $l1} {
            set f0 [chart_at $folder $model $corner $l0 $gm_id $vds]
            set f1 [chart_at $folder $model $corner $l1 $gm_id $vds]
            if {$f0 eq "" || $f1 eq ""} {
                return ""
            }
            set fraction [expr {log($l / $l0) / log($l1 / $l0)}]
            return [expr {exp(log($f0) + $fraction * log($f1 / $f0))}]
        }
    }
}

# ------------------------------------------------------------------------------
# Analysis of one run
# ------------------------------------------------------------------------------

proc otanoise::analyse {folder devices} {
    variable thermal_hz
    variable white_hz
    set op [load_op [file join $folder op.txt] $devices]
    set noise [load_noise [file join $folder noise.txt] $devices]
    dict with noise {}
    set shares [shares $thermal [nearest $freqs $thermal_hz]]
    set corners [device_corners $freqs $thermal $flicker [dict keys $shares]]
    set white [white $freqs $total $white_hz]

    # channel part of the white level, the rest is resistor, gate current
    # and junction noise
    set index [nearest $freqs $thermal_hz]
    set channel 0.0
    dict for {name psd} $thermal {
        set channel [expr {$channel + [lindex $psd $index]}]
    }
    return [dict create op $op shares $shares corners $corners \
        predicted [predict $shares $corners] \
        simulated [spectrum_corner $freqs $total $white] \
        white $white channel [expr {$channel / $white}]]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc otanoise::main {argv} {
    variable cells
    variable f_per_decade
    lassign [charge::options $argv [list out build/otanoise charts build/gmid per-decade $f_per_decade]] options rest
    if {[llength $rest] > 1} {
        error "usage: otanoise.tcl ?--out folder? ?--charts folder? ?--per-decade n? ?CORNER?"
    }
    set f_per_decade [dict get $options per-decade]
    if {![string is integer -strict $f_per_decade] || $f_per_decade < 2 || $f_per_decade % 2} {
        error "--per-decade must be an even whole number of at least 2, got '$f_per_decade'"
    }
    set corner [expr {[llength $rest] ? [lindex $rest 0] : "tt"}]
    kit::corner $corner
    set out [file join [file normalize [dict get $options out]] $corner]
    set charts [file normalize [dict get $options charts]]

    set devices [concat \
        [devices [file join $cells cp_ota.spice] xota] \
        [devices [file join $cells cp_bias.spice] xbias]]
    set vbp [parse_vbp [kit::ngspice [file join $out bias] [bias_deck $corner]]]
    set folder [file join $out noise]
    kit::ngspice $folder [noise_deck $corner $vbp $devices]
    set result [analyse $folder $devices]
    dict with result {}

    # chart values for every device with a share
    set have_charts [file isfile [file join $charts [gmid::table_name sg13_lv_nmos $corner 1]]]
    set chart {}
    set covered 0.0
    set chart_sum 0.0
    foreach device $devices {
        lassign $device name model l
        if {!$have_charts || ![dict exists $shares $name]} {
            continue
        }
        # The charts start at VDS 0.3 V, so switches in triode get no value.
        lassign [dict get $op $name] gm ids vds
        if {abs($vds) < 0.1} {
            dict set chart $name ""
            continue
        }
        set value [chart_fco $charts $model $corner $l [expr {$gm / abs($ids)}] [expr {abs($vds)}]]
        dict set chart $name $value
        if {$value ne ""} {
            set covered [expr {$covered + [dict get $shares $name]}]
            set chart_sum [expr {$chart_sum + [dict get $shares $name] * $value}]
        }
    }

    set lines [list [format "# %s, inputs at %.2f V, OUT held at VBP = %.3f V" $corner $otanoise::vin $vbp]]
    lappend lines "# prediction uses fco,i from each device's own flicker and thermal terms"
    lappend lines [format "# %-14s %7s %9s %9s %7s %6s" device c_i fco_khz chart_khz gm_id l_um]
    foreach pair [largest $shares 3] {
        lassign $pair name c
        lassign [dict get $op $name] gm ids
        set l [lindex [lsearch -inline -index 0 $devices $name] 2]
        set from_chart [expr {[dict exists $chart $name] && [dict get $chart $name] ne "" ?
            [format %.1f [expr {[dict get $chart $name] / 1e3}]] : "--"}]
        lappend lines [format "# %-14s %7.4f %9.1f %9s %7.1f %6s" $name $c \
            [expr {[dict get $corners $name] / 1e3}] $from_chart [expr {$gm / abs($ids)}] $l]
    }
    if {$have_charts && $covered > 0} {
        lappend lines [format "# from the gm/ID charts: %.1f kHz over %.0f %% of the thermal share" \
            [expr {$chart_sum / $covered / 1e3}] [expr {100.0 * $covered}]]
    } else {
        lappend lines "# no gm/ID charts for $corner in $charts"
    }
    lappend lines [format "# channel thermal noise at %g Hz over the white level at %g Hz: %.3f" $otanoise::thermal_hz $otanoise::white_hz $channel]
    puts [join $lines \n]
    charge::report [list \
        fco_pred_khz [expr {$predicted / 1e3}] \
        fco_sim_khz [expr {$simulated / 1e3}] \
        fco_err_pct [expr {100.0 * ($predicted - $simulated) / $simulated}]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {otanoise::main $::argv} message]} {
        puts stderr "otanoise.tcl: $message"
        exit 1
    }
}
