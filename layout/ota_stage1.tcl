# ---------------------------------------------------------------------------
# ota_stage1.tcl  folded-cascode first stage layout
# ---------------------------------------------------------------------------
# Run from build/layout by 'make build/layout/ota_stage1.gds'.

units internal
drc off
snap internal
source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------------------
# Floorplan constants (um)
# ---------------------------------------------------------------------------
# Every array is centred on the axis x = 0 inside its own tap ring. Source
# and drain tracks run on metal2 across the diffusion, gate tracks on metal2
# beside the gate contacts, and metal3 risers join the tracks of a net.

set tap_w       0.5      ;# tap strips and columns
set rail_h      1.0
set tap_space   0.3      ;# device diffusion to tap diffusion
set unit_space  0.35     ;# device diffusion to device diffusion
set track_w     0.4
set gate_pitch  1.2
set riser_w     0.4
set spine_w     1.0
set well_gap    1.0      ;# p tap to n-well edge
set well_over   0.35     ;# n-well beyond its n taps
set edge_gap    0.6      ;# ring tap to spine

# plain number on the 5 nm grid, for keys and arithmetic
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------
# Units with gate contacts at both ends are drawn symmetric about their
# centre, so a row of them can be mirrored without mirroring the cell.

proc device {key model w l nf {both 0}} {
    global dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc $both]
    set type [string index $model 0]
    if {$both} {
        set lift 0.0
    } elseif {$type eq "n"} {
        set lift 0.155
    } else {
        set lift 0.18
    }
    set finger [expr {$l + 0.29}]
    dict set dev($key) cell   $cell
    dict set dev($key) type   $type
    dict set dev($key) w      $w
    dict set dev($key) nf     $nf
    dict set dev($key) both   $both
    dict set dev($key) lift   $lift
    dict set dev($key) finger $finger
    dict set dev($key) width  [expr {$nf * $finger + 0.29}]
}

#      key        model          w      l    nf  both
device tail       nfet_01v8      10     2    2
device casc       nfet_01v8      10     1    2
device pair       nfet_01v8_lvt  21     2    6   1
device pairdummy  nfet_01v8_lvt  21     2    2   1
device source     pfet_01v8      34     8.5  1
device pcasc      pfet_01v8_lvt  10     0.5  2
device lcasc      nfet_01v8_lvt  10     1    1
device load       nfet_01v8      2      6    1

# Start from a fresh cell, so that an old ota_stage1.mag in the build folder
# is never read in underneath the new drawing.
cellname create ota_stage1
load ota_stage1

# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------
# A tap's contact stops short of its ends by inset, so that strips, columns
# and ring sides can cross without their contacts meeting.

proc tap {supply x0 y0 x1 y1 {inset 0.3}} {
    if {$supply eq "VSS"} {
        set diff psd
        set contact psc
    } else {
        set diff nsd
        set contact nsc
    }
    rect $diff [expr {$x0 + 0.04}] [expr {$y0 + 0.04}] \
               [expr {$x1 - 0.04}] [expr {$y1 - 0.04}]
    if {$x1 - $x0 >= $y1 - $y0} {
        set mid [expr {($y0 + $y1) / 2.0}]
        set cut [list [expr {$x0 + $inset}] [expr {$mid - 0.085}] \
                      [expr {$x1 - $inset}] [expr {$mid + 0.085}]]
        rect li [expr {$x0 + 0.2}] [expr {$mid - 0.085}] \
                [expr {$x1 - 0.2}] [expr {$mid + 0.085}]
    } else {
        set mid [expr {($x0 + $x1) / 2.0}]
        set cut [list [expr {$mid - 0.085}] [expr {$y0 + $inset}] \
                      [expr {$mid + 0.085}] [expr {$y1 - $inset}]]
        rect li [expr {$mid - 0.085}] [expr {$y0 + 0.2}] \
                [expr {$mid + 0.085}] [expr {$y1 - 0.2}]
    }
    rect $contact {*}$cut
    rect mcon     {*}$cut
    rect m1       $x0 $y0 $x1 $y1
}

proc strip {supply half y {height 0.5}} {
    tap $supply -$half $y $half [expr {$y + $height}] 0.6
}

# A column between units overlaps the strips above and below it.
proc column {supply x y0 y1} {
    global tap_w
    tap $supply [expr {$x - $tap_w / 2}] [expr {$y0 - $tap_w}] \
                [expr {$x + $tap_w / 2}] [expr {$y1 + $tap_w}] [expr {$tap_w + 0.2}]
}

