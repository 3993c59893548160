# ---------------------------------------------------------------------------
# ota_stage1.tcl  folded-cascode first stage layout
# ---------------------------------------------------------------------------
# Run from build/layout by 'make build/layout/ota_stage1.gds'.

drc off
units internal
snap internal

# ---------------------------------------------------------------------------
# Floorplan constants (um)
# ---------------------------------------------------------------------------
# Rows are stacked on the axis x = 0. Each row has its tap strip at the
# bottom, its source and drain tracks (metal2) across the diffusion and its
# gate tracks (metal2) above the gate contacts. Risers on metal3 join the rows.

set edge        35.6     ;# half width of tracks, taps and rails
set spine       2.0      ;# width of the supply spines on metal1
set track_h     0.4
set tap_h       0.5
set rail_h      1.0
set riser_w     0.6
set column      {c1 30.2 c2 31.4 c3 32.6}

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc via1 {x y} {
    box [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um \
        [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
    sky130::via1_draw
}

proc via2 {x y} {
    box [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um \
        [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

proc device {model w l nf} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
}

set cell(tail)     [device nfet_01v8      20  2   1]
set cell(casc)     [device nfet_01v8      10  1   1]
set cell(pair)     [device nfet_01v8_lvt  25  3   2]
set cell(load)     [device nfet_01v8      2   4   1]
set cell(lcasc)    [device nfet_01v8_lvt  5   1   2]
set cell(pcasc)    [device pfet_01v8_lvt  10  0.5 2]
set cell(source)   [device pfet_01v8      24  6   1]

load ota_stage1

# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------

proc tap_strip {supply y height} {
    global edge
    if {$supply eq "VSS"} {
        set diff psd
        set contact psc
    } else {
        set diff nsd
        set contact nsc
    }
    set mid [expr {$y + $height / 2.0}]
    rect $diff    [expr {-$edge + 0.1}] [expr {$y + 0.04}] \
                  [expr {$edge - 0.1}]  [expr {$y + $height - 0.04}]
    rect $contact [expr {-$edge + 0.3}] [expr {$mid - 0.085}] \
                  [expr {$edge - 0.3}]  [expr {$mid + 0.085}]
    rect li       [expr {-$edge + 0.2}] [expr {$mid - 0.085}] \
                  [expr {$edge - 0.2}]  [expr {$mid + 0.085}]
    rect mcon     [expr {-$edge + 0.3}] [expr {$mid - 0.085}] \
                  [expr {$edge - 0.3}]  [expr {$mid + 0.085}]
    rect m1       -$edge $y $edge [expr {$y + $height}]
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# A row is a list of units drawn from one device cell. Kind X is a dummy,
# tied on metal1 to the tap strip below it. Stripe i of a unit is a drain
# when i + nf is odd, so single fingers have the drain on the left and
# two-finger units have it in the middle.

set tracks {}

proc row {base spec {tap_height {}}} {
    global cell edge tap_h track_h tracks
    dict with spec {}
    if {$tap_height eq {}} {
        set tap_height $tap_h
    }

    if {$type eq "n"} {
        set supply VSS
        set lift   0.155
        set gate_gap 0.16
    } else {
        set supply VDD
        set lift   0.18
        set gate_gap 0.205
    }
    tap_strip $supply $base $tap_height

    set bottom    [expr {$base + $tap_height + 0.6}]
    set top       [expr {$bottom + $w}]
    set origin    [expr {($bottom + $top) / 2.0 + $lift}]
    set gate_low  [expr {$top + $gate_gap}]
    set gate_high [expr {$gate_low + 0.23}]
    set finger    [expr {$l + 0.29}]
    set half      [expr {$nf * $finger / 2.0 + 0.145}]

    # Tracks
    set count [llength $sd_nets]
    set span  [expr {$w - 0.7}]
    set index 0
    foreach net $sd_nets {
        set y [grid [expr {$bottom + 0.35 + $span * ($index + 0.5) / $count}]]
        dict set sd_y $net $y
        rect m2 -$edge [expr {$y - $track_h / 2}] $edge [expr {$y + $track_h / 2}]
        lappend tracks [list $net $y]
        incr index
    }
    set index 0
    foreach net $gate_nets {
        set y [grid [expr {$gate_high + 0.55 + 0.8 * $index}]]
        dict set gate_y $net $y
        rect m2 -$edge [expr {$y - $track_h / 2}] $edge [expr {$y + $track_h / 2}]
        lappend tracks [list $net $y]
        incr index
    }

    # Units
    set units [llength $pattern]
    set index 0
    foreach kind $pattern {
        set x [grid [expr {($index - ($units - 1) / 2.0) * $pitch}]]
        box 0um 0um 0um 0um
        getcell $cell($device) child 0 0 parent ${x}um [grid $origin]um
        incr index

        if {$kind eq "X"} {
            rect m1 [expr {$x - $half}] [expr {$base + 0.1}] \
                    [expr {$x + $half}] $gate_high
            continue
        }
        lassign [dict get $kinds $kind] drain gate source

        for {set stripe 0} {$stripe <= $nf} {incr stripe} {
            set sx [expr {$x + ($stripe - $nf / 2.0) * $finger}]
            set net [expr {($stripe + $nf) % 2 ? $drain : $source}]
            if {$net eq $supply} {
                rect m1 [expr {$sx - 0.115}] [expr {$base + 0.1}] \
                        [expr {$sx + 0.115}] [expr {$bottom + 0.1}]
            } else {
                via1 $sx [dict get $sd_y $net]
            }
        }

        set reach [expr {$nf * $finger / 2.0 - 0.145 - 0.02}]
        rect m1 [expr {$x - $reach}] $gate_low [expr {$x + $reach}] $gate_high
        set gy [dict get $gate_y $gate]
        rect m1 [expr {$x - 0.15}] $gate_low [expr {$x + 0.15}] [expr {$gy + 0.13}]
        via1 $x $gy
    }

    set last [lindex $gate_nets end]
    return [grid [expr {[dict get $gate_y $last] + 0.6}]]
}

proc risers {name net_left net_right} {
    global column tracks riser_w
    set x [dict get $column $name]
    set low  1e9
    set high -1e9
    foreach entry $tracks {
        lassign $entry net y
        if {$net eq $net_left || $net eq $net_right} {
            set low  [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
    }
    foreach {side net} [list -1 $net_left 1 $net_right] {
        set cx [expr {$side * $x}]
        rect m3 [expr {$cx - $riser_w / 2}] [expr {$low - 0.3}] \
                [expr {$cx + $riser_w / 2}] [expr {$high + 0.3}]
        foreach entry $tracks {
            lassign $entry track y
            if {$track eq $net} {
                via2 $cx $y
            }
        }
    }
}

# ---------------------------------------------------------------------------
# NMOS rows
# ---------------------------------------------------------------------------

set nmos_base 0.0
set base $nmos_base

set base [row $base {
    device tail  type n  w 20  l 2  nf 1  pitch 3.3
    pattern   {X T T T T T T T T X}
    kinds     {T {TX VBN VSS}}
    sd_nets   {TX}
    gate_nets {VBN}
} $rail_h]

set base [row $base {
    device casc  type n  w 10  l 1  nf 1  pitch 2.4
    pattern   {X T T T T T T T T X}
    kinds     {T {TAIL VBNC TX}}
    sd_nets   {TAIL TX}
    gate_nets {VBNC}
}]

set base [row $base {
    device pair  type n  w 25  l 3  nf 2  pitch 7.6
    pattern   {X A B B A X}
    kinds     {A {F1 INN TAIL} B {F2 INP TAIL}}
    sd_nets   {F1 TAIL F2}
    gate_nets {INN INP}
}]

set base [row $base {
    device pair  type n  w 25  l 3  nf 2  pitch 7.6
    pattern   {X B A A B X}
    kinds     {A {F1 INN TAIL} B {F2 INP TAIL}}
    sd_nets   {F1 TAIL F2}
    gate_nets {INN INP}
}]

set base [row $base {
    device load  type n  w 2  l 4  nf 1  pitch 5.3
    pattern   {X A B B A X}
    kinds     {A {Y1 D1 VSS} B {Y2 D1 VSS}}
    sd_nets   {Y1 Y2}
    gate_nets {D1}
}]

set lcasc_base $base
set base [row $base {
    device lcasc  type n  w 5  l 1  nf 2  pitch 3.9
    pattern   {X A B B A X}
    kinds     {A {D1 VBLC Y1} B {S1 VBLC Y2}}
    sd_nets   {D1 Y1 Y2 S1}
    gate_nets {VBLC}
}]

# ---------------------------------------------------------------------------
# PMOS rows
# ---------------------------------------------------------------------------

set pmos_base [expr {$base + 0.6}]
set base $pmos_base

set base [row $base {
    device pcasc  type p  w 10  l 0.5  nf 2  pitch 2.7
    pattern   {X A B B A X}
    kinds     {A {D1 VBPC F1} B {S1 VBPC F2}}
    sd_nets   {F1 D1 S1 F2}
    gate_nets {VBPC}
}]

set base [row $base {
    device source  type p  w 24  l 6  nf 1  pitch 7.3
    pattern   {X A B B A A B X}
    kinds     {A {F1 VBP VDD} B {F2 VBP VDD}}
    sd_nets   {F1 F2}
    gate_nets {VBP}
}]

set base [row $base {
    device source  type p  w 24  l 6  nf 1  pitch 7.3
    pattern   {X B A A B B A X}
    kinds     {A {F1 VBP VDD} B {F2 VBP VDD}}
    sd_nets   {F1 F2}
    gate_nets {VBP}
}]

set top_rail $base
tap_strip VDD $top_rail $rail_h
set top [expr {$top_rail + $rail_h}]

rect nwell [expr {-$edge - 0.3}] [expr {$pmos_base - 0.3}] \
           [expr {$edge + 0.3}]  [expr {$top + 0.3}]

# ---------------------------------------------------------------------------
# Supply spines
# ---------------------------------------------------------------------------

foreach side {-1 1} {
    set outer [expr {$side * $edge}]
    set inner [expr {$side * ($edge - $spine)}]
    rect m1 [expr {min($outer, $inner)}] $nmos_base \
            [expr {max($outer, $inner)}] [expr {$lcasc_base + $tap_h}]
    rect m1 [expr {min($outer, $inner)}] $pmos_base \
            [expr {max($outer, $inner)}] $top
}

# ---------------------------------------------------------------------------
# Risers
# ---------------------------------------------------------------------------

risers c1  F1    F2
risers c2  TAIL  TAIL
risers c2  D1    S1
risers c2  VBP   VBP
risers c3  TX    TX
risers c3  INN   INP
risers c3  Y1    Y2

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

proc net_y {net} {
    global tracks
    foreach entry $tracks {
        if {[lindex $entry 0] eq $net} {
            return [lindex $entry 1]
        }
    }
}

proc pin {name layer x y {port 0}} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    if {$port} {
        port make
    }
}

set c1 [dict get $column c1]
set c2 [dict get $column c2]
set c3 [dict get $column c3]
set left [expr {-$edge + 0.3}]

pin VDD   metal1 0                  [expr {$top_rail + $rail_h / 2}] 1
pin VSS   metal1 0                  [expr {$nmos_base + $rail_h / 2}] 1
pin INP   metal3 $c3                [net_y INP]                      1
pin INN   metal3 -$c3               [net_y INN]                      1
pin S1    metal3 $c2                [net_y S1]                       1
pin VBN   metal2 $left              [net_y VBN]                      1
pin VBNC  metal2 $left              [net_y VBNC]                     1
pin VBLC  metal2 $left              [net_y VBLC]                     1
pin VBP   metal3 -$c2               [net_y VBP]                      1
pin VBPC  metal2 $left              [net_y VBPC]                     1

pin TAIL  metal3 -$c2               [net_y TAIL]
pin TX    metal3 -$c3               [net_y TX]
pin F1    metal3 -$c1               [net_y F1]
pin F2    metal3 $c1                [net_y F2]
pin D1    metal3 -$c2               [net_y D1]
pin Y1    metal3 -$c3               [net_y Y1]
pin Y2    metal3 $c3                [net_y Y2]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

gds write ota_stage1
quit -noprompt
