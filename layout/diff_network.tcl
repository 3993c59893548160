# ---------------------------------------------------------------------------
# diff_network.tcl  difference-network layout, Magic batch script
# ---------------------------------------------------------------------------
# Run from build/layout by 'make build/layout/diff_network.gds'.

units internal
drc off
source [file join [file dirname [info script]] draw.tcl]

# Start from a fresh cell, so that an old diff_network.mag in the build
# folder is never read in underneath the new drawing.
cellname create diff_network
load diff_network
box 0 0 0 0

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------
# One row of 42 res_high_po units (ten for each arm, a dummy at each end)
# sits inside a p-tap ring on VSS. Series joints are metal1 jumpers nested
# above and below the row, arm ends rise on metal2 to metal3 tracks over the
# ring, and CF and CP are stacked at the right end of the row.

set units       42
set pitch       3.33     ;# generator's unit pitch at w = 2.85 um
set body_half   1.425    ;# half the poly width
set pad_half    1.405    ;# half the metal1 head width
set pad_inner   21.275   ;# row centre to head metal1, both ends
set pad_outer   23.32

set ring_low    0.3      ;# outer edges of the tap ring's contacts
set ring_left   0.3
set ring_w      0.34
set ring_gap    1.0      ;# tap to resistor poly, across the row
set ring_clear  0.4      ;# ring metal1 to the outer jumper track
set cap_space   1.2      ;# ring metal1 to the capacitor column
set level_w     0.5      ;# jumper tracks
set level_gap   0.3
set track_w     0.5      ;# metal3 tracks over the ring
set track_pitch 1.0
set strap_w     0.5

set x0      [expr {$ring_left + $ring_w + $ring_gap + $body_half}]
set row_y   [expr {$ring_low + $ring_w + 0.03 + $ring_clear + $pad_outer \
    + 3 * ($level_w + $level_gap)}]
set ring_right [expr {$x0 + ($units - 1) * $pitch + $body_half + $ring_gap}]
set ring_top   [expr {$row_y + $pad_outer + 3 * ($level_w + $level_gap) + 0.03 + $ring_clear}]

proc unit_x {i} {
  return [expr {$::x0 + $i * $::pitch}]
}

# metal1 head at one end of a unit, as {x1 y1 x2 y2}
proc head {i end} {
  set x [unit_x $i]
  if {$end eq "top"} {
    set y1 [expr {$::row_y + $::pad_inner}]
    set y2 [expr {$::row_y + $::pad_outer}]
  } else {
    set y1 [expr {$::row_y - $::pad_outer}]
    set y2 [expr {$::row_y - $::pad_inner}]
  }
  return [list [expr {$x - $::pad_half}] $y1 [expr {$x + $::pad_half}] $y2]
}

proc head_y {end} {
  lassign [head 0 $end] x1 y1 x2 y2
  return [expr {($y1 + $y2) / 2}]
}

# ---------------------------------------------------------------------------
# Resistor row
# ---------------------------------------------------------------------------
# Units sit in groups of ABCD DCBA, so every arm has its centroid at the
# row's centre. Index 0 and 41 are the dummies.

box 0 0 0 0
set row [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 \
    w 2.85 l 42.6 m 1 nx $units guard 0]
getcell $row child 0 0 parent [um [expr {$x0 + ($units - 1) * $pitch / 2}]] [um $row_y]

# ---------------------------------------------------------------------------
# Series joints
# ---------------------------------------------------------------------------
# Each arm runs through its units in order along the row, so its joints
# alternate between the lower and upper heads. In every group the four
# joints of one end are nested: the innermost pair abuts and is bridged at
# the heads, the outer three take tracks at growing distance from the row.

