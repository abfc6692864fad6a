# ==============================================================================
# otanoise.test -- servo OTA noise corner, predicted and simulated
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas otanoise.tcl]
source [file join $cases signals.tcl]
set scratch [signals::scratch otanoise]

proc near {a b relative} {
    expr {abs($a - $b) <= $relative * abs($b)}
}

# ------------------------------------------------------------------------------
# Synthetic run folders
# ------------------------------------------------------------------------------

# Three devices with thermal shares 0.5, 0.375 and 0.125 and corners of 100,
# 20 and 300 kHz, so fco,OTA = 50 + 7.5 + 37.5 = 95 kHz. A factor of 2 on any
# term or two weights swapped gives a different sum.
set devices {
    {xota.xa sg13_lv_nmos 1}
    {xota.xb sg13_lv_pmos 2}
    {xota.xc sg13_lv_nmos 0.5}
}
set known_thermal {4e-24 3e-24 1e-24}
set known_corners {100e3 20e3 300e3}

# Writes op.txt and noise.txt as the noise deck does, with densities in
# A/rtHz. Each thermal term is split 0.8 to idid and 0.2 to igig. The total
# adds white noise of other sources, given as a share of the channel noise.
proc synthetic {folder devices thermal corners {other 0.0} {per 20}} {
    file mkdir $folder
    set names {}
    set row {}
    set k 0
    foreach device $devices {
        lappend names m${k}_gm m${k}_ids m${k}_vds
        lappend row 1e-4 1e-5 0.3
        incr k
    }
    signals::write [file join $folder op.txt] [list vdd {*}$names] [list [list 1.2 {*}$row]]

    set names {frequency onoise_spectrum}
    foreach device $devices {
        set at [otanoise::node_name $device]
        lappend names onoise_${at}_idid onoise_${at}_igig onoise_${at}_flicker
    }
    set channel [tcl::mathop::+ {*}$thermal]
    set rows {}
    foreach f [signals::decades 1 1e8 $per] {
        set total [expr {$other * $channel}]
        set row {}
        foreach t $thermal fc $corners {
            set flicker [expr {$t * $fc / $f}]
            set total [expr {$total + $t + $flicker}]
            lappend row [expr {sqrt(0.8 * $t)}] [expr {sqrt(0.2 * $t)}] [expr {sqrt($flicker)}]
        }
        lappend rows [list $f [expr {sqrt($total)}] {*}$row]
    }
    signals::write [file join $folder noise.txt] $names $rows
    return $folder
}

set plain [synthetic [file join $scratch plain] $devices $known_thermal $known_corners]

# ------------------------------------------------------------------------------
# Weighted sum
# ------------------------------------------------------------------------------

test otanoise-1.1 {thermal shares of known devices} -body {
    set noise [otanoise::load_noise [file join $plain noise.txt] $devices]
    set shares [otanoise::shares [dict get $noise thermal] 0]
    lmap name {xota.xa xota.xb xota.xc} {format %.6f [dict get $shares $name]}
} -result {0.500000 0.375000 0.125000}

test otanoise-1.2 {device corners where flicker meets thermal} -body {
    set noise [otanoise::load_noise [file join $plain noise.txt] $devices]
    dict with noise {}
    set found [otanoise::device_corners $freqs $thermal $flicker {xota.xa xota.xb xota.xc}]
    lmap name {xota.xa xota.xb xota.xc} {format %.1f [dict get $found $name]}
} -result {100000.0 20000.0 300000.0}

test otanoise-1.3 {weighted sum of a whole synthetic run is 95 kHz} -body {
    set result [otanoise::analyse $plain $devices]
    list [near [dict get $result predicted] 95e3 1e-6] [near [dict get $result simulated] 95e3 1e-6]
} -result {1 1}

test otanoise-1.4 {sum with swapped weights or a doubled corner is not 95 kHz} -body {
    set shares {xota.xa 0.375 xota.xb 0.5 xota.xc 0.125}
    set swapped [otanoise::predict $shares {xota.xa 100e3 xota.xb 20e3 xota.xc 300e3}]
    set doubled [otanoise::predict {xota.xa 0.5 xota.xb 0.375 xota.xc 0.125} \
        {xota.xa 200e3 xota.xb 20e3 xota.xc 300e3}]
    list [format %.1f $swapped] [format %.1f $doubled]
} -result {85000.0 145000.0}

