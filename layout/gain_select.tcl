# ---------------------------------------------------------------------------
# gain_select.tcl  gain string and sense switches layout
# ---------------------------------------------------------------------------

units internal
drc off
source [file join [file dirname [info script]] draw.tcl]

# Start from a fresh cell, so that an old gain_select.mag in the build folder
# is never read in underneath the new drawing.
cellname create gain_select
load gain_select
box 0 0 0 0

set pins  {}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------
# The 200 units stand in five rows of 40 inside a ring of dummies, 42 by 7
# in all. The string snakes along the rows from OUT1 at the lower left to
# OUT2 at the upper right, so unit k and unit 199 - k lie point-symmetric
# about the centre, where RS99 and RS100 meet. The switches, the RANGE
# buffer and the lead capacitors sit in a strip above the ring.

set cell_w      263.0
set cell_h      115.3
set centre_x    131.5
set centre_y    43.8

set columns     42
set rows        7
set pitch_x     6.21
set pitch_y     12.22
set poly_half_w 2.865
set poly_half_h 5.85
set head_in     3.745    ;# head metal1, from the unit centre
set head_out    5.79
set head_half   2.845
set ring_gap    0.6
set ring_w      0.34

# switch strip
set n_low       88.5     ;# TG nfet diffusion
set n_high      93.5
set p_low       94.8     ;# TG pfet diffusion
set p_high      99.8
set well_low    94.2
set fb_y        93.95
set tap_land    89.1

# lead capacitors and string ends
set cap_half    14.43    ;# bottom plate metal3, half width
set cap_y       101.3
set riser_top   86.0

proc column_x {column} {
  return [expr {$::centre_x + ($column - ($::columns - 1) / 2.0) * $::pitch_x}]
}

proc row_y {row} {
  return [expr {$::centre_y + ($row - ($::rows - 1) / 2.0) * $::pitch_y}]
}

# array column and row of string unit k
proc place_of {k} {
  set row  [expr {$k / 40}]
  set step [expr {$k % 40}]
  set column [expr {$row % 2 ? 39 - $step : $step}]
  return [list [expr {$column + 1}] [expr {$row + 1}]]
}

# head metal1 of a row, y1 y2
proc head {row side} {
  set y [row_y $row]
  if {$side eq "top"} {
    return [list [expr {$y + $::head_in}] [expr {$y + $::head_out}]]
  }
  return [list [expr {$y - $::head_out}] [expr {$y - $::head_in}]]
}

proc head_y {row side} {
  lassign [head $row $side] y1 y2
  return [expr {($y1 + $y2) / 2}]
}

set tap_jog [row_y [expr {$rows - 1}]]

# Unit k leaves by its top head when k is even, so joint Nj (after unit
# j - 1) lies on the top heads for odd j and on the bottom heads for even j.
proc joint {j} {
  lassign [place_of [expr {$j - 1}]] c1 r1
  lassign [place_of $j] c2 r2
  if {$r1 != $r2} {
    error "N$j is a row turn"
  }
  set side [expr {($j - 1) % 2 ? "bottom" : "top"}]
  return [list [expr {([column_x $c1] + [column_x $c2]) / 2}] [head_y $r1 $side]]
}

# ---------------------------------------------------------------------------
# Resistor array
# ---------------------------------------------------------------------------

box 0 0 0 0
set array [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w 5.73 l 7.54 m $rows nx $columns guard 0]
getcell $array child 0 0 parent [um $centre_x] [um $centre_y]

# Row turn on metal2 over the dummy column beside it, three via1 on each
# bottom head. Metal2 keeps the turn off the active units.
proc turn {column low high} {
  set outward [expr {$column == 1 ? -1 : 1}]
  set x [column_x $column]
  set dummy [column_x [expr {$column + $outward}]]
  set y_low  [head_y $low bottom]
  set y_high [head_y $high bottom]
  foreach y [list $y_low $y_high] {
    foreach offset {0.9 1.5 2.1} {
      via1 [expr {$x + $outward * $offset}] $y
    }
    rect m2 [expr {$x + $outward * 0.7}] [expr {$y - 0.8}] \
        [expr {$dummy + $outward * 1.5}] [expr {$y + 0.8}]
  }
  rect m2 [expr {$dummy - 1.5}] [expr {$y_low - 0.8}] [expr {$dummy + 1.5}] [expr {$y_high + 0.8}]
}

