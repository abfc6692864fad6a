# ==============================================================================
# layout.tcl -- rectangle lists written out as GDS
# ==============================================================================

# Layer numbers are typed in here from the kit's sg13g2.map rather than taken
# from rules.tcl, so a wrong number in either place shows up as a miss.
namespace eval layout {
    # name         layer  datatype
    variable layers {
        Activ        {1    0}
        GatPoly      {5    0}
        Cont         {6    0}
        pSD          {14   0}
        nSD_block    {7   21}
        NWell        {31   0}
        PWell_block  {46  21}
        Metal1       {8    0}
        Via1         {19   0}
        Metal2       {10   0}
        Via2         {29   0}
        Metal3       {30   0}
        Via3         {49   0}
        Metal4       {50   0}
        TopMetal2    {134  0}
        Text         {63   0}
    }

    # Label writes a Metal1 text at x1 y1 in place of a rectangle
    variable label {8 0}
}

# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

# One rectangle a line: layer name, then x1 y1 x2 y2 in um. Lines starting
# with # are comments.
proc layout::read_case {path} {
    variable layers
    set f [open $path r]
    set text [read $f]
    close $f
    set rectangles {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -inline -all {\S+} $line]
        lassign $words name x1 y1 x2 y2
        if {[llength $words] != 5 || !([dict exists $layers $name] || $name eq "Label")} {
            error "$path:$number: expected a layer name and four coordinates"
        }
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                error "$path:$number: $value is not a number"
            }
        }
        lappend rectangles [list $name $x1 $y1 $x2 $y2]
    }
    return $rectangles
}

# ------------------------------------------------------------------------------
# GDS records
# ------------------------------------------------------------------------------

proc layout::record {type data} {
    return [binary format SuSu [expr {[string length $data] + 4}] $type]$data
}

proc layout::ascii {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# Eight-byte GDS real: sign, excess-64 exponent of 16, 56-bit mantissa
proc layout::real8 {value} {
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0 ** 56))}]
    return [binary format W [expr {((64 + $exponent) << 56) | $mantissa}]]
}

# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

# Writes the rectangles as one cell with a 1 nm database unit. With an
# offset {x y} they go into a cell named unit, placed once in cell at x y.
proc layout::write {path cell rectangles {offset {}}} {
    set date [binary format Su12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set stream [record 0x0002 [binary format Su 600]]
    append stream [record 0x0102 $date]
    append stream [record 0x0206 [ascii cases]]
    append stream [record 0x0305 [real8 1e-3][real8 1e-9]]
    if {[llength $offset]} {
        append stream [structure unit $rectangles $date]
        lassign $offset x y
        set place [record 0x0A00 ""]
        append place [record 0x1206 [ascii unit]]
        append place [record 0x1003 [binary format I2 [list [dbu $x] [dbu $y]]]]
        append place [record 0x1100 ""]
        append stream [structure $cell {} $date $place]
    } else {
        append stream [structure $cell $rectangles $date]
    }
    append stream [record 0x0400 ""]
    set f [open $path wb]
    puts -nonewline $f $stream
    close $f
    return $path
}

proc layout::dbu {value} {
    return [expr {int(round($value * 1000))}]
}

proc layout::structure {name rectangles date {extra ""}} {
    variable layers
    variable label
    set stream [record 0x0502 $date]
    append stream [record 0x0606 [ascii $name]]
    foreach rectangle $rectangles {
        lassign $rectangle layer x1 y1 x2 y2
        if {$layer eq "Label"} {
            lassign $label number texttype
            append stream [record 0x0C00 ""]
            append stream [record 0x0D02 [binary format Su $number]]
            append stream [record 0x1602 [binary format Su $texttype]]
            append stream [record 0x1003 [binary format I2 [list [dbu $x1] [dbu $y1]]]]
            append stream [record 0x1906 [ascii stray]]
            append stream [record 0x1100 ""]
            continue
        }
        lassign [dict get $layers $layer] number datatype
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [dbu $x] [dbu $y]
        }
        append stream [record 0x0800 ""]
        append stream [record 0x0D02 [binary format Su $number]]
        append stream [record 0x0E02 [binary format Su $datatype]]
        append stream [record 0x1003 [binary format I* $points]]
        append stream [record 0x1100 ""]
    }
    append stream $extra
    append stream [record 0x0700 ""]
    return $stream
}