test otanoise-1.5 {white noise of other sources lowers the simulated corner only} -body {
    set folder [synthetic [file join $scratch other] $devices $known_thermal $known_corners 0.25]
    set result [otanoise::analyse $folder $devices]
    list [near [dict get $result predicted] 95e3 1e-6] [near [dict get $result simulated] 76e3 1e-6] \
        [format %.4f [dict get $result channel]]
} -result {1 1 0.8000}

# A closed switch at VDS = 0 keeps a trace of flicker noise, here a corner of
# 1 mHz, far under the sweep.
test otanoise-1.6 {device without current gets a corner under the sweep} -body {
    set folder [synthetic [file join $scratch switch] $devices $known_thermal {100e3 20e3 1e-3}]
    set result [otanoise::analyse $folder $devices]
    list [near [dict get $result corners xota.xc] 1e-3 1e-6] [near [dict get $result predicted] 57.5e3 1e-6]
} -result {1 1}

test otanoise-1.7 {device with no channel noise gets no share} -body {
    set shares [otanoise::shares {xota.xa {2.0} xota.xoff {0.0} xota.xb {6.0}} 0]
    list [dict keys $shares] [dict get $shares xota.xb]
} -result {{xota.xa xota.xb} 0.75}

test otanoise-1.8 {missing corner of a device with a share fails} -body {
    otanoise::predict {xota.xa 0.5 xota.xb 0.5} {xota.xa 1e3}
} -returnCodes error -result {no corner frequency for xota.xb}

# ------------------------------------------------------------------------------
# Largest shares
# ------------------------------------------------------------------------------

test otanoise-2.1 {largest three, largest first} -body {
    otanoise::largest {xa 0.10 xb 0.40 xc 0.05 xd 0.25 xe 0.20} 3
} -result {{xb 0.40} {xd 0.25} {xe 0.20}}

test otanoise-2.2 {largest three, given in the other order} -body {
    otanoise::largest {xe 0.20 xd 0.25 xc 0.05 xb 0.40 xa 0.10} 3
} -result {{xb 0.40} {xd 0.25} {xe 0.20}}

test otanoise-2.3 {largest of fewer than three} -body {
    otanoise::largest {xb 0.3 xa 0.7} 3
} -result {{xa 0.7} {xb 0.3}}

# ------------------------------------------------------------------------------
# Spectrum corner
# ------------------------------------------------------------------------------

# S = w (1 + fc/f), rolled off above the given frequency, which the white
# level must not see
proc spectrum {w fc {per 10} {pole 3e7}} {
    set freqs [signals::decades 1 1e8 $per]
    set psd [lmap f $freqs {expr {$w * (1.0 + $fc / $f) / (1.0 + ($f / $pole) ** 2)}}]
    return [list $freqs $psd]
}

test otanoise-3.1 {corner of white plus 1/f within 1 %} -body {
    lassign [spectrum 2e-23 12.3e3] freqs psd
    set w [otanoise::white $freqs $psd 300e3]
    list [near $w 2e-23 0.01] [near [otanoise::spectrum_corner $freqs $psd $w] 12.3e3 0.01]
} -result {1 1}

test otanoise-3.2 {corner between sweep points at 5 points a decade} -body {
    lassign [spectrum 3e-22 187e3 5] freqs psd
    near [otanoise::spectrum_corner $freqs $psd [otanoise::white $freqs $psd 300e3]] 187e3 0.01
} -result 1

test otanoise-3.3 {corner under the sweep fails} -body {
    lassign [spectrum 2e-23 0.2] freqs psd
    otanoise::spectrum_corner $freqs $psd [otanoise::white $freqs $psd 300e3]
} -returnCodes error -match glob -result {total noise is below its corner at 1.0 Hz*}

test otanoise-3.4 {corner above the sweep fails} -body {
    lassign [spectrum 2e-23 1e9 10 1e30] freqs psd
    otanoise::spectrum_corner $freqs $psd [otanoise::white $freqs $psd 300e3]
} -returnCodes error -match glob -result {total noise never reaches its corner below 1*}

test otanoise-3.5 {spectrum without a white level fails} -body {
    set freqs [signals::decades 1 1e8 10]
    set psd [lmap f $freqs {expr {1e-16 / $f ** 1.5}}]
    otanoise::white $freqs $psd 300e3
} -returnCodes error -match glob -result {total spectrum has no white level*}

