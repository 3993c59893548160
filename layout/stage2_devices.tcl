# ---------------------------------------------------------------------------
# stage2_devices.tcl  device placement shared by the two second stages
# ---------------------------------------------------------------------------

# Places a single-finger device with its diffusion centred on x y and keeps
# its strips, diffusion edges and gate pad. The generator's origin sits off
# the diffusion centre by a step that depends on which gate contact is drawn.
proc fet {name model x y w l top} {
  box 0 0 0 0
  set bottom [expr {1 - $top}]
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
      w $w l $l nf 1 m 1 guard 0 topc $top botc $bottom]
  set n    [string match nfet* $model]
  set step [expr {$n ? 0.155 : 0.18}]
  set gap  [expr {$n ? 0.16 : 0.205}]
  getcell $cell child 0 0 parent [um $x] [um [expr {$y + ($top - $bottom) * $step}]]

  set half [expr {$l / 2.0 + 0.145}]
  set low  [expr {$y - $w / 2.0}]
  set high [expr {$y + $w / 2.0}]
  if {$top} {
    set pad [list [expr {$high + $gap}] [expr {$high + $gap + 0.23}]]
  } else {
    set pad [list [expr {$low - $gap - 0.23}] [expr {$low - $gap}]]
  }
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
