# ---------------------------------------------------------------------------
# stage2_devices.tcl  device placement shared by the two second stages
# ---------------------------------------------------------------------------

# Places a single-finger device with its diffusion centred on x y and keeps
# its strips, diffusion edges and gate pad, drawn on one side only.
proc fet {name model x y w l top} {
  set pad [place_fet $model $x $y $w $l 1 $top [expr {1 - $top}]]

  set half [expr {$l / 2.0 + 0.145}]
  set low  [expr {$y - $w / 2.0}]
  set high [expr {$y + $w / 2.0}]
  set ::fets($name) [dict create x $x low $low high $high pad $pad \
      strips [list [expr {$x - $half}] [expr {$x + $half}]]]
}

proc fet_get {name key} {
  return [dict get $::fets($name) $key]
}

proc strip {name index} {
  return [lindex [fet_get $name strips] $index]
}

# Alternate units are mirrored, so that drain strips face drain strips and
# source strips face source strips.
proc source_of {k} {
  return [expr {$k % 2}]
}

# m1 strip of a device stretched from its diffusion to y
proc stretch {name index y} {
  set x [strip $name $index]
  set edge [expr {$y > [fet_get $name high] ? [fet_get $name high] - 0.3 : [fet_get $name low] + 0.3}]
  rect m1 [expr {$x - 0.115}] [expr {min($y, $edge)}] [expr {$x + 0.115}] [expr {max($y, $edge)}]
}

# PMOS source row between the ring edges ring_left and ring_right: units 0
# and p_count + 1 are dummies, the n-well ring, the VBP2 bar, the OUT track
# with its riser at out_x, and the VDD rail. Sets vbp2_y, out_p_y and out_x.
proc pmos_row {} {
  global cap_top cell_h cell_w last out_p_y out_x p_count p_first p_high \
      p_pitch p_y ptap_high ptap_low ring_left ring_right riser_w tap_space \
      tap_w track_w vbp2_y well_high well_low well_tap

  for {set k 0} {$k <= $last} {incr k} {
    fet MP$k pfet_01v8 [expr {$p_first + $k * $p_pitch}] $p_y 10 1 1
  }

  # ring
  ntap_box $ring_left $ptap_low [expr {$ring_right + $tap_w}] [expr {$ptap_low + $tap_w}]
  ntap_box $ring_left $ptap_high [expr {$ring_right + $tap_w}] [expr {$ptap_high + $tap_w}]
  foreach x [list $ring_left $ring_right] {
    ntap_box $x $ptap_low [expr {$x + $tap_w}] [expr {$ptap_high + $tap_w}]
  }
  rect nwell [expr {$ring_left - $well_tap}] $well_low \
      [expr {$ring_right + $tap_w + $well_tap}] $well_high

  # sources, and the dummies tied whole to VDD
  for {set k 1} {$k <= $p_count} {incr k} {
    stretch MP$k [expr {1 - [source_of $k]}] [expr {$ptap_low + 0.1}]
  }
  foreach k [list 0 $last] {
    stretch MP$k 0 [expr {$ptap_low + 0.1}]
    stretch MP$k 1 [expr {$ptap_low + 0.1}]
    set x [fet_get MP$k x]
    lassign [fet_get MP$k pad] y1 y2
    rect m1 [expr {$x - 0.76}] [expr {$p_high - 0.3}] [expr {$x + 0.76}] $y2
  }

  # VBP2 bar over the unit gate pads
  lassign [fet_get MP1 pad] y1 y2
  set vbp2_y [expr {($y1 + $y2) / 2}]
  rect m1 [expr {[fet_get MP1 x] - 0.48}] $y1 [expr {[fet_get MP$p_count x] + 0.48}] $y2
  via1 [fet_get MP1 x] $vbp2_y

  # OUT track over the drains, riser at the right end down onto the frame
  set out_p_y   [expr {$p_y + 0.5}]
  set out_x     [expr {$cell_w - 1.6}]
  for {set k 1} {$k <= $p_count} {incr k} {
    via1 [strip MP$k [source_of $k]] $out_p_y
  }
  rect m2 [expr {[strip MP1 1] - 0.2}] [expr {$out_p_y - $track_w / 2}] \
      [expr {$out_x + 0.2}] [expr {$out_p_y + $track_w / 2}]
  via2 $out_x $out_p_y
  rect m3 [expr {$out_x - $riser_w / 2}] [expr {$cap_top - 0.5}] \
      [expr {$out_x + $riser_w / 2}] [expr {$out_p_y + 0.2}]

  # VDD rail over the upper strip, out to both edges
  rect m1 0 [expr {$ptap_high - 0.03}] $cell_w $cell_h
}

# Pins in the schematic's port order, with their picture notes. S1, ENB and
# VBP2 enter at the left edge on metal2, OUT leaves at the right edge on the
# bottom plate.
proc stage2_pins {} {
  global band_y cap_y cell_h cell_w column_x enb_y mk_x s1_y track_w vbp2_y

  set s1_via  [expr {[strip MK 1] + 0.05}]
  via1 $s1_via $s1_y

  pin VDD  m1 0 [expr {$cell_h - 0.8}] 1.0 $cell_h
  pin VSS  m1 0 [expr {$band_y}] [expr {$column_x + 0.2}] [expr {$band_y + 0.4}]
  pin ENB  m2 0 [expr {$enb_y - $track_w / 2}] [expr {$mk_x + 0.18}] [expr {$enb_y + $track_w / 2}]
  pin S1   m2 0 [expr {$s1_y - $track_w / 2}] [expr {$s1_via + 0.18}] [expr {$s1_y + $track_w / 2}]
  pin OUT  m3 [expr {$cell_w - 0.5}] [expr {$cap_y - 1.0}] $cell_w [expr {$cap_y + 1.0}]
  pin VBP2 m2 0 [expr {$vbp2_y - $track_w / 2}] [expr {[fet_get MP1 x] + 0.18}] [expr {$vbp2_y + $track_w / 2}]

  note 0.5 [expr {$cell_h - 0.4}] "VDD"
  note 0.3 [expr {$band_y + 0.2}] "VSS"
  note 0.3 $enb_y "ENB"
  note 0.3 $s1_y "S1"
  note [expr {$cell_w - 0.3}] $cap_y "OUT"
  note 0.3 $vbp2_y "VBP2"
}
