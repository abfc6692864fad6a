# ==============================================================================
# gmid.test -- gm/ID, gamma and noise corner charts
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas gmid.tcl]
source [file join $cases signals.tcl]
set scratch [signals::scratch gmid]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Column of the table rows by name
proc column {rows name} {
    set index [lsearch -exact $gmid::columns $name]
    return [lmap row $rows {lindex $row $index}]
}

# One NMOS run at tt and one PMOS run at ss_hot, where a wrong temperature in
# gamma would show
set nmos_folder [file join $scratch nmos]
set pmos_folder [file join $scratch pmos]
set nmos [gmid::simulate $nmos_folder tt sg13_lv_nmos 1 0.6]
set pmos [gmid::simulate $pmos_folder ss_hot sg13_lv_pmos 1 0.3]

# ------------------------------------------------------------------------------
# Device sanity
# ------------------------------------------------------------------------------

test gmid-1.1 {NMOS in weak inversion: gm/ID 20 to 40, gamma 0.5 to 2} -body {
    set row [lindex $nmos 0]
    list [expr {[lindex $row 1] == 0.1}] [expr {[lindex $row 3] > 20 && [lindex $row 3] < 40}] \
        [expr {[lindex $row 7] > 0.5 && [lindex $row 7] < 2}]
} -result {1 1 1}

test gmid-1.2 {PMOS at ss_hot in weak inversion: gm/ID 20 to 40, gamma 0.5 to 2} -body {
    set row [lindex $pmos 0]
    list [expr {[lindex $row 3] > 20 && [lindex $row 3] < 40}] \
        [expr {[lindex $row 7] > 0.5 && [lindex $row 7] < 2}]
} -result {1 1}

test gmid-1.3 {strong inversion: gm/ID below 5, current density and VDSAT rising} -body {
    set density [column $nmos id_w_ua_um]
    set rising 1
    foreach a [lrange $density 0 end-1] b [lrange $density 1 end] {
        if {!($b > $a)} {
            set rising 0
        }
    }
    set vdsat [column $nmos vdsat_mv]
    list [expr {[lindex [column $nmos gm_id] end] < 5}] $rising \
        [expr {[lindex $vdsat end] > 2 * [lindex $vdsat 0]}]
} -result {1 1 1}

# The model reports its own white noise (sid) and flicker noise at 1 Hz (sfl).
# gamma and fco from .noise must agree with them, which catches a lost square,
# a factor of 2 or a wrong temperature.
proc agreement {folder corner} {
    set kelvin [expr {[dict get [kit::corner $corner] temp] + 273.15}]
    set worst_gamma 0.0
    set worst_fco 0.0
    foreach point [gmid::load $folder [gmid::gate_list]] {
        dict with point {}
        set expected [expr {$sid / (4.0 * $gmid::boltzmann * $kelvin * $gm)}]
        set got [gmid::gamma $white $gm $kelvin]
        set worst_gamma [expr {max($worst_gamma, abs($got / $expected - 1.0))}]
        set worst_fco [expr {max($worst_fco, abs($fco / ($sfl / $sid) - 1.0))}]
    }
    return [list $worst_gamma $worst_fco]
}

test gmid-1.4 {NMOS gamma and fco agree with the model's own noise} -body {
    lassign [agreement $nmos_folder tt] gamma fco
    list [expr {$gamma < 0.03}] [expr {$fco < 0.05}]
} -result {1 1}

test gmid-1.5 {PMOS at ss_hot gamma and fco agree with the model's own noise} -body {
    lassign [agreement $pmos_folder ss_hot] gamma fco
    list [expr {$gamma < 0.03}] [expr {$fco < 0.05}]
} -result {1 1}