# jumpers, all of one shape across the gap between heads
for {set k 0} {$k < 199} {incr k} {
  lassign [place_of $k] c1 r1
  lassign [place_of [expr {$k + 1}]] c2 r2
  if {$r1 != $r2} {
    turn $c1 $r1 $r2
    continue
  }
  lassign [head $r1 [expr {$k % 2 ? "bottom" : "top"}]] y1 y2
  set x [expr {([column_x $c1] + [column_x $c2]) / 2}]
  rect m1 [expr {$x - 0.56}] $y1 [expr {$x + 0.56}] $y2
}

# guard ring on VSS
set inner_x [expr {($columns - 1) / 2.0 * $pitch_x + $poly_half_w + $ring_gap}]
set inner_y [expr {($rows - 1) / 2.0 * $pitch_y + $poly_half_h + $ring_gap}]
set outer_x [expr {$inner_x + $ring_w}]
set outer_y [expr {$inner_y + $ring_w}]
set ring_low  [expr {$centre_y - $outer_y}]
set ring_high [expr {$centre_y + $outer_y}]
tap_box [expr {$centre_x - $outer_x}] $ring_low [expr {$centre_x + $outer_x}] [expr {$centre_y - $inner_y}]
tap_box [expr {$centre_x - $outer_x}] [expr {$centre_y + $inner_y}] [expr {$centre_x + $outer_x}] $ring_high
tap_box [expr {$centre_x - $outer_x}] $ring_low [expr {$centre_x - $inner_x}] $ring_high
tap_box [expr {$centre_x + $inner_x}] $ring_low [expr {$centre_x + $outer_x}] $ring_high

# Each dummy has its heads joined by a metal1 strip over the body and
# tied to the ring on its outer sides, so both ends sit on VSS. Narrow ties
# keep the ring and the dummies out of the wide-metal spacing rule.
set ring_in_x1 [expr {$centre_x - $inner_x - 0.1}]
set ring_in_x2 [expr {$centre_x + $inner_x + 0.1}]
set ring_in_y1 [expr {$centre_y - $inner_y - 0.1}]
set ring_in_y2 [expr {$centre_y + $inner_y + 0.1}]
for {set column 0} {$column < $columns} {incr column} {
  for {set row 0} {$row < $rows} {incr row} {
    if {$column > 0 && $column < $columns - 1 && $row > 0 && $row < $rows - 1} {
      continue
    }
    set x [column_x $column]
    set y1 [expr {$row == 0 ? $ring_in_y1 : [row_y $row] - $head_out}]
    set y2 [expr {$row == $rows - 1 ? $ring_in_y2 : [row_y $row] + $head_out}]
    rect m1 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    if {$column == 0 || $column == $columns - 1} {
      set edge [expr {$column == 0 ? $ring_in_x1 : $ring_in_x2}]
      foreach side {bottom top} {
        lassign [head $row $side] y1 y2
        rect m1 $edge $y1 $x $y2
      }
    }
  }
}

note [column_x 20.5] [row_y 3] "G = 100 middle"
note [column_x 15] [row_y 3] "G = 10 middle"
note [column_x 8] [row_y 1] "outer arm"
note [column_x 33] [row_y 5] "outer arm"
note [column_x 0] [row_y 3] "dummies"
note [expr {$centre_x + $inner_x}] [row_y 2] "guard ring"

# ---------------------------------------------------------------------------
# Kit transistors
# ---------------------------------------------------------------------------

# Places a device with its diffusion centred on x y and keeps its strips,
# diffusion edges and gate pad row.
proc fet {name model x y w l nf top bottom} {
  set pad [place_fet $model $x $y $w $l $nf $top $bottom]

  set pitch [expr {$l + 0.29}]
  set strips {}
  for {set i 0} {$i <= $nf} {incr i} {
    lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
  }
  set low  [expr {$y - $w / 2.0}]
  set high [expr {$y + $w / 2.0}]
  set reach [expr {($nf - 1) * $pitch / 2 + max(0.17, $l - 0.16) / 2 + 0.06}]
  set ::fets($name) [dict create x $x strips $strips low $low high $high pad $pad \
      pad_left [expr {$x - $reach}] pad_right [expr {$x + $reach}]]
}

proc strip {name index} {
  return [lindex [dict get $::fets($name) strips] $index]
}

proc fet_get {name key} {
  return [dict get $::fets($name) $key]
}