test otanoise-3.6 {white level point off the sweep fails} -body {
    lassign [spectrum 2e-23 12.3e3] freqs psd
    otanoise::white $freqs $psd 1e9
} -returnCodes error -match glob -result {no sweep point near 1e9 Hz*}

test otanoise-3.7 {device whose flicker never meets its thermal noise fails} -body {
    set freqs [signals::decades 1 1e8 10]
    set thermal [dict create xota.xa [lmap f $freqs {expr {1e-24}}]]
    set flicker [dict create xota.xa [lmap f $freqs {expr {1e-24 * 1e9 / $f}}]]
    otanoise::device_corners $freqs $thermal $flicker xota.xa
} -returnCodes error -match glob -result {flicker noise of xota.xa never reaches its corner*}

# ------------------------------------------------------------------------------
# Real ngspice output
# ------------------------------------------------------------------------------

# The case files are op.txt and noise.txt of a tt run at 2 points a decade,
# with one line of origin on top. The device list is taken from the header,
# in the order the deck wrote it.
proc real_case {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach part {op noise} {
        set f [open [file join $::cases otanoise_tt_$part.txt] r]
        set lines [split [read $f] \n]
        close $f
        set f [open [file join $folder $part.txt] w]
        puts -nonewline $f [join [lrange $lines 1 end] \n]
        close $f
    }
    return $folder
}

proc case_devices {folder} {
    set f [open [file join $folder noise.txt] r]
    gets $f header
    close $f
    set devices {}
    foreach name [regexp -all -inline {\S+} $header] {
        if {[regexp {^onoise_n\.(\S+)\.n(sg13_lv_[np]mos)_idid$} $name -> device model]} {
            lappend devices [list $device $model 1]
        }
    }
    return $devices
}

set real [real_case real]
set real_devices [case_devices $real]

test otanoise-4.1 {real run: every device of both cells is read} -body {
    list [llength $real_devices] \
        [llength [otanoise::devices [file join $root cells cp_ota.spice] xota]] \
        [llength [otanoise::devices [file join $root cells cp_bias.spice] xbias]]
} -result {75 46 29}

test otanoise-4.2 {real run: shares sum to one, folded-cascode top source largest} -body {
    set result [otanoise::analyse $real $real_devices]
    set sum [tcl::mathop::+ {*}[dict values [dict get $result shares]]]
    list [near $sum 1.0 1e-9] [lindex [otanoise::largest [dict get $result shares] 1] 0 0]
} -result {1 xota.xtop2}

test otanoise-4.3 {real run: predicted and simulated corners of that run} -body {
    set result [otanoise::analyse $real $real_devices]
    list [format %.1f [expr {[dict get $result predicted] / 1e3}]] \
        [format %.1f [expr {[dict get $result simulated] / 1e3}]] \
        [expr {[dict get $result channel] > 0.99 && [dict get $result channel] < 1.01}]
} -result {134.5 134.4 1}