# sides of a guard ring, whose strips are drawn apart
proc ring_sides {supply half y0 y1} {
    global tap_w
    tap $supply -$half $y0 [expr {-$half + $tap_w}] $y1
    tap $supply [expr {$half - $tap_w}] $y0 $half $y1
}

# ---------------------------------------------------------------------------
# Tracks and risers
# ---------------------------------------------------------------------------
# A track is a metal2 line at one height, as long as the vias and risers on
# it. A riser is a metal3 line that joins every track of its net.

array set track_low  {}
array set track_high {}
set risers {}

proc touch {net y x} {
    global track_low track_high
    set key [list $net [grid $y]]
    if {![info exists track_low($key)]} {
        set track_low($key)  $x
        set track_high($key) $x
    }
    set track_low($key)  [expr {min($track_low($key), $x)}]
    set track_high($key) [expr {max($track_high($key), $x)}]
}

proc heights {net} {
    global track_low
    set ys {}
    foreach key [array names track_low] {
        if {[lindex $key 0] eq $net} {
            lappend ys [lindex $key 1]
        }
    }
    return [lsort -real $ys]
}

proc riser {net x {floor {}} {ceiling {}}} {
    global risers
    lappend risers [list $net $x $floor $ceiling]
}

proc draw_wiring {} {
    global risers track_low track_high track_w riser_w
    foreach entry $risers {
        lassign $entry net x floor ceiling
        set ys [heights $net]
        set low [expr {[lindex $ys 0] - 0.3}]
        set high [expr {[lindex $ys end] + 0.3}]
        if {$floor ne ""} {
            set low [expr {min($low, $floor - 0.3)}]
        }
        if {$ceiling ne ""} {
            set high $ceiling
        }
        rect m3 [expr {$x - $riser_w / 2}] $low [expr {$x + $riser_w / 2}] $high
        foreach y $ys {
            via2 $x $y
            touch $net $y $x
        }
    }
    foreach key [array names track_low] {
        set y [lindex $key 1]
        rect m2 [expr {$track_low($key) - 0.3}]  [expr {$y - $track_w / 2}] \
                [expr {$track_high($key) + 0.3}] [expr {$y + $track_w / 2}]
    }
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# A row is a line of units between two tap strips, the gate contacts on one
# side (flip 1 puts them at the bottom). Kind X is a dummy, tied on metal1
# to the strip on its far side. Stripe i of a unit is a drain when i + nf is
# odd, so single fingers have the drain on the left and even units have
# their sources outside. With columns, a tap column stands between units;
# columns {left right} sets its spaces to the units on either side.
# Track heights fall off the 5 nm grid. Every via centre is snapped first,
# because an off-grid centre gives a via box too small for its cut.

proc row {base spec} {
    global dev tap_space unit_space gate_pitch
    set flip    0
    set columns 0
    dict with spec {}

    set first  [lindex [dict get $kinds [lindex $pattern 0]] 0]
    set w      [dict get $dev($first) w]
    set type   [dict get $dev($first) type]
    set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
    set pad_low  [expr {$type eq "n" ? 0.16 : 0.205}]
    set pad_high [expr {$pad_low + 0.23}]
    set low      [expr {[dict get $dev($first) both] ? 0.7 : 0.6}]

    # Heights, measured from the strip on the far side
    set diff_low  $low
    set diff_high [expr {$low + $w}]
    set count [llength $sd]
    set index 0
    foreach net $sd {
        dict set sd_at $net [expr {$low + 0.35 + ($w - 0.7) * ($index + 0.5) / $count}]
        incr index
    }
    set index 0
    foreach net $gates {
        dict set gate_at $net [expr {$diff_high + $pad_high + 0.55 + $gate_pitch * $index}]
        incr index
    }
    set height [expr {$diff_high + $pad_high + 0.55 + $gate_pitch * ($index - 1) + 0.45}]
    set height [grid $height]
    if {$flip} {
        set y0   [expr {$base + $height}]
        set sign -1
    } else {
        set y0   $base
        set sign 1
    }
    foreach name {diff_low diff_high pad_low_y pad_high_y} value \
            [list $diff_low $diff_high [expr {$diff_high + $pad_low}] \
                  [expr {$diff_high + $pad_high}]] {
        set $name [expr {$y0 + $sign * $value}]
    }
    set bottom [expr {min($diff_low, $diff_high)}]
    set top    [expr {max($diff_low, $diff_high)}]
    set centre [expr {($bottom + $top) / 2.0}]

    # Units along x
    if {$columns eq "1"} {
        set columns [list $tap_space $tap_space]
    }
    if {$columns eq "0"} {
        set gap $unit_space
    } else {
        lassign $columns space_left space_right
        set gap [expr {$space_left + 0.42 + $space_right}]
    }
    set total [expr {-$gap}]
    foreach kind $pattern {
        set key [lindex [dict get $kinds $kind] 0]
        set total [expr {$total + [dict get $dev($key) width] + $gap}]
    }
    set x [expr {-$total / 2.0}]
    set places {}
    foreach kind $pattern {
        set key [lindex [dict get $kinds $kind] 0]
        set width [dict get $dev($key) width]
        lappend places [expr {$x + $width / 2.0}]
        if {$columns ne "0" && $x > -$total / 2.0} {
            set at [expr {$x - $gap + $space_left + 0.21}]
            column $supply $at $base [expr {$base + $height}]
        }
        set x [expr {$x + $width + $gap}]
    }

    foreach kind $pattern x $places {
        set entry [dict get $kinds $kind]
        set key [lindex $entry 0]
        dict with dev($key) {}
        set x [grid $x]
        box 0um 0um 0um 0um
        getcell $cell child 0 0 parent ${x}um [grid [expr {$centre + $lift}]]um
        set half [expr {$width / 2.0}]

        # dummy: every stripe down to the strip, both pad rows joined
        if {$kind eq "X"} {
            for {set stripe 0} {$stripe <= $nf} {incr stripe} {
                set sx [expr {$x + ($stripe - $nf / 2.0) * $finger}]
                rect m1 [expr {$sx - 0.115}] [expr {$y0 - $sign * 0.1}] \
                        [expr {$sx + 0.115}] $pad_high_y
            }
            rect m1 [expr {$x - $half}] $pad_low_y [expr {$x + $half}] $pad_high_y
            if {$both} {
                rect m1 [expr {$x - $half}] [expr {$diff_low - $sign * $pad_low}] \
                        [expr {$x + $half}] [expr {$diff_low - $sign * $pad_high}]
            }
            continue
        }
        lassign $entry key drain gate source

        for {set stripe 0} {$stripe <= $nf} {incr stripe} {
            set sx [expr {$x + ($stripe - $nf / 2.0) * $finger}]
            set net [expr {($stripe + $nf) % 2 ? $drain : $source}]
            if {$net eq $supply} {
                rect m1 [expr {$sx - 0.115}] [expr {$y0 - $sign * 0.1}] \
                        [expr {$sx + 0.115}] [expr {$diff_low + $sign * 0.1}]
            } else {
                set y [expr {$y0 + $sign * [dict get $sd_at $net]}]
                via1 [grid $sx] [grid $y]
                touch $net $y $sx
            }
        }

        set reach [expr {$nf * $finger / 2.0 - 0.145 - 0.02}]
        rect m1 [expr {$x - $reach}] $pad_low_y [expr {$x + $reach}] $pad_high_y
        set gy [expr {$y0 + $sign * [dict get $gate_at $gate]}]
        rect m1 [expr {$x - 0.15}] $pad_low_y [expr {$x + 0.15}] [expr {$gy + $sign * 0.13}]
        via1 $x [grid $gy]
        touch $gate $gy $x
    }

    return [dict create top [expr {$base + $height}] half [expr {$total / 2.0}] \
        places $places centre $centre]
}

# Ring half width for a row: its outer units keep a tap space to the sides.
proc ring_half {info} {
    global tap_space tap_w
    return [grid [expr {[dict get $info half] + $tap_space + $tap_w - 0.04}]]
}

# ---------------------------------------------------------------------------
# Tail: units and cascodes in one row
# ---------------------------------------------------------------------------

set tail_spec {
    kinds   {L {tail TX VBN VSS} C {casc TAIL VBTC TX} X {tail}}
    pattern {X L C L C L C L C C L C L C L C L X}
    sd      {TX TAIL}
    gates   {VBN VBTC}
}

# ---------------------------------------------------------------------------
# Input pair: two rows mirrored about the axis strip
# ---------------------------------------------------------------------------
# The rows are a checkerboard, so the mirror about the axis strip swaps the
# sides: A (INN, F1) lands on B (INP, F2). Every track of one row has its
# mirror in the other with the nets swapped, so INP and INN carry the same
# wiring.

set pair_low {
    kinds   {A {pair F1 INN TAIL} B {pair F2 INP TAIL} X {pairdummy}}
    pattern {X A B A B X}
    sd      {TAIL F1 F2}
    gates   {INN INP}
    columns 1
}

set pair_high {
    kinds   {A {pair F1 INN TAIL} B {pair F2 INP TAIL} X {pairdummy}}
    pattern {X B A B A X}
    sd      {TAIL F2 F1}
    gates   {INP INN}
    columns 1
    flip    1
}

# ---------------------------------------------------------------------------
# PMOS sources, PMOS cascodes and the load mirror
# ---------------------------------------------------------------------------

set source_low {
    kinds   {A {source F1 VBP VDD} B {source F2 VBP VDD} X {source}}
    pattern {X A B A B A B X}
    sd      {F1 F2}
    gates   {VBP}
    columns {0.3 1.2}
}

set source_high {
    kinds   {A {source F1 VBP VDD} B {source F2 VBP VDD} X {source}}
    pattern {X B A B A B A X}
    sd      {F1 F2}
    gates   {VBP}
    columns {0.3 1.2}
}

# The drain stripes of the sources keep away from the VDD columns, and the
# fold node takes the middle stripe of each cascode.
set pcasc_spec {
    kinds   {A {pcasc F1 VBPC D1} B {pcasc F2 VBPC S1} X {pcasc}}
    pattern {X A B B A X}
    sd      {F1 F2 D1 S1}
    gates   {VBPC}
}

set lcasc_spec {
    kinds   {A {lcasc D1 VBLC Y1} B {lcasc S1 VBLC Y2} X {lcasc}}
    pattern {X A B B A X}
    sd      {D1 S1 Y1 Y2}
    gates   {VBLC}
}

set load_spec {
    kinds   {A {load Y1 D1 VSS} B {load Y2 D1 VSS} X {load}}
    pattern {X A B B A X}
    sd      {Y1 Y2}
    gates   {D1}
}

# ---------------------------------------------------------------------------
# Stack
# ---------------------------------------------------------------------------
# From the bottom: tail, input pair, PMOS sources, PMOS cascodes, load. The
# rows are drawn first so that the rings can take their widths.

# tail
set tail_base $rail_h
set tail [row $tail_base $tail_spec]
set tail_top [dict get $tail top]

# input pair
set pair_base [expr {$tail_top + $tap_w}]
set lower [row $pair_base $pair_low]
set axis  [dict get $lower top]
set upper [row [expr {$axis + $tap_w}] $pair_high]
set pair_top [dict get $upper top]

# PMOS sources
set well_low    [expr {$pair_top + $tap_w + $well_gap}]
set source_base [expr {$well_low + $well_over + $tap_w}]
set sources_a [row $source_base $source_low]
set middle    [dict get $sources_a top]
set sources_b [row [expr {$middle + $tap_w}] $source_high]
set source_top [dict get $sources_b top]

# PMOS cascodes
set pcasc_base [expr {$source_top + $tap_w}]
set pcasc [row $pcasc_base $pcasc_spec]
set pcasc_top [dict get $pcasc top]
set well_high [expr {$pcasc_top + $tap_w + $well_over}]

# load mirror
set load_bottom [expr {$well_high + $well_gap}]
set lcasc [row [expr {$load_bottom + $tap_w}] $lcasc_spec]
set lcasc_top [dict get $lcasc top]
set load [row [expr {$lcasc_top + $tap_w}] $load_spec]
set load_top [dict get $load top]
set top [expr {$load_top + $tap_w}]

# ---------------------------------------------------------------------------
# Rings and wells
# ---------------------------------------------------------------------------

set nmos_half   [expr {max([ring_half $tail], [ring_half $lower])}]
set source_half [ring_half $sources_a]
set pcasc_half  [ring_half $pcasc]
set load_half   [ring_half $load]

set edge  [expr {$source_half + $well_over + $edge_gap + $spine_w}]
set inner [expr {$edge - $spine_w}]

# tail and pair, one ring with a shared strip
strip VSS $nmos_half 0 $rail_h
strip VSS $nmos_half $tail_top
strip VSS $nmos_half $axis
strip VSS $nmos_half $pair_top
ring_sides VSS $nmos_half 0 [expr {$pair_top + $tap_w}]

# PMOS sources and cascodes
strip VDD $source_half [expr {$source_base - $tap_w}]
strip VDD $source_half $middle
strip VDD $source_half $source_top
ring_sides VDD $source_half [expr {$source_base - $tap_w}] [expr {$source_top + $tap_w}]
strip VDD $pcasc_half $pcasc_top
ring_sides VDD $pcasc_half $source_top [expr {$pcasc_top + $tap_w}]

rect nwell [expr {-$source_half - $well_over}] $well_low \
           [expr {$source_half + $well_over}] [expr {$source_top + $tap_w + $well_over}]
rect nwell [expr {-$pcasc_half - $well_over}] $source_top \
           [expr {$pcasc_half + $well_over}] $well_high

# load
strip VSS $load_half $load_bottom
strip VSS $load_half $lcasc_top
strip VSS $load_half $load_top
ring_sides VSS $load_half $load_bottom $top

# ---------------------------------------------------------------------------
# Supply spines
# ---------------------------------------------------------------------------
# VSS comes up both sides as far as the pair, so that the input risers see
# the same metal below them, and on the left up to the load. VDD runs down
# the right side of the well.

rect m1 -$edge 0 -$inner $top
rect m1 $inner 0 $edge [expr {$pair_top + $tap_w}]
rect m1 $inner [expr {$source_base - $tap_w}] $edge [expr {$pcasc_top + $tap_w}]
foreach y [list 0 $tail_top $axis $pair_top] height [list $rail_h $tap_w $tap_w $tap_w] {
    rect m1 -$edge $y $edge [expr {$y + $height}]
}
foreach y [list $load_bottom $load_top] {
    rect m1 -$edge $y -$load_half [expr {$y + $tap_w}]
}
foreach y [list [expr {$source_base - $tap_w}] $middle $source_top] {
    rect m1 $source_half $y $edge [expr {$y + $tap_w}]
}
rect m1 $pcasc_half $pcasc_top $edge [expr {$pcasc_top + $tap_w}]

# ---------------------------------------------------------------------------
# Risers
# ---------------------------------------------------------------------------

set rim [expr {$edge - $riser_w / 2}]

# The F2 riser reaches down as far as the F1 riser, so that both cover the
# same length of the lower pair row and load INP and INN alike.
riser TAIL  0
riser F1   -4.5
riser F2    4.5  [lindex [heights F1] 0]
riser D1   -1.0
riser S1    1.0  {} $top
riser Y1    2.2
riser Y2    0.0
riser INN  -$rim
riser INP   $rim
riser VBP  -$rim

# Each gate track of the pair runs from its own riser to the outermost pair
# unit on the far side. INN and INP tracks then have one length, mirrored
# about x = 0, and neither passes under the other input's riser.
set far 0
foreach y [heights INN] {
    set far [expr {max($far, $track_high([list INN $y]))}]
}
foreach y [heights INP] {
    set far [expr {max($far, -$track_low([list INP $y]))}]
}
foreach y [heights INN] {
    touch INN $y $far
}
foreach y [heights INP] {
    touch INP $y -$far
}

# single tracks out to the left edge
foreach net {VBN VBTC VBPC VBLC} {
    touch $net [heights $net] -$rim
}

draw_wiring

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

# port on existing metal, with its note for the picture
proc port_at {name layer x y} {
    pin $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    note $x $y $name
}

proc low_end {net y} {
    global track_low
    return [expr {$track_low([list $net [grid $y]]) - 0.1}]
}

set left [expr {-$edge + 0.1}]
set right [expr {$edge - 0.1}]
set vdd_y [expr {($source_base + $source_top) / 2}]
set inn_y [lindex [heights INN] 0]
set inp_y [lindex [heights INP] end]
set vbp_y [lindex [heights VBP] 0]

port_at VSS  metal1 0       [expr {$rail_h / 2}]
port_at VDD  metal1 $right  $vdd_y
port_at INN  metal3 -$rim   $inn_y
port_at INP  metal3 $rim    $inp_y
port_at S1   metal3 1.0     [expr {$top - 0.1}]
port_at VBN  metal2 $left   [heights VBN]
port_at VBTC metal2 $left   [heights VBTC]
port_at VBLC metal2 $left   [heights VBLC]
port_at VBP  metal3 -$rim   $vbp_y
port_at VBPC metal2 $left   [heights VBPC]

foreach net {TAIL TX F1 F2 D1 Y1 Y2} {
    set y [lindex [heights $net] 0]
    set x [low_end $net $y]
    net_label $net metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ---------------------------------------------------------------------------
# Notes for the layout picture
# ---------------------------------------------------------------------------

proc group_note {info text} {
    note 0 [dict get $info centre] $text
}

group_note $tail      "tail units"
group_note $lower     "input pair"
group_note $sources_a "PMOS sources"
group_note $pcasc     "PMOS cascodes"
group_note $lcasc     "load cascodes"
group_note $load      "load units"
note [lindex [dict get $lower places] 0] [dict get $lower centre] "dummies"
note -$nmos_half [expr {$axis + $tap_w / 2}] "guard ring"
note [expr {-$source_half + $tap_w / 2}] $middle "taps"

# ---------------------------------------------------------------------------
# Checks and output
# ---------------------------------------------------------------------------
finish_cell ota_stage1
quit -noprompt