# Joint between units a and b at one end, on the given level (0 at the heads).
proc joint {a b end level} {
  lassign [head $a $end] ax1 ay1 ax2 ay2
  lassign [head $b $end] bx1 by1 bx2 by2
  if {$level == 0} {
    rect m1 $ax1 $ay1 $bx2 $by2
    return
  }
  set step [expr {$::level_gap + ($level - 1) * ($::level_w + $::level_gap)}]
  if {$end eq "top"} {
    set t1 [expr {$ay2 + $step}]
    set t2 [expr {$t1 + $::level_w}]
    rect m1 $ax1 $ay1 $ax2 $t2
    rect m1 $bx1 $by1 $bx2 $t2
  } else {
    set t2 [expr {$ay1 - $step}]
    set t1 [expr {$t2 - $::level_w}]
    rect m1 $ax1 $t1 $ax2 $ay2
    rect m1 $bx1 $t1 $bx2 $by2
  }
  rect m1 $ax1 $t1 $bx2 $t2
}

# lower heads, inside each group
for {set base 0} {$base < 40} {incr base 8} {
  joint [expr {$base + 4}] [expr {$base + 5}] bottom 0
  joint [expr {$base + 3}] [expr {$base + 6}] bottom 1
  joint [expr {$base + 2}] [expr {$base + 7}] bottom 2
  joint [expr {$base + 1}] [expr {$base + 8}] bottom 3
}

# upper heads, across each boundary between groups
for {set centre 8} {$centre < 40} {incr centre 8} {
  joint $centre [expr {$centre + 1}] top 0
  joint [expr {$centre - 1}] [expr {$centre + 2}] top 1
  joint [expr {$centre - 2}] [expr {$centre + 3}] top 2
  joint [expr {$centre - 3}] [expr {$centre + 4}] top 3
}

# SUMN and SUMP join their two arms at the right end
joint 37 38 top 0
joint 39 40 top 0

note [unit_x 20.5] $row_y "RA, RB, RC, RD in ABCD DCBA groups"
note [unit_x 0] $row_y "dummy"
note [unit_x 41] $row_y "dummy"
note [unit_x 4.5] [expr {$row_y - $pad_outer - 1.2}] "series joints"

# ---------------------------------------------------------------------------
# Tap ring
# ---------------------------------------------------------------------------

set left  $ring_left
set right [expr {$ring_right + $ring_w}]
set low   $ring_low
set high  [expr {$ring_top + $ring_w}]
tap_box $left $low $right [expr {$low + $ring_w}]
tap_box $left [expr {$high - $ring_w}] $right $high
tap_box $left $low [expr {$left + $ring_w}] $high
tap_box $ring_right $low $right $high

# The dummies are tied at both heads to the ring beside them.
foreach {i side} [list 0 [expr {$left + $ring_w}] 41 $ring_right] {
  foreach end {top bottom} {
    lassign [head $i $end] x1 y1 x2 y2
    rect m1 [expr {min($x1, $side)}] $y1 [expr {max($x2, $side)}] $y2
  }
}

note $left [expr {$row_y + 10}] "p-tap ring on VSS"

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------
# CF and CP are the same generator cell. Each top plate is reached on metal4
# from above, each bottom plate through the generator's metal4 bar at the
# cell's right side.

set cap_half_w  13.43    ;# generator's metal3 frame, half width
set cap_half_h  12.7
set plate_left  13.035   ;# metal4 top plate, left of the cell's centre
set plate_right 11.575
set plate_half  12.305
set bar_x1      12.93    ;# metal4 bar over the bottom plate
set bar_x2      13.41
set bar_half    12.64
set cap_gap     1.6      ;# between the two metal3 frames
set capm_clear  1.25     ;# metal3 frame to unrelated metal3

set cap_x  [expr {$right + 0.03 + $cap_space + $cap_half_w}]
set cp_y   [expr {$ring_low + $cap_half_h}]
set cf_y   [expr {$cp_y + 2 * $cap_half_h + $cap_gap}]

foreach {name y} [list CP $cp_y CF $cf_y] {
  box 0 0 0 0
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
      w 25 l 25 m 1 nx 1 ny 1]
  getcell $cell child 0 0 parent [um $cap_x] [um $y]
  note $cap_x $y $name
}