test otanoise-4.4 {real run: operating point of an input device} -body {
    set result [otanoise::analyse $real $real_devices]
    lassign [dict get $result op xota.xinp2] gm ids vds
    set gm_id [expr {$gm / abs($ids)}]
    list [expr {abs($vds) > 0.3}] [expr {$gm_id > 15 && $gm_id < 30}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

proc broken {name} {
    set folder [file join $::scratch $name]
    file copy -force $::real $folder
    return $folder
}

test otanoise-5.1 {missing operating point fails} -body {
    set folder [broken no_op]
    file delete [file join $folder op.txt]
    otanoise::analyse $folder $real_devices
} -returnCodes error -match glob -result {*op.txt: no such file}

test otanoise-5.2 {missing spectrum fails} -body {
    set folder [broken no_noise]
    file delete [file join $folder noise.txt]
    otanoise::analyse $folder $real_devices
} -returnCodes error -match glob -result {*noise.txt: no such file}

test otanoise-5.3 {garbled spectrum line fails} -body {
    set folder [broken garbled]
    set path [file join $folder noise.txt]
    signals::replace_line $path $path 5 " 1.0e2 2.0e-12 3.0e-12"
    otanoise::analyse $folder $real_devices
} -returnCodes error -match glob -result {*noise.txt:5: 3 fields, header has *}

test otanoise-5.4 {device missing from the spectrum fails} -body {
    set folder [broken column]
    set path [file join $folder noise.txt]
    signals::rename_column $path $path onoise_n.xota.xinp2.nsg13_lv_pmos_idid renamed
    otanoise::analyse $folder $real_devices
} -returnCodes error -match glob -result {*no column 'onoise_n.xota.xinp2.nsg13_lv_pmos_idid'*}

test otanoise-5.5 {NaN in the operating point fails} -body {
    set folder [broken nan]
    set path [file join $folder op.txt]
    set f [open $path r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    signals::replace_line $path $path 2 [regsub {\S+\s*$} [lindex $lines 1] nan]
    otanoise::analyse $folder $real_devices
} -returnCodes error -match glob -result {*op.txt:2: not a finite number: 'nan'}

test otanoise-5.6 {device with thermal noise and no flicker fails} -body {
    set folder [file join $scratch no_flicker]
    synthetic $folder $devices $known_thermal $known_corners
    set path [file join $folder noise.txt]
    signals::rename_column $path $path onoise_n.xota.xb.nsg13_lv_pmos_flicker old
    set data [wrdata::read $path]
    set rows {}
    set names [dict get $data names]
    for {set k 0} {$k < [dict get $data rows]} {incr k} {
        set row [lmap column [dict get $data columns] {lindex $column $k}]
        lappend row 0.0
        lappend rows $row
    }
    signals::write $path [list {*}$names onoise_n.xota.xb.nsg13_lv_pmos_flicker] $rows
    otanoise::load_noise $path $devices
} -returnCodes error -match glob -result {*xota.xb has thermal noise but no flicker noise}

test otanoise-5.7 {bias log without VBP fails} -body {
    otanoise::parse_vbp "Circuit: * servo OTA noise\nNo. of Data Rows : 1\n"
} -returnCodes error -result {no VBP in the bias run}

test otanoise-5.8 {VBP out of range fails} -body {
    otanoise::parse_vbp "vbp_v = 1.2500000000e+00\n"
} -returnCodes error -match glob -result {VBP of 1.25* V is outside 0.2 to 1.2 V}

test otanoise-5.9 {VBP read from a bias log} -body {
    otanoise::parse_vbp "No. of Data Rows : 1\nvbp_v = 7.4936435540e-01\n"
} -result 7.4936435540e-01

test otanoise-5.10 {cell file without devices or lengths fails} -body {
    set path [file join $scratch empty.spice]
    set f [open $path w]
    puts $f ".subckt empty a b\nr1 a b 1k\n.ends empty"
    close $f
    set path2 [file join $scratch nol.spice]
    set f [open $path2 w]
    puts $f ".subckt nol a b\nxm1 a b 0 0 sg13_lv_nmos w=1u\n.ends nol"
    close $f
    list [catch {otanoise::devices $path xe} one] $one [catch {otanoise::devices $path2 xn} two] $two
} -match glob -result {1 {*empty.spice: no sg13_lv devices} 1 {*nol.spice: no length in um for xm1}}

# ------------------------------------------------------------------------------
# Decks and command line
# ------------------------------------------------------------------------------

test otanoise-6.1 {noise deck holds OUT at VBP and reads every device} -body {
    set ota [otanoise::devices [file join $root cells cp_ota.spice] xota]
    set deck [otanoise::noise_deck tt 0.7494 $ota]
    list [regexp -line {^vout\s+out\s+0\s+dc 0.7494$} $deck] [regexp -line {^hout\s+nout 0 vout 1$} $deck] \
        [regexp {onoise_n.xota.xinp2.nsg13_lv_pmos_igig} $deck] \
        [regexp {let m[0-9]+_gm = @n.xota.xinn1.nsg13_lv_nmos\[gm\]} $deck]
} -result {1 1 1 1}

test otanoise-6.2 {command line fails on an unknown corner and prints no figures} -body {
    lassign [signals::run [file join $root meas otanoise.tcl] $scratch \
        --out [file join $scratch out] nokit] status output errors
    list $status $output [string match {otanoise.tcl: unknown corner 'nokit'*} $errors]
} -result {1 {} 1}

test otanoise-6.3 {command line fails on an odd sweep density} -body {
    lassign [signals::run [file join $root meas otanoise.tcl] $scratch \
        --out [file join $scratch out] --per-decade 3 tt] status output errors
    list $status $output $errors
} -result {1 {} {otanoise.tcl: --per-decade must be an even whole number of at least 2, got '3'}}

file delete -force $scratch
cleanupTests
