# ---------------------------------------------------------------------------
# bias_bank.tcl  bias bank layout, Magic batch script
# ---------------------------------------------------------------------------

units internal
drc off
source [file join [file dirname [info script]] draw.tcl]

# Start from a fresh cell, so that an old bias_bank.mag in the build folder
# is never read in underneath the new drawing.
cellname create bias_bank
load bias_bank
box 0 0 0 0

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

# m2 track from x1 to x2 at y, 0.3 um wide
proc track {x1 x2 y} {
  rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.15}] \
      [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.15}]
}

# m3 spine at x from y1 to y2, 0.4 um wide
proc riser {x y1 y2} {
  rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.25}] \
      [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.25}]
}

# Tap strip on its contact box, with li and, unless bare, mcon and metal1.
# Bare strips cross under device wiring and reach metal through the ring.
proc tap {kind x1 y1 x2 y2 {bare 0}} {
  set long [expr {($x2 - $x1) > ($y2 - $y1) ? "x" : "y"}]
  if {$long eq "x"} {
    set li   [list [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2]
    set diff [list [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2]
    set m1   [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] \
                   [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
  } else {
    set li   [list $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]]
    set diff [list $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]]
    set m1   [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] \
                   [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
  }
  rect [expr {$kind eq "p" ? "psd" : "nsd"}] {*}$diff
  rect [expr {$kind eq "p" ? "psc" : "nsc"}] $x1 $y1 $x2 $y2
  rect li {*}$li
  if {!$bare} {
    rect mcon $x1 $y1 $x2 $y2
    rect m1 {*}$m1
  }
}

# mcon and metal1 on a stretch of a bare strip
proc tap_contact {x1 y1 x2 y2} {
  rect mcon $x1 $y1 $x2 $y2
  rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
}

# port with its note for the picture
proc port_label {name layer x1 y1 x2 y2} {
  pin $name $layer $x1 $y1 $x2 $y2
  note [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $name
}

# ---------------------------------------------------------------------------
# Kit transistors
# ---------------------------------------------------------------------------

# Places a device with its diffusion centred on x y and returns its strips,
# diffusion edges and gate pad row.
proc fet {model x y w l nf top bottom} {
  set pad_y [place_fet $model $x $y $w $l $nf $top $bottom]

  set pitch [expr {$l + 0.29}]
  set strips {}
  for {set i 0} {$i <= $nf} {incr i} {
    lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
  }
  set pad  [expr {max(($pitch - 0.33) / 2, 0.145)}]
  set low  [expr {$y - $w / 2.0}]
  set high [expr {$y + $w / 2.0}]
  return [dict create x $x strips $strips low $low high $high \
      gate_left  [expr {min([lindex $strips 0] + $pitch / 2, $x) - $pad}] \
      gate_right [expr {max([lindex $strips end] - $pitch / 2, $x) + $pad}] \
      pad_low [lindex $pad_y 0] pad_high [lindex $pad_y 1]]
}

proc strip {device index} {
  return [lindex [dict get $device strips] $index]
}

# Metal1 over every strip and the gate contacts of a dummy, reaching to y.
proc tie_dummy {device y} {
  set strips [dict get $device strips]
  set y1 [expr {min($y, [dict get $device pad_low])}]
  set y2 [expr {max($y, [dict get $device pad_high])}]
  if {[dict get $device pad_low] > [dict get $device high]} {
    set y1 [expr {min($y1, [dict get $device high] - 0.3)}]
  } else {
    set y2 [expr {max($y2, [dict get $device low] + 0.3)}]
  }
  rect m1 [expr {[lindex $strips 0] - 0.115}] $y1 [expr {[lindex $strips end] + 0.115}] $y2
}

# Gate bar over the contacts of devices from first to last, reaching to y.
proc gate_bar {first last y} {
  set y1 [expr {min($y, [dict get $first pad_low])}]
  set y2 [expr {max($y, [dict get $first pad_high])}]
  rect m1 [dict get $first gate_left] $y1 [dict get $last gate_right] $y2
}

# Strip stretched from the diffusion edge to y.
proc stretch {device index y} {
  set x [strip $device $index]
  set edge [expr {$y > [dict get $device high] ? [dict get $device high] : [dict get $device low]}]
  rect m1 [expr {$x - 0.115}] [expr {min($y, $edge)}] [expr {$x + 0.115}] [expr {max($y, $edge)}]
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# The NMOS array sits at the lower left with the source units over it and
# the resistor arrays at the lower right. The bias lines rise on metal3
# spines between the two lower blocks, where the pulldown clamps sit too.
# Every n-well stays 0.65 um inside the cell edge, over half the n-well
# spacing (nwell.2a, 1.27 um), so that cells can abut on any side.

set well_left   0.2
set well_right  65.47
set well_top    62.85
set well_margin 0.65
set cell_left   [expr {$well_left - $well_margin}]
set cell_right  [expr {$well_right + $well_margin}]
set cell_h      [expr {$well_top + $well_margin}]
set nmos_x0     3.4
set nmos_pitch  5.6
set sink_y      7.0
set casc_y      18.6
set nring_right 38.835
set nring_top   26.2

set spine_x [dict create VBN 39.8 VBNC 40.6 VBTC 41.4 VBP 42.2 VBP2 43.0 VBPC 43.8 VBLC 44.6]
set spine_reach [dict create]

proc spine {net} {
  return [dict get $::spine_x $net]
}

# via2 onto a spine, which then spans at least to y
proc reach {net y} {
  dict lappend ::spine_reach $net $y
  via2 [spine $net] $y
}

proc nmos_x {column} {
  return [expr {$::nmos_x0 + $column * $::nmos_pitch}]
}

# ---------------------------------------------------------------------------
# NMOS array
# ---------------------------------------------------------------------------

# sink row: dummy, MNL0[0], MNL1, MNL2, MNL0[1], dummy, then MTB
# cascode row: dummy, MNC0[0], MNC1, MNC2, MNC0[1], MTD, dummy
set sink {}
set casc {}
for {set c 0} {$c <= 5} {incr c} {
  lappend sink [fet nfet_01v8 [nmos_x $c] $sink_y 10 2 2 0 1]
}
for {set c 0} {$c <= 6} {incr c} {
  lappend casc [fet nfet_01v8 [nmos_x $c] $casc_y 10 1 2 1 0]
}
set tb_low [expr {[dict get [lindex $sink 1] high] - 3.5}]
set mtb [fet nfet_01v8 [nmos_x 6] [expr {$tb_low + 1.75}] 3.5 2 1 0 1]

# guard ring on the VSS rail, and the strip between the rows
set mid_tap [expr {[dict get [lindex $sink 1] high] + 0.3}]
tap p 0.4 0.3 [expr {$nring_right + 0.17}] 0.47
rect m1 $cell_left 0 $cell_right 0.8
tap p 0.4 0.42 0.57 [expr {$nring_top + 0.05}]
tap p $nring_right 0.42 [expr {$nring_right + 0.17}] [expr {$nring_top + 0.05}]
tap p 0.4 $nring_top [expr {$nring_right + 0.17}] [expr {$nring_top + 0.17}]
tap p 0.57 $mid_tap $nring_right [expr {$mid_tap + 0.17}] 1

# dummies
foreach c {0 5} { tie_dummy [lindex $sink $c] 0.4 }
foreach c {0 6} { tie_dummy [lindex $casc $c] [expr {$nring_top + 0.1}] }

# sink to cascode links
for {set c 1} {$c <= 4} {incr c} {
  set x [nmos_x $c]
  rect m1 [expr {$x - 0.115}] [dict get [lindex $sink $c] high] \
      [expr {$x + 0.115}] [dict get [lindex $casc $c] low]
}
set link_y [expr {($mid_tap + 0.17 + [dict get [lindex $casc 1] low]) / 2}]
foreach {net c} {NX1 2 NX2 3} {
  set x [nmos_x $c]
  net_label $net m1 [expr {$x - 0.1}] [expr {$link_y - 0.05}] [expr {$x + 0.1}] [expr {$link_y + 0.05}]
}

# sink sources and NX0
set vss_y [expr {$sink_y - 3.0}]
set nx0_y [expr {$sink_y + 3.0}]
track 0.485 [strip [lindex $sink 4] 2] $vss_y
via1 0.485 $vss_y
for {set c 1} {$c <= 4} {incr c} {
  via1 [strip [lindex $sink $c] 0] $vss_y
  via1 [strip [lindex $sink $c] 2] $vss_y
}
track [nmos_x 1] [nmos_x 4] $nx0_y
via1 [nmos_x 1] $nx0_y
via1 [nmos_x 4] $nx0_y
set x [expr {[nmos_x 2] + 2.8}]
net_label NX0 m2 [expr {$x - 0.1}] [expr {$nx0_y - 0.1}] [expr {$x + 0.1}] [expr {$nx0_y + 0.1}]

# VBN gate line under the sinks
set vbn_gate_y 1.27
gate_bar [lindex $sink 1] [lindex $sink 4] 1.0
track [expr {[nmos_x 1] + 2.8}] [spine VBN] $vbn_gate_y
for {set c 1} {$c <= 3} {incr c} {
  via1 [expr {[nmos_x $c] + 2.8}] $vbn_gate_y
}
reach VBN $vbn_gate_y

# cascode gate lines, VBNC on MNC0, MNC1 and MNC2, VBTC on MTD
set vbnc_gate_y [expr {[dict get [lindex $casc 1] high] + 0.9}]
set vbtc_gate_y [expr {[dict get [lindex $casc 1] high] + 1.6}]
gate_bar [lindex $casc 1] [lindex $casc 4] [expr {$vbnc_gate_y + 0.25}]
gate_bar [lindex $casc 5] [lindex $casc 5] [expr {$vbtc_gate_y + 0.25}]
set x [expr {[nmos_x 2] + 2.8}]
track $x [spine VBNC] $vbnc_gate_y
via1 $x $vbnc_gate_y
reach VBNC $vbnc_gate_y
track [nmos_x 5] [spine VBTC] $vbtc_gate_y
via1 [nmos_x 5] $vbtc_gate_y
reach VBTC $vbtc_gate_y

# cascode drains
set drain_y [dict create VBN [expr {$casc_y - 3.6}] VBP [expr {$casc_y - 1.6}] \
    VBP2 [expr {$casc_y + 0.4}] VBTC [expr {$casc_y + 2.4}]]
set drain_columns [dict create VBN {1 4} VBP {2} VBP2 {3} VBTC {5}]
foreach net {VBN VBP VBP2 VBTC} {
  set y [dict get $drain_y $net]
  set columns [dict get $drain_columns $net]
  track [strip [lindex $casc [lindex $columns 0]] 0] [spine $net] $y
  foreach c $columns {
    via1 [strip [lindex $casc $c] 0] $y
    via1 [strip [lindex $casc $c] 2] $y
  }
  reach $net $y
}

# MTD source to MTB drain, and MTB source to the strip between the rows
set tb_y [expr {$mid_tap + 0.55}]
set mtd [lindex $casc 5]
stretch $mtd 1 [expr {$tb_y - 0.115}]
stretch $mtb 0 [expr {$tb_y + 0.115}]
rect m1 [expr {[strip $mtd 1] - 0.115}] [expr {$tb_y - 0.115}] \
    [expr {[strip $mtb 0] + 0.115}] [expr {$tb_y + 0.115}]
set x [expr {([strip $mtd 1] + [strip $mtb 0]) / 2}]
net_label TB m1 [expr {$x - 0.1}] [expr {$tb_y - 0.05}] [expr {$x + 0.1}] [expr {$tb_y + 0.05}]
set x [strip $mtb 1]
stretch $mtb 1 [expr {$mid_tap + 0.17}]
tap_contact [expr {$x - 0.085}] $mid_tap [expr {$x + 0.085}] [expr {$mid_tap + 0.17}]

# MTB gate
set x [nmos_x 6]
set y [expr {[dict get $mtb pad_low] - 0.5}]
gate_bar $mtb $mtb [expr {$y - 0.25}]
via1 $x $y
track $x [spine VBTC] $y
reach VBTC $y

note [nmos_x 2.5] $sink_y "sink units"
note [nmos_x 2.5] $casc_y "cascode units"
note [nmos_x 5] $casc_y "MTD"
note [nmos_x 6] [expr {$tb_low + 1.75}] "MTB"
note [nmos_x 0] $sink_y "dummies"
note 0.5 [expr {$nring_top - 3}] "guard ring"

# ---------------------------------------------------------------------------
# PMOS source units
# ---------------------------------------------------------------------------

set load_y    44.27
set load_tap  26.8
set rail_tap  62.45
set ring_x    {0.515 35.265}
set tap_gap   0.35
set px_y      [dict create PX3 46.0 PX0 46.7 PX4 47.4]
set vdd_y     55.0

# The units are drawn whole, as in the op-amp, with a tap column on either
# side of each to keep the diffusion within reach of a tap. The dummies have
# the units' width but a 1 um gate, which gives the outer units the same
# edges beside them at a sixth of the area.
# column order: dummy, MPL3, MPL0, MPL4, dummy
set order  {D PX3 PX0 PX4 D}
set cursor [expr {[lindex $ring_x 0] + 0.17}]
set load {}
set inner_taps {}
foreach kind $order {
  set dummy [expr {$kind eq "D"}]
  set w [expr {$dummy ? 1.58 : 9.08}]
  set x [expr {$cursor + $tap_gap + $w / 2}]
  lappend load [fet pfet_01v8 $x $load_y 34 [expr {$dummy ? 1 : 8.5}] 1 1 0]
  set cursor [expr {$cursor + $tap_gap + $w}]
  if {[llength $load] < 5} {
    set cursor [expr {$cursor + $tap_gap}]
    lappend inner_taps $cursor
    set cursor [expr {$cursor + 0.17}]
  }
}

# The VDD well steps back from the resistor ring, MLD and the switch's well.
rect nwell $well_left [expr {$load_tap - 0.18}] 45.2 $well_top
rect nwell 45.2 28.95 48.9 $well_top
rect nwell 48.9 33.7 58.0 $well_top
rect nwell 58.0 43.67 $well_right $well_top

# rail, ring and the columns between the units
tap n [lindex $ring_x 0] $rail_tap [expr {$well_right - 0.35}] [expr {$rail_tap + 0.17}]
rect m1 $cell_left [expr {$rail_tap - 0.25}] $cell_right $cell_h
tap n [lindex $ring_x 0] $load_tap [expr {[lindex $ring_x 1] + 0.17}] [expr {$load_tap + 0.17}]
foreach x $ring_x {
  tap n $x [expr {$load_tap + 0.12}] [expr {$x + 0.17}] [expr {$rail_tap + 0.05}]
}
foreach x $inner_taps {
  tap n $x [expr {$load_tap + 0.12}] [expr {$x + 0.17}] [expr {$rail_tap + 0.05}] 1
}

# dummies
foreach c {0 4} { tie_dummy [lindex $load $c] [expr {$rail_tap + 0.1}] }

# VDD sources
track [lindex $ring_x 0] [expr {[lindex $ring_x 1] + 0.17}] $vdd_y
foreach x $ring_x { via1 [expr {$x + 0.085}] $vdd_y }
for {set c 1} {$c <= 3} {incr c} { via1 [strip [lindex $load $c] 0] $vdd_y }

# drains on their PX tracks
set px_ends [dict create]
for {set c 1} {$c <= 3} {incr c} {
  set net [lindex $order $c]
  set x [strip [lindex $load $c] 1]
  via1 $x [dict get $px_y $net]
  dict set px_ends $net $x
}

# VBP gate line over the units, out to its spine
set vbp_gate_y [expr {[dict get [lindex $load 1] pad_high] + 0.13}]
gate_bar [lindex $load 1] [lindex $load 3] [expr {$vbp_gate_y + 0.17}]
set x [expr {[dict get [lindex $load 3] gate_right] - 0.5}]
via1 $x $vbp_gate_y
track $x [spine VBP] $vbp_gate_y
reach VBP $vbp_gate_y

note [dict get [lindex $load 1] x] 50 "MPL3"
note [dict get [lindex $load 2] x] 50 "MPL0"
note [dict get [lindex $load 3] x] 50 "MPL4"
note [dict get [lindex $load 0] x] 40 "dummy"
note [dict get [lindex $load 4] x] 40 "dummy"
note [lindex $inner_taps 1] 58 "taps"
note [expr {[lindex $ring_x 0] + 0.1}] 36 "n-well ring"

# ---------------------------------------------------------------------------
# PMOS cascodes
# ---------------------------------------------------------------------------

set pcas_x0   36.67
set pcas_y    40.4
set pcas_low  34.0
set pcas_high 48.0
set pcas_ring 47.785

# The source units' right ring column is this array's left one.
# column order: dummy, MPC3, MPC0, MPC4, dummy
set pcas {}
for {set c 0} {$c <= 4} {incr c} {
  lappend pcas [fet pfet_01v8_lvt [expr {$pcas_x0 + 2.47 * $c}] $pcas_y 10 0.5 2 0 1]
}
tap n [expr {[lindex $ring_x 1] + 0.12}] $pcas_low [expr {$pcas_ring + 0.17}] [expr {$pcas_low + 0.17}]
tap n $pcas_ring [expr {$pcas_low + 0.12}] [expr {$pcas_ring + 0.17}] [expr {$pcas_high + 0.05}]
tap n [expr {[lindex $ring_x 1] + 0.12}] $pcas_high 57.5 [expr {$pcas_high + 0.17}]
foreach c {0 4} { tie_dummy [lindex $pcas $c] [expr {$pcas_low + 0.1}] }

# sources up to the PX tracks
foreach {c net} {1 PX3 2 PX0 3 PX4} {
  set y [dict get $px_y $net]
  set device [lindex $pcas $c]
  foreach index {0 2} {
    stretch $device $index [expr {$y + 0.2}]
    via1 [strip $device $index] $y
  }
  track [dict get $px_ends $net] [strip $device 2] $y
  set x [expr {[dict get $px_ends $net] + 1.5}]
  net_label $net m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# VBPC gate line
set vbpc_gate_y [expr {[dict get [lindex $pcas 1] pad_low] - 0.315}]
gate_bar [lindex $pcas 1] [lindex $pcas 3] [expr {$vbpc_gate_y - 0.25}]
set x [dict get [lindex $pcas 2] x]
via1 $x $vbpc_gate_y
track $x [spine VBPC] $vbpc_gate_y
reach VBPC $vbpc_gate_y

# drains to the spines
foreach {c net y} {3 VBTC 37.0 2 VBPC 38.5 1 VBLC 40.0} {
  set x [strip [lindex $pcas $c] 1]
  via1 $x $y
  track $x [spine $net] $y
  reach $net $y
}

note 41.61 42.5 "PMOS cascodes"

# ---------------------------------------------------------------------------
# Resistor arrays
# ---------------------------------------------------------------------------

set res_pitch 1.17
set long_x0   46.4
set long_y    14.55
set short_x0  60.63
set short_y   10.05
set long_top  28.63
set short_top 19.63

# Places an array of res_high_po units and returns the unit centres with
# the y span of the metal1 pads at each end.
proc res_array {x0 y count length} {
  box 0 0 0 0
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
      w 0.69 l $length m 1 nx $count guard 0]
  getcell $cell child 0 0 parent [um [expr {$x0 + ($count - 1) * $::res_pitch / 2}]] [um $y]
  set units {}
  for {set i 0} {$i < $count} {incr i} {
    lappend units [expr {$x0 + $i * $::res_pitch}]
  }
  set inner [expr {$length / 2.0 - 0.055}]
  set outer [expr {$length / 2.0 + 2.05}]
  return [dict create units $units \
      low  [list [expr {$y - $outer}] [expr {$y - $inner}]] \
      high [list [expr {$y + $inner}] [expr {$y + $outer}]]]
}

proc unit {array index} {
  return [lindex [dict get $array units] $index]
}

proc jumper {array from end} {
  lassign [dict get $array $end] y1 y2
  rect m1 [expr {[unit $array $from] - 0.295}] $y1 \
      [expr {[unit $array [expr {$from + 1}]] + 0.295}] $y2
}

# Dummy unit tied at both ends, to the rail below and the ring strip above.
proc tie_unit {array index top} {
  set x [unit $array $index]
  rect m1 [expr {$x - 0.295}] 0.4 [expr {$x + 0.295}] [lindex [dict get $array low] 1]
  rect m1 [expr {$x - 0.295}] [lindex [dict get $array high] 0] [expr {$x + 0.295}] [expr {$top + 0.1}]
}

# unit order: dummy, RP0 to RP5, RL0, RL1, RI0, dummy
set long [res_array $long_x0 $long_y 11 23]
foreach from {1 3 5 7} { jumper $long $from low }
foreach from {2 4} { jumper $long $from high }

# unit order: dummy, RN0, RN1, dummy
set short [res_array $short_x0 $short_y 4 14]
jumper $short 1 high

# rings, closed by the rail strip, and left bare where LD crosses
set left  [expr {[unit $long 0] - 1.015}]
set right [expr {[unit $long 10] + 0.845}]
tap p 39.0 0.3 [expr {[unit $short 3] + 0.895}] 0.47
foreach x [list $left $right] {
  tap p $x 0.42 [expr {$x + 0.17}] [expr {$long_top + 0.05}]
}
tap p [expr {$left + 0.12}] $long_top [expr {$right + 0.05}] [expr {$long_top + 0.17}] 1
set x [unit $long 8]
tap_contact $left $long_top [expr {$x - 0.5}] [expr {$long_top + 0.17}]
tap_contact [expr {$x + 0.5}] $long_top [expr {$right + 0.17}] [expr {$long_top + 0.17}]
set left  [expr {[unit $short 0] - 1.015}]
set right [expr {[unit $short 3] + 0.845}]
foreach x [list $left $right] {
  tap p $x 0.42 [expr {$x + 0.17}] [expr {$short_top + 0.05}]
}
tap p [expr {$left + 0.12}] $short_top [expr {$right + 0.05}] [expr {$short_top + 0.17}]
foreach index {0 10} { tie_unit $long $index $long_top }
foreach index {0 3} { tie_unit $short $index $short_top }

# upper ends to the spines
foreach {index net y} {1 VBPC 26.3 6 VBP 26.9 7 VBLC 27.5} {
  set x [unit $long $index]
  via1 $x $y
  track $x [spine $net] $y
  reach $net $y
}

# lower ends: VBNC from RI0 and RN0, VBN from RN1 onto the sink gate line
set vbnc_y 2.5
track [unit $short 1] [spine VBNC] $vbnc_y
via1 [unit $short 1] $vbnc_y
via1 [unit $long 9] $vbnc_y
reach VBNC $vbnc_y
track [unit $short 2] [spine VBN] $vbn_gate_y
via1 [unit $short 2] $vbn_gate_y

# ---------------------------------------------------------------------------
# Load-cascode diode MLD
# ---------------------------------------------------------------------------

# The drain strip sits straight over RL1, so LD needs no via.
set x [expr {[unit $long 8] - 3.145}]
set mld [fet nfet_01v8 $x 32.0 2 6 1 1 0]
stretch $mld 0 [expr {$long_top + 0.1}]
stretch $mld 1 [expr {[lindex [dict get $long high] 1] - 0.2}]
set x [strip $mld 1]
rect m1 [expr {$x - 0.345}] [expr {[dict get $mld high] - 0.3}] \
    [expr {$x + 0.115}] [expr {[dict get $mld pad_high] + 0.1}]
net_label LD m1 [expr {$x - 0.1}] 29.8 [expr {$x + 0.1}] 29.9

# ---------------------------------------------------------------------------
# IBIAS switch MSW
# ---------------------------------------------------------------------------

# The switch's well sits on IBIAS, away from the VDD well. Its n-tap
# columns and both source strips are joined by a bar under the diffusion.
set msw [fet pfet_01v8_lvt 62.385 34.1 15 2 2 1 0]
set msw_taps {59.48 65.12}
set enb_x 63.6
rect nwell 59.3 [expr {[dict get $msw low] - 0.18}] $well_right 42.4
foreach x $msw_taps {
  tap n $x [expr {[dict get $msw low] + 0.12}] [expr {$x + 0.17}] [expr {[dict get $msw high] - 0.12}]
}
set y [expr {[dict get $msw low] - 0.6}]
rect m1 [expr {[lindex $msw_taps 0] - 0.03}] $y \
    [expr {[strip $msw 0] + 0.115}] [dict get $msw high]
rect m1 [expr {[strip $msw 2] - 0.115}] $y \
    [expr {[lindex $msw_taps 1] + 0.2}] [dict get $msw high]
rect m1 [expr {[lindex $msw_taps 0] - 0.03}] $y [expr {[lindex $msw_taps 1] + 0.2}] [expr {$y + 0.4}]

# IBS from the top of RI0
set ibs_y 27.0
set x [unit $long 9]
via1 $x $ibs_y
via1 [strip $msw 1] $ibs_y
track $x [strip $msw 1] $ibs_y
set x [expr {$x + 2.0}]
net_label IBS m2 [expr {$x - 0.1}] [expr {$ibs_y - 0.1}] [expr {$x + 0.1}] [expr {$ibs_y + 0.1}]

# gate onto the ENB riser at the right edge
set y [expr {[dict get $msw pad_high] + 0.17}]
gate_bar $msw $msw [expr {$y + 0.25}]
via1 63.0 $y
rect m2 62.8 [expr {$y - 0.2}] [expr {$enb_x + 0.3}] [expr {$y + 0.2}]
via2 $enb_x $y
set enb_reach [list $y]

note 52.25 14.0 "RP, RL, RI array"
note [unit $long 0] 20.0 "dummy"
note [expr {([unit $short 1] + [unit $short 2]) / 2}] 10.0 "RN array"
note 52.6 33.8 "MLD"
note [dict get $msw x] 30.0 "MSW"
note [dict get $msw x] 28.2 "own well on IBIAS"

# ---------------------------------------------------------------------------
# Shutdown devices and MP2
# ---------------------------------------------------------------------------

# Drain strip to a track: via1 onto metal2, via2 up to a metal3 stub and
# via2 down onto the track.
proc drain_to {device index y} {
  set x  [strip $device $index]
  set y1 [expr {[dict get $device low] + 0.4}]
  via1 $x $y1
  rect m2 [expr {$x - 0.2}] [expr {$y1 - 0.15}] [expr {$x + 0.2}] [expr {$y1 + 0.75}]
  via2 $x [expr {$y1 + 0.5}]
  riser $x [expr {$y1 + 0.5}] $y
  via2 $x $y
  return $x
}

# Gate contact up or down to a track.
proc gate_to {device y} {
  set x [dict get $device x]
  set beyond [expr {$y > [dict get $device high] ? 0.25 : -0.25}]
  gate_bar $device $device [expr {$y + $beyond}]
  rect m1 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
  via1 $x $y
  return $x
}

# Drain strip straight under its spine, joined by a via pair.
proc drain_up {device index net y} {
  set x [strip $device $index]
  via1 $x $y
  rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.5}]
  reach $net [expr {$y + 0.33}]
}

# VBN, VBNC, VBTC and VBLC clamps in two rows under the spines, each drain
# straight under its own spine. Both rows have their gates on the one ENB
# track between them.
set tap_low   8.3
set enb_y     10.65
set tap_high  12.83
tap p $nring_right $tap_low 45.435 [expr {$tap_low + 0.17}]
tap p $nring_right $tap_high 45.435 [expr {$tap_high + 0.17}]
set pulldowns [dict create]
# clamp, drain net, drain strip (0 left, 1 right), row (0 under ENB, 1 over)
foreach {name net drain row} {
  MKN0  VBN   0  0
  MKN2  VBTC  0  0
  MKN1  VBNC  0  1
  MKN3  VBLC  1  1
} {
  set x [expr {[spine $net] + ($drain == 0 ? 0.395 : -0.395)}]
  if {$row == 0} {
    set device [fet nfet_01v8 $x [expr {$tap_low + 0.97}] 1 0.5 1 1 0]
    stretch $device [expr {1 - $drain}] [expr {$tap_low + 0.1}]
    drain_up $device $drain $net [expr {[dict get $device low] + 0.5}]
  } else {
    set device [fet nfet_01v8 $x [expr {$tap_high - 0.8}] 1 0.5 1 0 1]
    stretch $device [expr {1 - $drain}] [expr {$tap_high + 0.07}]
    drain_up $device $drain $net [expr {[dict get $device low] + 0.3}]
  }
  gate_to $device $enb_y
  dict set pulldowns $name $device
}
track [dict get [dict get $pulldowns MKN0] x] [expr {$cell_right - 0.2}] $enb_y
via2 $enb_x $enb_y
lappend enb_reach $enb_y

# EN and ENB inverter pulldowns beside MLD
set men [fet nfet_01v8 56.8 31.5 1 0.5 1 1 0]
set mbn [fet nfet_01v8 58.4 31.5 1 0.5 1 1 0]
foreach device [list $men $mbn] {
  stretch $device 0 [expr {$long_top + 0.1}]
}
set y [expr {[dict get $men low] + 0.3}]
via1 [strip $men 1] $y
track [strip $men 1] $enb_x $y
via2 $enb_x $y
lappend enb_reach $y
set en_x 58.6
set y [expr {[dict get $men pad_high] + 0.46}]
gate_to $men $y
track [dict get $men x] $en_x $y
via2 $en_x $y
set en_reach [list $y]

# MBN gate over the EN track to the ENB riser, and its drain onto the ENP
# riser, which runs over the switch's well clear of the EN riser.
set enp_x 59.4
set y [expr {[dict get $mbn pad_high] + 1.21}]
gate_to $mbn $y
track [dict get $mbn x] $enb_x $y
via2 $enb_x $y
lappend enb_reach $y
set y [expr {[dict get $mbn high] - 0.15}]
via1 [strip $mbn 1] $y
track [strip $mbn 1] $enp_x $y
via2 $enp_x $y
set enp_reach [list $y]

# inverter pullups, VBP, VBPC and VBP2 clamps and MP2 over the cascodes
set row_low [expr {$pcas_high + 0.5}]
set track_y [dict create ENP 50.5 EN 51.3 ENB 52.1 VBP 52.9 VBPC 53.7 VBP2 54.5]
set pullups [dict create]
set x 47.2
foreach name {MBP MEP MKP0 MKP1 MKP2} {
  set w [expr {$name in {MBP MEP} ? 2 : 1}]
  set device [fet pfet_01v8 $x [expr {$row_low + $w / 2.0}] $w 0.5 1 1 0]
  stretch $device 0 [expr {$pcas_high + 0.1}]
  dict set pullups $name $device
  set x [expr {$x + 1.6}]
}
set mp2 [fet pfet_01v8 56.0 [expr {$row_low + 5}] 10 1 1 1 0]
stretch $mp2 0 [expr {$pcas_high + 0.1}]
set x [strip $mp2 1]
rect m1 [expr {$x - 0.345}] [expr {[dict get $mp2 high] - 0.3}] \
    [expr {$x + 0.115}] [expr {[dict get $mp2 pad_high] + 0.1}]
via1 $x [dict get $track_y VBP2]

# gates
foreach {name net} {MBP ENB MEP EN MKP0 ENP MKP1 ENP MKP2 ENP} {
  gate_to [dict get $pullups $name] [dict get $track_y $net]
}

# ENB from MEP to MBP and its riser
set y [dict get $track_y ENB]
drain_to [dict get $pullups MEP] 1 $y
track [dict get [dict get $pullups MBP] x] $enb_x $y
via2 $enb_x $y
lappend enb_reach $y

# ENP from MBP along the clamp gates to its riser
set y [dict get $track_y ENP]
set x [drain_to [dict get $pullups MBP] 1 $y]
track $x $enp_x $y
via2 $enp_x $y
lappend enp_reach $y
set x [expr {[dict get [dict get $pullups MKP2] x] + 1.0}]
net_label ENP m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]

# clamp drains
foreach {name net} {MKP0 VBP MKP1 VBPC MKP2 VBP2} {
  set y [dict get $track_y $net]
  set x [drain_to [dict get $pullups $name] 1 $y]
  track [expr {$net eq "VBP2" ? [strip $mp2 1] : $x}] [spine $net] $y
  reach $net $y
}
set y [dict get $track_y EN]
track [dict get [dict get $pullups MEP] x] [expr {$cell_right - 0.2}] $y
via2 $en_x $y
lappend en_reach $y

# EN, ENB and ENP risers
foreach {x ys} [list $en_x $en_reach $enb_x $enb_reach $enp_x $enp_reach] {
  set ys [lsort -real $ys]
  riser $x [lindex $ys 0] [lindex $ys end]
}

note 42.2 10.6 "clamps"
note 57.6 30.0 "MEN and MBN"
note 50.4 50.3 "MBP, MEP and clamps"
note 56.0 57.0 "MP2"

# ---------------------------------------------------------------------------
# Spines and pins
# ---------------------------------------------------------------------------

# Each spine runs between its own joins and on to the nearer edge, where
# its pin is.
dict for {net ys} $spine_reach {
  set ys   [lsort -real $ys]
  set low  [lindex $ys 0]
  set high [lindex $ys end]
  set x    [spine $net]
  if {$low < $cell_h - $high} {
    riser $x 0.25 $high
    port_label $net m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5
  } else {
    riser $x $low [expr {$cell_h - 0.25}]
    port_label $net m3 [expr {$x - 0.2}] [expr {$cell_h - 0.5}] [expr {$x + 0.2}] $cell_h
  }
}

port_label VDD   m1 $cell_left [expr {$cell_h - 0.8}] [expr {$cell_left + 1.0}] $cell_h
port_label VSS   m1 $cell_left 0 [expr {$cell_left + 1.0}] 0.8
port_label EN    m2 [expr {$cell_right - 0.4}] [expr {[dict get $track_y EN] - 0.15}] \
    $cell_right [expr {[dict get $track_y EN] + 0.15}]
port_label ENB   m2 [expr {$cell_right - 0.4}] [expr {$enb_y - 0.15}] $cell_right [expr {$enb_y + 0.15}]
port_label IBIAS m1 [expr {[lindex $msw_taps 1] - 0.03}] 30.0 $cell_right 31.0

# ---------------------------------------------------------------------------
# Checks and output
# ---------------------------------------------------------------------------

note 42.2 10.0 "spines"
finish_cell bias_bank
quit -noprompt
