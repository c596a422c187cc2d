# CORESITE2H TEMPLATE
namespace eval template {
    namespace export both cuts

    variable site 0.48
    variable height 7.56
    variable row 3.78
    variable width 0

    # Rails, ties and implant edges of one kit row, from doc/template.rst
    variable rail_half 0.22
    variable tie_half 0.15
    variable nwell_bottom 1.75
    variable nwell_overhang 0.24
    variable psd_overhang 0.07
    variable psd_tie_half 0.18
    variable psd_band_bottom 1.76
    variable psd_band_top 3.60

    # Tie contacts sit at 0.16 um from every site's left edge, as in the kit
    variable contact 0.16
    variable contact_offset 0.16
}

proc template::um {value} {
    return [format %.3fum $value]
}

proc template::rect {x1 y1 x2 y2 layer} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc template::mirror {y} {
    variable height
    return [expr {$height - $y}]
}

proc template::begin {cell sites} {
    variable site
    variable width
    variable height
    set width [expr {$sites * $site}]
    cellname create $cell
    load $cell
    box 0um 0um [um $width] [um $height]
    property FIXED_BBOX [box values]
}

# RAILS
proc template::rails {} {
    variable width
    variable rail_half
    variable row
    variable height
    foreach centre [list 0 $row $height] {
        rect 0 [expr {$centre - $rail_half}] $width [expr {$centre + $rail_half}] metal1
    }
}

# TIES
proc template::tie_strip {centre diffusion cut} {
    variable width
    variable site
    variable tie_half
    variable contact_offset
    variable contact
    rect 0 [expr {$centre - $tie_half}] $width [expr {$centre + $tie_half}] $diffusion
    set half [expr {$contact / 2.0}]
    for {set x $contact_offset} {$x + $contact <= $width} {set x [expr {$x + $site}]} {
        rect $x [expr {$centre - $half}] [expr {$x + $contact}] [expr {$centre + $half}] $cut
    }
}

proc template::ties {} {
    variable row
    variable height
    tie_strip 0 psubdiff psubdiffcont
    tie_strip $height psubdiff psubdiffcont
    tie_strip $row nsubdiff nsubdiffcont
}

# WELLS
proc template::wells {} {
    variable width
    variable nwell_bottom
    variable nwell_overhang
    rect [expr {-$nwell_overhang}] $nwell_bottom [expr {$width + $nwell_overhang}] [mirror $nwell_bottom] nwell
}

# IMPLANTS
# Magic derives pSD from the drawn p+ diffusion only, so the kit's full-width
# bands are added as mask hints, which Magic ORs into the pSD it writes.
proc template::implants {} {
    variable width
    variable height
    variable psd_overhang
    variable psd_tie_half
    variable psd_band_bottom
    variable psd_band_top
    set left [expr {-$psd_overhang}]
    set right [expr {$width + $psd_overhang}]
    set bands [list \
        $left [expr {-$psd_tie_half}] $right $psd_tie_half \
        $left $psd_band_bottom $right $psd_band_top \
        $left [mirror $psd_band_top] $right [mirror $psd_band_bottom] \
        $left [expr {$height - $psd_tie_half}] $right [expr {$height + $psd_tie_half}]]
    property dimension MASKHINTS_PSD {*}[lmap value $bands {um $value}]
}

# MIRRORED PAIRS
# Shapes of the lower half are given once and repeated flipped about the middle rail.
proc template::both {x1 y1 x2 y2 layer} {
    rect $x1 $y1 $x2 $y2 $layer
    rect $x1 [mirror $y2] $x2 [mirror $y1] $layer
}

# A column of contact cuts, pitched as the kit pitches them
proc template::cuts {x y1 y2 cut} {
    variable contact
    set pitch [expr {$contact + 0.18}]
    set count [expr {int(($y2 - $y1 - $contact) / $pitch + 1e-6) + 1}]
    set start [expr {($y1 + $y2 - $contact - ($count - 1) * $pitch) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$start + $i * $pitch}]
        both $x $y [expr {$x + $contact}] [expr {$y + $contact}] $cut
    }
}

# PORTS
proc template::pin {name x1 y1 x2 y2 layer use {class inout}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
    port use $use
    port class $class
}

proc template::supply_ports {} {
    variable width
    variable rail_half
    variable row
    variable height
    pin VDD 0 [expr {$row - $rail_half}] $width [expr {$row + $rail_half}] metal1 power
    pin VSS 0 [expr {-$rail_half}] $width $rail_half metal1 ground
    pin VSS 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}] metal1 ground
}

proc template::frame {} {
    rails
    ties
    wells
    implants
    supply_ports
}

# OUTPUT
proc template::finish {cell class} {
    property LEFclass $class
    property LEFsite CoreSite2h
    property LEFsymmetry "X Y"
    select top cell
    file mkdir build/gds build/lef
    gds write build/gds/$cell.gds
    lef write build/lef/$cell.lef

    set channel [open build/lef/$cell.lef]
    set text [read $channel]
    close $channel
    set channel [open build/lef/$cell.lef w]
    puts -nonewline $channel "# Written by Magic's lef write from layout/$cell.tcl\n$text"
    close $channel
}
