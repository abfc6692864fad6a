# ==============================================================================
# cp_core.tcl -- Magic layout of the charge-pump core
# ==============================================================================
# Coordinates are in um. Every device row is placed by its diffusion bottom y.
# Metal2 is the device stripes, metal3 the row buses and gate lines, metal4
# the vertical trunks between rows.

set build build/layout
file mkdir $build
load cp_core -silent
set vias {}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} {format %.3fum $value}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Vias are painted after all metal, so no later metal paint lands on a cut.
proc via {layer x0 y0 x1 y1} {
    lappend ::vias [list $layer $x0 $y0 $x1 $y1]
}

# Offsets of the kit generator: stripe pitch l + 0.38, n-well 0.46 beyond the
# outer stripe, and the cell's lower edge 0.31 (n-well) or 0.37 (poly) below
# the diffusion.
proc mos {name type w l nf cx bottom} {
    set pitch [expr {$l + 0.38}]
    if {$type eq "pmos"} {
        set half [expr {$nf * $pitch / 2 + 0.46}]
        set y0 [expr {$bottom - 0.31}]
        set side {botc 0}
    } else {
        set half [expr {$nf * $pitch / 2 + 0.15}]
        set y0 [expr {$bottom - 0.37}]
        set side {topc 0}
    }
    box [um [expr {$cx - $half}]] [um $y0] [um [expr {$cx - $half}]] [um $y0]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        conn_gates 1 viagate 0 {*}$side
}

proc stripe {cx l nf index} {
    expr {$cx + ($index - $nf / 2.0) * ($l + 0.38)}
}

# Via2 from a device stripe into the lower half of a bus, so via3 to a trunk
# can sit in the upper half at any x.
proc tap {x bus} {
    lassign $bus bottom top
    via via2 [expr {$x - 0.1}] [expr {$bottom + 0.1}] \
        [expr {$x + 0.1}] [expr {($bottom + $top) / 2 - 0.2}]
}

proc trunk_tap {x bus} {
    lassign $bus bottom top
    set low [expr {$top - $bottom > 1 ? ($bottom + $top) / 2 + 0.2 : $bottom + 0.1}]
    via via3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {$top - 0.1}]
}

proc trunk {x y0 y1} {
    rect m4 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1
}

# Gate bar to gate line: metal1 neck, via1, metal2 riser, via2. Direction 1
# leaves a top bar upwards, -1 a bottom bar downwards.
proc gate_tap {x bar line direction} {
    lassign $line low high
    set neck [expr {$bar + 0.9 * $direction}]
    set pad [expr {$bar + 1.5 * $direction}]
    set end [expr {$direction > 0 ? $high : $low}]
    rect m1 [expr {$x - 0.15}] $bar [expr {$x + 0.15}] $neck
    rect m1 [expr {$x - 0.3}] $neck [expr {$x + 0.3}] $pad
    rect m2 [expr {$x - 0.3}] $neck [expr {$x + 0.3}] $end
    via via1 [expr {$x - 0.2}] [expr {$neck + 0.1 * $direction}] \
        [expr {$x + 0.2}] [expr {$pad - 0.1 * $direction}]
    via via2 [expr {$x - 0.2}] [expr {$low + 0.1}] [expr {$x + 0.2}] [expr {$high - 0.1}]
}

# Substrate or well tie at height y from x0 to x1, as the kit's subconn_draw
# but with 0.5 um of metal1, to keep the strip resistance down.
proc tie {contact diffusion x0 x1 y} {
    rect $contact $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    rect $diffusion [expr {$x0 - 0.07}] [expr {$y - 0.15}] [expr {$x1 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x0 - 0.05}] [expr {$y - 0.25}] [expr {$x1 + 0.05}] [expr {$y + 0.25}]
}