# ---------------------------------------------------------------------------
# Tracks and pins
# ---------------------------------------------------------------------------

set cell_right [expr {$cap_x + $bar_x2 + 0.35 + $strap_w}]
set track_low [expr {max($high + 0.03 + 0.7, $cf_y + $cap_half_h + $capm_clear)}]
set track_y [dict create]
foreach {net level} {IN1 0 SUMN 0 IN2 1 SUMP 1 VREF 2 OUT 3} {
  dict set track_y $net [expr {$track_low + $track_w / 2 + $level * $track_pitch}]
}

proc track {net x1 x2} {
  set y [dict get $::track_y $net]
  rect m3 $x1 [expr {$y - $::track_w / 2}] $x2 [expr {$y + $::track_w / 2}]
}

# Arm end on metal2, from its upper head to its own track.
proc riser {i net} {
  set x [unit_x $i]
  set y1 [head_y top]
  set y2 [dict get $::track_y $net]
  via1 $x $y1
  rect m2 [expr {$x - 0.25}] [expr {$y1 - 0.2}] [expr {$x + 0.25}] [expr {$y2 + 0.2}]
  via2 $x $y2
}

# Metal4 strap at x from y1 down to y2, with a via3 onto the track at y1.
proc strap {net x y2} {
  set y1 [dict get $::track_y $net]
  rect m4 [expr {$x - $::strap_w / 2}] [expr {min($y1, $y2) - 0.2}] \
      [expr {$x + $::strap_w / 2}] [expr {max($y1, $y2) + 0.2}]
  via3 $x $y1
}

riser 1 IN1
riser 2 VREF
riser 3 IN2
riser 4 OUT
riser 38 SUMN
riser 40 SUMP

track IN1  0 [expr {[unit_x 1] + 0.25}]
track IN2  0 [expr {[unit_x 3] + 0.25}]
track VREF 0 $cell_right
track OUT  0 $cell_right
track SUMN [expr {[unit_x 38] - 0.25}] $cell_right
track SUMP [expr {[unit_x 40] - 0.25}] $cell_right

# SUMN onto the CF top plate
strap SUMN $cap_x [expr {$cf_y + $plate_half - 0.5}]

# OUT up the CF bar
strap OUT [expr {$cap_x + ($bar_x1 + $bar_x2) / 2}] [expr {$cf_y + $bar_half - 0.5}]

# SUMP past the left of CF and into the CP top plate from the side
set x [expr {$cap_x - $cap_half_w - 0.35 - $strap_w / 2}]
set y [expr {$cp_y + $plate_half - 1.0}]
strap SUMP $x $y
rect m4 [expr {$x - $strap_w / 2}] [expr {$y - 0.5}] \
    [expr {$cap_x - $plate_left + 1.0}] [expr {$y + 0.5}]

# VREF past the right of CF and onto the CP bar between the capacitors
set x [expr {$cap_x + $bar_x2 + 0.35 + $strap_w / 2}]
set y [expr {$cp_y + $bar_half - 0.3}]
strap VREF $x $y
rect m4 [expr {$cap_x + $bar_x1}] [expr {$y - 0.2}] [expr {$x + $strap_w / 2}] [expr {$y + 0.6}]

note [unit_x 2.5] [dict get $track_y VREF] "arm ends"

# pins at the cell edge
foreach net {IN1 IN2 VREF OUT} {
  set y [dict get $track_y $net]
  pin $net m3 0 [expr {$y - $track_w / 2}] 0.5 [expr {$y + $track_w / 2}]
  note 0.25 $y $net
}
foreach net {SUMN SUMP} {
  set y [dict get $track_y $net]
  pin $net m3 [expr {$cell_right - 0.5}] [expr {$y - $track_w / 2}] \
      $cell_right [expr {$y + $track_w / 2}]
  note [expr {$cell_right - 0.25}] $y $net
}
pin VSS m1 $left $low [expr {$left + 1.0}] [expr {$low + $ring_w}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

finish_cell diff_network
quit -noprompt