# m1 over the gate pads of a device, reaching to y
proc gate_bar {name y} {
  lassign [fet_get $name pad] y1 y2
  rect m1 [fet_get $name pad_left] [expr {min($y, $y1)}] [fet_get $name pad_right] [expr {max($y, $y2)}]
}


# ---------------------------------------------------------------------------
# Transmission gates
# ---------------------------------------------------------------------------
# Each gate stands over its tap's gap: the nfet on the ring, the pfet above
# it in the n-well, both in two fingers of 5 um. Their middle strips take
# the tap and their outer strips FB, and the strips run straight from one
# device to the other. Gate pads face outwards, the nfets' onto two tracks
# beside the ring and the pfets' onto two under the n-tap.

foreach {side sign} {1 -1 2 1} {
  foreach {kind gaps} {MS10 10 MS100 1} {
    set x [expr {$centre_x + $sign * $gaps * $pitch_x}]
    fet ${kind}N$side nfet_01v8_lvt $x [expr {($n_low + $n_high) / 2}] 5 0.35 2 0 1
    fet ${kind}P$side pfet_01v8_lvt $x [expr {($p_low + $p_high) / 2}] 5 0.35 2 1 0
    foreach index {0 1 2} {
      set strip_x [strip ${kind}N$side $index]
      rect m1 [expr {$strip_x - 0.115}] $n_high [expr {$strip_x + 0.115}] $p_low
    }
    foreach index {0 2} {
      via1 [strip ${kind}N$side $index] $fb_y
    }
  }
}

# gate tracks
set near_n [expr {$n_low - 0.405}]
set far_n  [expr {$n_low - 0.905}]
set near_p [expr {$p_high + 0.19}]
set far_p  [expr {$p_high + 0.65}]
rect m1 [fet_get MS100N1 pad_left] $near_n [fet_get MS100N2 pad_right] [expr {$near_n + 0.26}]
rect m1 [fet_get MS10N1 pad_left] $far_n [fet_get MS10N2 pad_right] [expr {$far_n + 0.3}]
rect m1 [fet_get MS100P1 pad_left] $near_p [fet_get MS100P2 pad_right] [expr {$near_p + 0.26}]
rect m1 [fet_get MS10P1 pad_left] $far_p [fet_get MS10P2 pad_right] [expr {$far_p + 0.3}]
foreach side {1 2} {
  gate_bar MS100N$side $near_n
  gate_bar MS10N$side $far_n
  gate_bar MS100P$side [expr {$near_p + 0.26}]
  gate_bar MS10P$side [expr {$far_p + 0.3}]
}

# n-well and its tap, the VDD rail
set well_x [expr {10 * $pitch_x + 1.4}]
set ntap_low [expr {$p_high + 1.18}]
rect nwell [expr {$centre_x - $well_x}] $well_low [expr {$centre_x + $well_x}] [expr {$ntap_low + 0.64}]
ntap_box [expr {$centre_x - $well_x + 0.4}] $ntap_low [expr {$centre_x + $well_x - 0.4}] [expr {$ntap_low + 0.34}]
rect m1 0 [expr {$ntap_low - 0.03}] [expr {$centre_x - $well_x + 0.4}] [expr {$ntap_low + 0.54}]
rect m1 [expr {$centre_x + $well_x - 0.4}] [expr {$ntap_low - 0.03}] $cell_w [expr {$ntap_low + 0.54}]

note $centre_x [expr {($n_low + $p_high) / 2}] "RANGE buffer"
note [expr {$centre_x - $pitch_x}] $n_low "G = 100 switch"
note [expr {$centre_x - 10 * $pitch_x}] $n_low "G = 10 switch"

# ---------------------------------------------------------------------------
# Sense taps
# ---------------------------------------------------------------------------
# Each tap leaves its joint by a via1 and runs on metal2 up the gap to the
# middle strip of its switch, jogging over the top dummy row where the two
# differ. No string current flows in it.

foreach {j switch} {90 MS10N1  99 MS100N1  101 MS100N2  110 MS10N2} {
  lassign [joint $j] x0 y0
  set x [fet_get $switch x]
  via1 $x0 $y0
  rect m2 [expr {$x0 - 0.15}] [expr {$y0 - 0.18}] [expr {$x0 + 0.15}] [expr {$tap_jog + 0.15}]
  rect m2 [expr {min($x0, $x) - 0.15}] [expr {$tap_jog - 0.15}] [expr {max($x0, $x) + 0.15}] [expr {$tap_jog + 0.15}]
  rect m2 [expr {$x - 0.15}] [expr {$tap_jog - 0.15}] [expr {$x + 0.15}] [expr {$tap_land + 0.18}]
  via1 $x $tap_land
  net_label N$j m2 [expr {$x - 0.15}] [expr {$tap_jog + 1.0}] [expr {$x + 0.15}] [expr {$tap_jog + 1.3}]
}