# Via stack from a tie or ring at (x, y) to the metal4 above it
proc stack {x y} {
    foreach layer {m1 m2 m3} {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    foreach layer {via1 via2 via3} {
        via $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Ring side to a metal4 trunk at x, stepping away from the ring.
proc ring_tap {x ring direction} {
    set step [list 0.5 0.9 1.1 1.5 1.7 2.1]
    foreach layer {m1 m2 m3} lower {-0.08 0.4 1.0} upper {1.0 1.6 2.2} {
        set a [expr {$ring + $lower * $direction}]
        set b [expr {$ring + $upper * $direction}]
        rect $layer [expr {$x - 0.3}] [expr {min($a, $b)}] [expr {$x + 0.3}] [expr {max($a, $b)}]
    }
    foreach layer {via1 via2 via3} {lower upper} $step {
        set a [expr {$ring + $lower * $direction}]
        set b [expr {$ring + $upper * $direction}]
        via $layer [expr {$x - 0.2}] [expr {min($a, $b)}] [expr {$x + 0.2}] [expr {max($a, $b)}]
    }
}

# Buses of a row, bottom to top, evenly over the stripe height.
proc buses {bottom w count} {
    set height [expr {($w - 0.2 - 0.6 * ($count - 1)) / $count}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set low [expr {$bottom + 0.1 + $k * ($height + 0.6)}]
        lappend result [list $low [expr {$low + $height}]]
    }
    return $result
}

# Gate line k beside a row, above a top bar or below a bottom bar.
proc gate_line {edge direction k} {
    set near [expr {$edge + (1.5 + 1.1 * $k) * $direction}]
    set far [expr {$near + 0.6 * $direction}]
    list [expr {min($near, $far)}] [expr {max($near, $far)}]
}

proc hline {layer span line} {
    rect $layer [lindex $span 0] [lindex $line 0] [lindex $span 1] [lindex $line 1]
}

# ------------------------------------------------------------------------------
# Matched row
# ------------------------------------------------------------------------------
# A row of two-finger units from a pattern of A (main), B (replica) and the
# dummies D and E. Outer and middle stripes go to the buses named in nets, a
# dict of each letter to {outer middle}. Dummies tie every stripe and the
# gate to their outer net.
proc row {group type w l pattern pitch bottom nets busmap} {
    set count [string length $pattern]
    set top [expr {$bottom + $w}]
    set bar [expr {$type eq "pmos" ? $top + 0.14 : $bottom - 0.14}]
    set barfar [expr {$type eq "pmos" ? $top + 0.30 : $bottom - 0.30}]
    set stripe_end [expr {$type eq "pmos" ? $top - 0.2 : $bottom + 0.2}]
    set first ""
    for {set slot 0} {$slot < $count} {incr slot} {
        set letter [string index $pattern $slot]
        set role [dict get {A main B replica D dummy E dummy} $letter]
        set cx [expr {($slot - ($count - 1) / 2.0) * $pitch}]
        mos ${group}_${role}_[expr {int($bottom)}]_$slot $type $w $l 2 $cx $bottom
        lassign [dict get $nets $letter] outer middle
        foreach index {0 1 2} net [list $outer $middle $outer] {
            tap [stripe $cx $l 2 $index] [dict get $busmap $net]
        }
        if {$letter in {D E}} {
            set x [stripe $cx $l 2 [expr {$slot ? 2 : 0}]]
            rect m1 [expr {$x - 0.15}] [expr {min($stripe_end, $barfar)}] \
                [expr {$x + 0.15}] [expr {max($stripe_end, $barfar)}]
            continue
        }
        if {$first eq ""} {set first [stripe $cx $l 2 0]}
        set last [stripe $cx $l 2 2]
    }
    rect m1 $first [expr {min($bar, $barfar)}] $last [expr {max($bar, $barfar)}]
    return [list $first $last $bar]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set nsource2    0.0
set nsource1   16.0
set ncascode   32.0
set nsteer     54.9
set psteer     67.9
set pcascode   84.8
set psource2   96.8
set psource1  108.8

set trunk_x {
    VDD  -1.0  VSS   1.0
    psd  -3.0  rpsd  3.0  nsd  -3.0  rnsd  3.0
    pcd -20.5  ncd -22.0  rpcd -23.5  rncd -25.0
    VBP -11.0  VBN -11.0
    UPN  21.8  UPD  24.2  DNO  26.6  DND  29.0
}
# VSS shield trunks beside every gate trunk
set shield_x {20.6 23.0 25.4 27.8 30.2}

# Tap rings, drawn by the kit from their centre lines
lassign {-43.5 -4.5 43.5 60.4} pleft pbottom pright ptop
lassign {-56.5 66.4 56.5 120.3} nleft nbottom nright ntop
set ring_side [dict create VSS $pright VDD $nright]

# ------------------------------------------------------------------------------
# Source rows
# ------------------------------------------------------------------------------
# Two rows per source, each with a shorted dummy at both ends. Sources drain
# on the middle stripe, cascodes share the middle stripe as their drain, so
# the main and replica drains see the same diffusion on both devices. The
# supply bus runs out to both sides of the tap ring and straps them.

proc source_rows {group type w l pitch rows rail main replica direction gate_span bus_span gate_trunk} {
    global trunk_x ring_side
    set nets [dict create A [list $rail $main] B [list $rail $replica] D [list $rail $rail]]
    set lines {}
    foreach {bottom pattern} $rows {
        lassign [buses $bottom $w 3] drain supply replica_drain
        set span [row $group $type $w $l $pattern $pitch $bottom $nets \
            [dict create $main $drain $rail $supply $replica $replica_drain]]
        set edge [expr {$direction > 0 ? $bottom + $w : $bottom}]
        set line [gate_line $edge $direction 0]
        gate_tap 0 [lindex $span 2] $line $direction
        hline m3 [list -$gate_span $gate_span] $line
        foreach bus [list $drain $supply $replica_drain] net [list $main $rail $replica] {
            set reach [expr {$net eq $rail ? [dict get $ring_side $rail] : $bus_span}]
            hline m3 [list -$reach $reach] $bus
            trunk_tap [dict get $trunk_x $net] $bus
        }
        trunk_tap [dict get $trunk_x $gate_trunk] $line
        dict set lines $bottom [list $drain $supply $replica_drain $line]
    }
    return $lines
}

# P sources
array set pline [source_rows psource pmos 8 0.6 3.6 \
    [list $psource1 DABBAABBAABD $psource2 DBAABBAABBAD] VDD psd rpsd 1 19.0 21.2 VBP]

# ------------------------------------------------------------------------------
# P cascodes
# ------------------------------------------------------------------------------

# A shorted dummy at each end, the left one on psd and the right one on
# rpsd, so both source nodes carry one dummy.
set pattern D[string repeat ABBA 10]E
lassign [buses $pcascode 8 4] pcd psd rpsd rpcd
set span [row pcascode pmos 8 0.4 $pattern 2.6 $pcascode \
    {A {psd pcd} B {rpsd rpcd} D {psd psd} E {rpsd rpsd}} \
    [dict create pcd $pcd psd $psd rpsd $rpsd rpcd $rpcd]]
set vcp_line [gate_line [expr {$pcascode + 8}] 1 0]
gate_tap 0 [lindex $span 2] $vcp_line 1
hline m3 {-51.0 51.0} $vcp_line
foreach net {pcd psd rpsd rpcd} {
    hline m3 {-54.4 54.4} [set $net]
    trunk_tap [dict get $trunk_x $net] [set $net]
}
set pcascode_bus [list $pcd $psd $rpsd $rpcd]

# ------------------------------------------------------------------------------
# N sources
# ------------------------------------------------------------------------------

array set nline [source_rows nsource nmos 12 2.5 7.0 \
    [list $nsource1 DABBAABBAABD $nsource2 DBAABBAABBAD] VSS nsd rnsd -1 38.0 41.8 VBN]

# ------------------------------------------------------------------------------
# N cascodes
# ------------------------------------------------------------------------------

set pattern D[string repeat ABBA 5]E
lassign [buses $ncascode 10 4] ncd nsd rnsd rncd
set span [row ncascode nmos 10 0.5 $pattern 2.6 $ncascode \
    {A {nsd ncd} B {rnsd rncd} D {nsd nsd} E {rnsd rnsd}} \
    [dict create ncd $ncd nsd $nsd rnsd $rnsd rncd $rncd]]
set vcn_line [gate_line $ncascode -1 0]
gate_tap 0 [lindex $span 2] $vcn_line -1
hline m3 {-25.0 25.0} $vcn_line
foreach net {ncd nsd rnsd rncd} {
    hline m3 {-28.5 28.5} [set $net]
    trunk_tap [dict get $trunk_x $net] [set $net]
}
set ncascode_bus [list $ncd $nsd $rnsd $rncd]

# ------------------------------------------------------------------------------
# Steering and replica gates
# ------------------------------------------------------------------------------
# One transmission gate a column, PMOS over NMOS. Even stripes carry the
# switched node, odd stripes the cascode drain. The NMOS stripes line up with
# PMOS stripes 2 to 6 and run straight through the rail channel to them.

set columns {
    -16.25 replica REP rpcd VSS VDD
     -9.75 main    DUM pcd  UPD UPN
     -3.25 main    OUT pcd  UPN UPD
      3.25 main    OUT ncd  DND DNO
      9.75 main    DUM ncd  DNO DND
     16.25 replica REP rncd VSS VDD
}
# Drain trunks sit on the left and gate trunks on the right. Drain rails end
# short of the gate trunks and gate lines short of the drain trunks, to keep
# the gate edges off pcd and ncd.
# OUT and DUM span the four steering columns alone, to keep their load small.
set rails {ncd 18.5 rncd 18.5 REP 18.5 DUM 12.2 OUT 12.2 rpcd 18.5 pcd 18.5}
set k 0
foreach {net reach} $rails {
    set rail($net) [list [expr {$nsteer + 4.8 + 1.1 * $k}] [expr {$nsteer + 5.4 + 1.1 * $k}]]
    set start [expr {[dict exists $trunk_x $net] ? [dict get $trunk_x $net] - 0.4 : -$reach}]
    hline m3 [list $start $reach] $rail($net)
    incr k
}

# Every gate line runs between two supply shields, VSS above the gates and
# VDD below. Track k ends at trunk k counted from the inside, so no trunk
# crosses a line. A gate line starts later as its trunk moves out, to give
# all four the same length (DND just covers the gate tap at -9.75).
set gate_order {UPN UPD DNO DND}
for {set k 0} {$k < 9} {incr k} {
    set top [gate_line [expr {$psteer + 4}] 1 $k]
    set bottom [gate_line $nsteer -1 $k]
    set start -17.5
    if {$k % 2} {
        set net [lindex $gate_order [expr {$k / 2}]]
        set end [dict get $trunk_x $net]
        set start [expr {$end - 39.3}]
        set top_line($net) $top
        set bottom_line($net) $bottom
    } else {
        set end [lindex $shield_x [expr {$k / 2}]]
        lappend top_shields $top
        lappend bottom_shields $bottom
    }
    hline m3 [list $start [expr {$end + 0.4}]] $top
    hline m3 [list $start [expr {$end + 0.4}]] $bottom
}
set top_line(VSS) [lindex $top_shields 0]
set bottom_line(VDD) [lindex $bottom_shields 0]

set column 0
foreach {cx role switched drain pgate ngate} $columns {
    mos gates_${role}_p$column pmos 4 0.13 8 $cx $psteer
    mos gates_${role}_n$column nmos 4 0.13 4 $cx $nsteer
    for {set index 0} {$index <= 8} {incr index} {
        set x [stripe $cx 0.13 8 $index]
        set net [expr {$index % 2 ? $drain : $switched}]
        lassign $rail($net) a b
        set low [expr {$index >= 2 && $index <= 6 ? $nsteer + 0.03 : $a - 0.1}]
        rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] [expr {$psteer + 3.97}]
        via via2 [expr {$x - 0.1}] [expr {$a + 0.1}] [expr {$x + 0.1}] [expr {$b - 0.1}]
    }
    gate_tap $cx [expr {$psteer + 4.14}] $top_line($pgate) 1
    gate_tap $cx [expr {$nsteer - 0.14}] $bottom_line($ngate) -1
    incr column
}

# ------------------------------------------------------------------------------
# Ties
# ------------------------------------------------------------------------------
# Strips between the rows join the ring sides and keep every diffusion within
# a few um of a tie. The kit's ring carries 0.16 um of metal1, which is
# widened to the 0.5 um of the strips.

proc ring_metal {left bottom right top} {
    rect m1 [expr {$left - 0.25}] [expr {$bottom - 0.25}] [expr {$right + 0.25}] [expr {$bottom + 0.25}]
    rect m1 [expr {$left - 0.25}] [expr {$top - 0.25}] [expr {$right + 0.25}] [expr {$top + 0.25}]
    rect m1 [expr {$left - 0.25}] [expr {$bottom - 0.25}] [expr {$left + 0.25}] [expr {$top + 0.25}]
    rect m1 [expr {$right - 0.25}] [expr {$bottom - 0.25}] [expr {$right + 0.25}] [expr {$top + 0.25}]
}

proc centre {span} {
    expr {([lindex $span 0] + [lindex $span 1]) / 2}
}

box [um $pleft] [um $pbottom] [um $pright] [um $ptop]
sg13g2::subconn_guard_draw
box [um $nleft] [um $nbottom] [um $nright] [um $ntop]
sg13g2::nwell_draw
ring_metal $pleft $pbottom $pright $ptop
ring_metal $nleft $nbottom $nright $ntop
set pstrips {13.0 29.0}
set nstrips {95.8 107.8}
foreach y $pstrips {tie psc psd $pleft $pright $y}
foreach y $nstrips {tie nsc nsd $nleft $nright $y}

# Rail contacts
# The centre trunks take a stack at every strip and at the outer ring side.
# The ring sides facing the rail channel lie under its metal3, so the p-tap
# ring meets the VSS shield trunks beside the channel instead, and the n-tap
# ring only its side trunks.
ring_tap [dict get $trunk_x VDD] $ntop 1
ring_tap [dict get $trunk_x VSS] $pbottom -1
foreach y $pstrips {stack [dict get $trunk_x VSS] $y}
foreach y $nstrips {stack [dict get $trunk_x VDD] $y}
foreach x $shield_x {stack $x $ptop}

# A metal4 trunk over each ring side, fed by the source supply buses, with a
# stack at both corners, every strip and every bus.
set side_y(VSS) [list $pbottom $ptop {*}$pstrips \
    [centre [lindex $nline($nsource1) 1]] [centre [lindex $nline($nsource2) 1]]]
set side_y(VDD) [list $nbottom $ntop {*}$nstrips \
    [centre [lindex $pline($psource1) 1]] [centre [lindex $pline($psource2) 1]]]
foreach {net bottom top} [list VSS $pbottom $ptop VDD $nbottom $ntop] {
    set x [dict get $ring_side $net]
    foreach side [list -$x $x] {
        trunk $side [expr {$bottom - 0.4}] [expr {$top + 0.4}]
        foreach y $side_y($net) {stack $side $y}
    }
}

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------

proc span_of {lines} {
    set low 1e9
    set high -1e9
    foreach line $lines {
        set low [expr {min($low, [lindex $line 0])}]
        set high [expr {max($high, [lindex $line 1])}]
    }
    list [expr {$low - 0.1}] [expr {$high + 0.1}]
}

set trunk_lines [dict create \
    VDD  [list [lindex $pline($psource1) 1] [lindex $pline($psource2) 1] {*}$bottom_shields [list $ntop [expr {$ntop + 2.1}]]] \
    VSS  [list [lindex $nline($nsource1) 1] [lindex $nline($nsource2) 1] {*}$top_shields [list [expr {$pbottom - 2.1}] $pbottom]] \
    psd  [list [lindex $pline($psource1) 0] [lindex $pline($psource2) 0] [lindex $pcascode_bus 1]] \
    rpsd [list [lindex $pline($psource1) 2] [lindex $pline($psource2) 2] [lindex $pcascode_bus 2]] \
    pcd  [list [lindex $pcascode_bus 0] $rail(pcd)] \
    rpcd [list [lindex $pcascode_bus 3] $rail(rpcd)] \
    ncd  [list [lindex $ncascode_bus 0] $rail(ncd)] \
    rncd [list [lindex $ncascode_bus 3] $rail(rncd)] \
    nsd  [list [lindex $nline($nsource1) 0] [lindex $nline($nsource2) 0] [lindex $ncascode_bus 1]] \
    rnsd [list [lindex $nline($nsource1) 2] [lindex $nline($nsource2) 2] [lindex $ncascode_bus 2]] \
    VBP  [list [lindex $pline($psource1) 3] [lindex $pline($psource2) 3]] \
    VBN  [list [lindex $nline($nsource1) 3] [lindex $nline($nsource2) 3]]]
foreach net $gate_order {
    dict set trunk_lines $net [list $top_line($net) $bottom_line($net)]
}
# Each source-drain trunk runs the length of its twin's, so psd and rpsd (and
# nsd and rnsd) carry the same metal4.
set twins {psd rpsd rpsd psd nsd rnsd rnsd nsd}
dict for {net lines} $trunk_lines {
    set x [dict get $trunk_x $net]
    if {[dict exists $twins $net]} {
        trunk $x {*}[span_of [concat $lines [dict get $trunk_lines [dict get $twins $net]]]]
    } else {
        trunk $x {*}[span_of $lines]
    }
    if {$net in {VDD VSS}} {
        foreach line [lrange $lines 0 end-1] {trunk_tap $x $line}
    } elseif {$net in {pcd rpcd ncd rncd UPN UPD DNO DND}} {
        foreach line $lines {trunk_tap $x $line}
    }
}

foreach x $shield_x top $top_shields bottom $bottom_shields {
    trunk $x {*}[span_of [list $top $bottom]]
    trunk_tap $x $top
}

foreach item $vias {
    rect {*}$item
}

# ------------------------------------------------------------------------------
# Generator text and fill markers
# ------------------------------------------------------------------------------
# The kit's generators leave metal1 text in every device cell, which the
# kit's KLayout LVS reads as net names, so it goes before the core's own
# labels are placed.

foreach cell [cellname list children cp_core] {
    load $cell -silent
    select top cell
    erase labels
}
load cp_core -silent

# Fill is left to the chip, so a metal fill block (NoMetFiller, 160/0) covers
# both tap rings, and with them every matched row. The per-layer nofill
# markers (datatype 23) are not drawn: Magic reads them back as obstruction
# types, which replace the Activ and GatPoly of the flattened core and
# shield the metal in the capacitance extraction.
foreach {left bottom right top} [list $pleft $pbottom $pright $ptop $nleft $nbottom $nright $ntop] {
    rect fillblock [expr {$left - 0.5}] [expr {$bottom - 0.5}] [expr {$right + 0.5}] [expr {$top + 0.5}]
}

# ------------------------------------------------------------------------------
# Ports and probe labels
# ------------------------------------------------------------------------------

proc pin {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    select area label
    port make
    select clear
}

foreach net {VDD VSS VBP VBN} {
    set x [dict get $trunk_x $net]
    pin $net m4 $x [expr {[lindex [dict get $trunk_lines $net] 0 0] + 0.2}]
}
pin VCP m3 -18.0 [expr {[lindex $vcp_line 0] + 0.3}]
pin VCN m3 -18.0 [expr {[lindex $vcn_line 0] + 0.3}]
foreach net $gate_order {
    pin $net m4 [dict get $trunk_x $net] [expr {[lindex $top_line($net) 0] + 0.3}]
}
foreach net {OUT DUM REP} {
    pin $net m3 -11.5 [expr {[lindex $rail($net) 0] + 0.3}]
}
foreach net {psd pcd nsd ncd rpsd rpcd rnsd rncd} {
    set x [dict get $trunk_x $net]
    set y [lindex [dict get $trunk_lines $net] end 0]
    box [um $x] [um [expr {$y + 0.1}]] [um $x] [um [expr {$y + 0.1}]]
    label $net c m4
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# The placement file lists each matched device as placed, for centroid.tcl.

select top cell
set file [open $build/cp_core.placement w]
puts $file "# instance group role x_um y_um gate_area_um2"
foreach name [lsort [instance list children]] {
    if {![regexp {^([a-z]+)_(main|replica)_} $name -> group role]} continue
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set parameters [cellname property [instance list celldef] parameters]
    set area [expr {[dict get $parameters w] * [dict get $parameters l] * [dict get $parameters nf]}]
    puts $file [format "%-22s %-9s %-8s %9.3f %9.3f %8.3f" $name $group $role \
        [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $area]
}
close $file

select top cell
gds write $build/cp_core.gds
quit -noprompt