test gmid-1.6 {unknown corner fails} -body {
    gmid::deck nokit sg13_lv_nmos 1 0.6 [gmid::gate_list]
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test gmid-1.7 {unknown device fails} -body {
    gmid::deck tt sg13_lv_xmos 1 0.6 [gmid::gate_list]
} -returnCodes error -match glob -result {unknown device*}

# ------------------------------------------------------------------------------
# Noise figures on a known spectrum
# ------------------------------------------------------------------------------

# S = w (1 + fc/f) plus a rise as f^2 above 1 GHz
proc spectrum {w fc} {
    set freqs [signals::decades 1 1e10 10]
    set psd [lmap f $freqs {expr {$w * (1.0 + $fc / $f) + $w * ($f / 3e9) ** 2}}]
    return [list $freqs $psd]
}

test gmid-2.1 {white level and corner of a known spectrum} -body {
    lassign [spectrum 2e-24 12.3e3] freqs psd
    set w [gmid::white $freqs $psd]
    list [near $w 2e-24 [expr {0.005 * 2e-24}]] \
        [near [gmid::corner_frequency $freqs $psd $w] 12.3e3 [expr {0.02 * 12.3e3}]]
} -result {1 1}

test gmid-2.2 {gamma of a known white level} -body {
    # 4kT gm at 300 K and 1 mS is 1.6568e-23 A^2/Hz
    near [gmid::gamma [expr {0.75 * 4 * 1.380649e-23 * 300.0 * 1e-3}] 1e-3 300.0] 0.75 1e-9
} -result 1

test gmid-2.3 {corner below the sweep fails} -body {
    lassign [spectrum 2e-24 0.2] freqs psd
    gmid::corner_frequency $freqs $psd [gmid::white $freqs $psd]
} -returnCodes error -match glob -result {*fco is out of the sweep}

test gmid-2.4 {spectrum without a white floor fails} -body {
    set freqs [signals::decades 1 1e10 10]
    set psd [lmap f $freqs {expr {1e-16 / $f}}]
    gmid::white $freqs $psd
} -returnCodes error -match glob -result {*no white floor*}

# ------------------------------------------------------------------------------
# Interpolation at a given gm/ID
# ------------------------------------------------------------------------------

# vds vgs id_w gm_id gm_gds ft vdsat gamma fco, with gm/ID peaking at 27
set rows {
    {0.6 0.10 0.01 25 50 0.01 100 0.6 1}
    {0.6 0.20 0.10 27 40 0.10 110 0.6 10}
    {0.6 0.30 1.00 24 30 1.00 120 0.7 100}
    {0.6 0.40 10.0 16 20 10.0 140 0.8 1000}
    {0.6 0.50 100. 8  10 100. 200 0.9 10000}
}

test gmid-3.1 {midway in gm/ID, log for density, fT and fco} -body {
    lmap value [gmid::at $rows 12] {format %.6g $value}
} -result {0.6 0.45 31.6228 12 15 31.6228 170 0.85 3162.28}

test gmid-3.2 {on the strong side of the peak} -body {
    format %.6g [lindex [gmid::at $rows 25.5] 1]
} -result 0.25

test gmid-3.3 {gm/ID above the peak is not reached} -body {
    gmid::at $rows 30
} -result {}

test gmid-3.4 {table reads back with its column names} -body {
    set path [file join $scratch table.txt]
    gmid::write_table $path $nmos
    set data [wrdata::read $path]
    list [expr {[dict get $data names] eq $gmid::columns}] [expr {[dict get $data rows] == [llength $nmos]}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Bad run folders
# ------------------------------------------------------------------------------

proc broken {name} {
    set folder [file join $::scratch $name]
    file copy -force $::nmos_folder $folder
    return $folder
}

test gmid-4.1 {missing operating point file fails} -body {
    set folder [broken missing]
    file delete [file join $folder op.txt]
    gmid::load $folder [gmid::gate_list]
} -returnCodes error -match glob -result {*op.txt: no such file}

test gmid-4.2 {missing noise file fails} -body {
    set folder [broken short]
    file delete [file join $folder noise_55.txt]
    gmid::load $folder [gmid::gate_list]
} -returnCodes error -match glob -result {*noise_55.txt: no such file}

test gmid-4.3 {missing column fails} -body {
    set folder [broken column]
    set path [file join $folder op.txt]
    signals::rename_column $path $path sid sidx
    gmid::load $folder [gmid::gate_list]
} -returnCodes error -match glob -result {*no column 'sid'*}

test gmid-4.4 {garbled line in a noise spectrum fails} -body {
    set folder [broken garbled]
    set path [file join $folder noise_3.txt]
    signals::replace_line $path $path 20 " 1.0e2 2.0e-12 3.0e-12"
    gmid::load $folder [gmid::gate_list]
} -returnCodes error -match glob -result {*noise_3.txt:20: 3 fields, header has 2}

test gmid-4.5 {gate sweep that does not match fails} -body {
    gmid::load $nmos_folder [lrange [gmid::gate_list] 1 end]
} -returnCodes error -match glob -result {*56 points, expected 55*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test gmid-5.1 {command line fails on an unknown corner and prints no table} -body {
    lassign [signals::run [file join $root meas gmid.tcl] $scratch \
        --out [file join $scratch out] --corners nokit] status output errors
    list $status $output [string match {gmid.tcl: unknown corner 'nokit'*} $errors]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