# ---------------------------------------------------------------------------
# RANGE buffer
# ---------------------------------------------------------------------------
# Two inverters between the G = 100 switches, each nfet on top of the nfet
# row with its gate pad facing the pfet's. Sources reach the ring and the
# n-tap on metal2 across the gate tracks.

set p_y [expr {$p_low + 1.0}]
foreach {inverter dx} {MI1 -2.0 MI2 2.0} {
  set x [expr {$centre_x + $dx}]
  fet ${inverter}N nfet_01v8 $x [expr {$n_high - 0.5}] 1 0.15 1 1 0
  fet ${inverter}P pfet_01v8 $x $p_y 2 0.5 1 0 1

  # gates
  rect m1 [expr {$x - 0.145}] [lindex [fet_get ${inverter}N pad] 0] \
      [expr {$x + 0.145}] [lindex [fet_get ${inverter}P pad] 1]

  # The nfet's strips are too close for two via1 side by side, so its
  # source takes the lower end and its drain the upper.
  set s [strip ${inverter}N 0]
  set y [expr {$n_high - 0.85}]
  via1 $s $y
  via1 $s [expr {$ring_high - 0.17}]
  rect m2 [expr {$s - 0.13}] [expr {$ring_high - 0.35}] [expr {$s + 0.13}] [expr {$y + 0.18}]
  set s [strip ${inverter}P 0]
  via1 $s $p_y
  via1 $s [expr {$ntap_low + 0.17}]
  rect m2 [expr {$s - 0.13}] [expr {$p_y - 0.18}] [expr {$s + 0.13}] [expr {$ntap_low + 0.35}]

  # drains
  set dn [strip ${inverter}N 1]
  set dp [strip ${inverter}P 1]
  set y [expr {$n_high - 0.15}]
  via1 $dn $y
  via1 $dp $p_y
  rect m2 [expr {$dn - 0.13}] [expr {$y - 0.18}] [expr {$dp + 0.13}] [expr {$p_y + 0.18}]
}

# RANGE onto the first gate, from the top edge
set range_x [expr {$centre_x - 4.0}]
via1 $range_x $fb_y
rect m1 [expr {$range_x - 0.18}] [expr {$fb_y - 0.13}] [expr {$centre_x - 2.0 + 0.145}] [expr {$fb_y + 0.13}]
rect m2 [expr {$range_x - 0.15}] [expr {$fb_y - 0.18}] [expr {$range_x + 0.15}] $cell_h
dict set pins RANGE [list m2 [expr {$range_x - 0.15}] [expr {$cell_h - 0.5}] [expr {$range_x + 0.15}] $cell_h]

# RANGEB: first drains, second gate, the far nfet track and the near pfet track
set rangeb_x [expr {$centre_x - 1.0}]
rect m2 [expr {$rangeb_x - 0.15}] [expr {$far_n + 0.15 - 0.18}] [expr {$rangeb_x + 0.15}] [expr {$near_p + 0.13 + 0.18}]
via1 $rangeb_x [expr {$far_n + 0.15}]
via1 $rangeb_x [expr {$near_p + 0.13}]
via1 $rangeb_x $fb_y
rect m1 [expr {$rangeb_x - 0.18}] [expr {$fb_y - 0.13}] [expr {$centre_x + 2.0 + 0.145}] [expr {$fb_y + 0.13}]
rect m2 [strip MI1P 1] [expr {$p_y - 0.15}] $rangeb_x [expr {$p_y + 0.15}]
net_label RANGEB m2 [expr {$rangeb_x - 0.15}] [expr {$n_low + 0.5}] [expr {$rangeb_x + 0.15}] [expr {$n_low + 0.8}]

