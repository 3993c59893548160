# ---------------------------------------------------------------------------
# draw.tcl  drawing helpers shared by the layout scripts
# ---------------------------------------------------------------------------
# Every script sources this file after `units internal` and draws in um.

# ---------------------------------------------------------------------------
# Paint
# ---------------------------------------------------------------------------

# coordinates snap to the 5 nm manufacturing grid
proc um {value} {
  return [format "%.3fum" [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
  box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
      [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
  paint $layer
}

# vias centred on x y, drawn by the kit's procs
# The centre snaps first, because a box whose corners snap apart comes out
# 5 nm too wide and the kit then draws no via at all.
proc via {draw half x y} {
  set x [expr {round($x * 200) / 200.0}]
  set y [expr {round($y * 200) / 200.0}]
  box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
      [um [expr {$x + $half}]] [um [expr {$y + $half}]]
  $draw
}

proc via1 {x y} {
  via sky130::via1_draw 0.13 $x $y
}

proc via2 {x y} {
  via sky130::via2_draw 0.14 $x $y
}

proc via3 {x y} {
  via sky130::via3_draw 0.16 $x $y
}

# Kit fet with its diffusion centred on x y. The generator's w is per finger,
# and its origin sits off the diffusion centre by a step that depends on
# which gate contacts are drawn. Returns the y span of the gate pad row, on
# top where topc is drawn.
proc place_fet {model x y w l nf top bottom} {
  box 0 0 0 0
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
      w $w l $l nf $nf m 1 guard 0 topc $top botc $bottom]
  set n    [string match nfet* $model]
  set step [expr {$n ? 0.155 : 0.18}]
  set gap  [expr {$n ? 0.16 : 0.205}]
  getcell $cell child 0 0 parent [um $x] [um [expr {$y + ($top - $bottom) * $step}]]

  set low  [expr {$y - $w / 2.0}]
  set high [expr {$y + $w / 2.0}]
  if {$top} {
    return [list [expr {$high + $gap}] [expr {$high + $gap + 0.23}]]
  }
  return [list [expr {$low - $gap - 0.23}] [expr {$low - $gap}]]
}

# contacted substrate or well tap in the box, with li and mcon
proc tap_box {x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  sky130::subconn_draw
  sky130::mcon_draw
}

# Contacted n-tap in the box, drawn as sky130::subconn_draw draws a p-tap,
# with mcon and metal1.
proc ntap_box {x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint nsc
  if {$x2 - $x1 > $y2 - $y1} {
    rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    rect nsd [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
  } else {
    rect li $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
    rect nsd $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
  }
  box [um $x1] [um $y1] [um $x2] [um $y2]
  sky130::mcon_draw
}

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

# port on metal, painted under its label
proc pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name c $layer
  port make
}

# net name without a port
proc net_label {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name c $layer
}

# ---------------------------------------------------------------------------
# Tap reach
# ---------------------------------------------------------------------------
# The cell is flattened and written as CIF, whose DIFF boxes hold the whole
# diffusion with the channels under the gates. Each point of diffusion is
# measured to the nearest TAP box that carries a licon, of its own kind: an
# n-tap in the same n-well for diffusion inside a well, a p-tap outside every
# well for the rest. The diffusion is sampled on a 0.5 um grid, and around
# every sample within 0.36 um of the largest (the most that a distance can
# grow between samples) again on a 0.05 um grid.

proc cif_boxes {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel

  set scale 0.01
  if {[regexp {DS\s+\d+\s+(\d+)\s+(\d+);} $text -> a b]} {
    set scale [expr {double($a) / $b / 100.0}]
  }

  set boxes [dict create]
  set layer {}
  foreach statement [split $text ";"] {
    set statement [string trim $statement]
    if {[regexp {^L\s+(\S+)$} $statement -> name]} {
      set layer $name
    } elseif {[regexp {^B\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} $statement -> l w cx cy]} {
      set hl [expr {$l * $scale / 2}]
      set hw [expr {$w * $scale / 2}]
      set x  [expr {$cx * $scale}]
      set y  [expr {$cy * $scale}]
      dict lappend boxes $layer \
          [list [expr {$x - $hl}] [expr {$y - $hw}] [expr {$x + $hl}] [expr {$y + $hw}]]
    } elseif {[regexp {^P\s} $statement] && $layer in {DIFF TAP CONT NWELL}} {
      error "tap reach: polygon on $layer, which the measurement can't read"
    }
  }
  return $boxes
}

proc boxes_touch {a b} {
  lassign $a ax1 ay1 ax2 ay2
  lassign $b bx1 by1 bx2 by2
  return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# representative of a well's group
proc root {name i} {
  upvar 1 $name group
  while {$group($i) != $i} {
    set i $group($i)
  }
  return $i
}

# group of the well holding a point, or -1 outside every well
proc well_of {wells x y} {
  foreach {index box} $wells {
    lassign $box x1 y1 x2 y2
    if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
      return $index
    }
  }
  return -1
}

proc nearest_tap {taps x y} {
  set best 1e9
  foreach tap $taps {
    lassign $tap x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    set best [expr {min($best, hypot($dx, $dy))}]
  }
  return $best
}

proc tap_reach {cell} {
  set flat ${cell}_tap_reach
  load $cell
  flatten $flat
  load $flat
  cif write $flat
  load $cell
  cellname delete $flat
  set boxes [cif_boxes $flat.cif]
  file delete $flat.cif

  # a cell of poly resistors and capacitors has nothing to measure
  if {![dict exists $boxes DIFF]} {
    puts "$cell has no device diffusion, so no device-to-tap distance"
    return 0
  }
  foreach layer {TAP CONT} {
    if {![dict exists $boxes $layer]} {
      error "tap reach: $cell has no $layer"
    }
  }
  set nwell [expr {[dict exists $boxes NWELL] ? [dict get $boxes NWELL] : {}}]

  # wells joined into connected groups
  set count [llength $nwell]
  for {set i 0} {$i < $count} {incr i} {
    set group($i) $i
  }
  for {set i 0} {$i < $count} {incr i} {
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
      if {[boxes_touch [lindex $nwell $i] [lindex $nwell $j]]} {
        set group([root group $i]) [root group $j]
      }
    }
  }
  set wells {}
  for {set i 0} {$i < $count} {incr i} {
    lappend wells [root group $i] [lindex $nwell $i]
  }

  # contacted taps by well, -1 for the substrate
  set contacts [dict get $boxes CONT]
  foreach tap [dict get $boxes TAP] {
    foreach contact $contacts {
      if {[boxes_touch $contact $tap]} {
        lassign $tap x1 y1 x2 y2
        lappend taps([well_of $wells [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]) $tap
        break
      }
    }
  }

  # coarse samples
  set samples {}
  set coarse -1
  foreach diff [dict get $boxes DIFF] {
    lassign $diff x1 y1 x2 y2
    set well [well_of $wells [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    if {![info exists taps($well)]} {
      error [format "tap reach: diffusion at (%.2f, %.2f) has no contacted tap in its well" $x1 $y1]
    }
    set nx [expr {max(1, int(ceil(($x2 - $x1) / 0.5)))}]
    set ny [expr {max(1, int(ceil(($y2 - $y1) / 0.5)))}]
    for {set i 0} {$i <= $nx} {incr i} {
      set x [expr {$x1 + ($x2 - $x1) * $i / $nx}]
      for {set j 0} {$j <= $ny} {incr j} {
        set y [expr {$y1 + ($y2 - $y1) * $j / $ny}]
        set distance [nearest_tap $taps($well) $x $y]
        lappend samples [list $distance $x $y $well $diff]
        set coarse [expr {max($coarse, $distance)}]
      }
    }
  }

  # fine samples near the coarse maximum, kept inside their diffusion
  set worst -1
  foreach sample $samples {
    lassign $sample distance x y well diff
    if {$distance < $coarse - 0.36} continue
    lassign $diff dx1 dy1 dx2 dy2
    for {set i -5} {$i <= 5} {incr i} {
      set fx [expr {min(max($x + 0.05 * $i, $dx1), $dx2)}]
      for {set j -5} {$j <= 5} {incr j} {
        set fy [expr {min(max($y + 0.05 * $j, $dy1), $dy2)}]
        set fine [nearest_tap $taps($well) $fx $fy]
        if {$fine > $worst} {
          set worst $fine
          set worst_at [list $fx $fy]
        }
      }
    }
  }
  puts [format "%s largest device-to-tap distance %.2f um at (%.2f, %.2f)" \
      $cell $worst {*}$worst_at]
  return $worst
}

# ---------------------------------------------------------------------------
# Notes and output
# ---------------------------------------------------------------------------

# "X_UM Y_UM TEXT" lines for the annotated picture of tools/layout_png.py
set notes {}

proc note {x y text} {
  lappend ::notes [format "%.2f %.2f %s" $x $y $text]
}

# GDS first, then the Magic views, which `save` would rename
proc write_cell {cell} {
  load $cell
  select top cell
  puts "$cell size [box size]"
  gds write $cell
  catch {cellname delete (UNNAMED)}
  writeall force
}

# A Tcl error would end the script but not Magic, which then exits 0, so a
# failed check exits 1 itself.
proc finish_cell {cell} {
  set distance [tap_reach $cell]
  if {$distance > 8.0} {
    puts stderr [format "%s device-to-tap distance %.2f um exceeds 8 um" $cell $distance]
    exit 1
  }
  set file [open $cell.notes w]
  puts $file [join $::notes "\n"]
  close $file
  write_cell $cell
}