# RANGEP: second drains, the near nfet track and the far pfet track
set rangep_x [expr {$centre_x + 3.8}]
rect m2 [expr {$rangep_x - 0.15}] [expr {$near_n + 0.13 - 0.18}] [expr {$rangep_x + 0.15}] [expr {$far_p + 0.15 + 0.18}]
via1 $rangep_x [expr {$near_n + 0.13}]
via1 $rangep_x [expr {$far_p + 0.15}]
rect m2 [strip MI2P 1] [expr {$p_y - 0.15}] $rangep_x [expr {$p_y + 0.15}]
net_label RANGEP m2 [expr {$rangep_x - 0.15}] [expr {$n_low + 0.5}] [expr {$rangep_x + 0.15}] [expr {$n_low + 0.8}]

# ---------------------------------------------------------------------------
# Lead capacitors and string ends
# ---------------------------------------------------------------------------
# OUT1 and OUT2 enter the string beside their pins. The capacitors' top
# plates reach them over the outer dummy columns on metal3, and their bottom
# plates meet FB1 and FB2 in the strip.

box 0 0 0 0
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 27 l 27 m 1 nx 1]
set cap_x1 [expr {$cap_half + 0.5}]
set cap_x2 [expr {$cell_w - $cap_x1}]
getcell $cap child 0 0 parent [um $cap_x1] [um $cap_y]
getcell $cap child 0 0 parent [um $cap_x2] [um $cap_y]

# ends: k, pin edge, outward
foreach {k net edge outward} [list 0 OUT1 0 -1 199 OUT2 $cell_w 1] {
  lassign [place_of $k] column row
  set x [column_x $column]
  set y [head_y $row bottom]
  foreach offset {-1.8 -0.6 0.6 1.8} {
    via1 [expr {$x + $offset}] $y
  }
  rect m2 [expr {$x - $outward * 2.1}] [expr {$y - 0.9}] $edge [expr {$y + 0.9}]
  set riser [column_x [expr {$column + $outward}]]
  foreach offset {-0.7 0 0.7} {
    via2 [expr {$riser + $offset}] $y
  }
  rect m3 [expr {$riser - 1.5}] [expr {$y - 0.9}] [expr {$riser + 1.5}] $riser_top
  via3 $riser [expr {$riser_top - 0.5}]
  rect m4 [expr {$riser - 1.5}] [expr {$riser_top - 1.0}] [expr {$riser + 1.5}] [expr {$cap_y - 12.7}]
  dict set pins $net [list m2 [expr {min($edge, $edge - $outward * 0.6)}] [expr {$y - 0.9}] \
      [expr {max($edge, $edge - $outward * 0.6)}] [expr {$y + 0.9}]]
}

# FB tracks, from each capacitor's bottom plate to its switches
foreach {net cap_x sign} [list FB1 $cap_x1 1 FB2 $cap_x2 -1] {
  set tab [expr {$cap_x + $sign * ($cap_half - 0.16)}]
  set via_x [expr {$tab + $sign * 1.5}]
  rect m3 $tab [expr {$fb_y - 0.35}] [expr {$tab + $sign * 2.1}] [expr {$fb_y + 0.35}]
  via2 $via_x $fb_y
  set inner [expr {[strip [expr {$sign > 0 ? "MS100N1" : "MS100N2"}] [expr {$sign > 0 ? 2 : 0}]] + $sign * 0.18}]
  rect m2 [expr {$via_x - $sign * 0.3}] [expr {$fb_y - 0.15}] $inner [expr {$fb_y + 0.15}]
  set pin_x [expr {$sign > 0 ? 40.0 : $cell_w - 40.0}]
  rect m2 [expr {$pin_x - 0.15}] [expr {$fb_y - 0.15}] [expr {$pin_x + 0.15}] $cell_h
  dict set pins $net [list m2 [expr {$pin_x - 0.15}] [expr {$cell_h - 0.5}] [expr {$pin_x + 0.15}] $cell_h]
}

note $cap_x1 $cap_y "CL1"
note $cap_x2 $cap_y "CL2"

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

dict set pins VDD [list m1 0 [expr {$ntap_low - 0.03}] 0.6 [expr {$ntap_low + 0.54}]]
dict set pins VSS [list m1 10.0 0 12.0 [expr {$ring_low + 0.2}]]
foreach net {VDD VSS OUT1 OUT2 FB1 FB2 RANGE} {
  lassign [dict get $pins $net] layer x1 y1 x2 y2
  pin $net $layer $x1 $y1 $x2 $y2
  note [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $net
}

# ---------------------------------------------------------------------------
# Checks and output
# ---------------------------------------------------------------------------

finish_cell gain_select
quit -noprompt
