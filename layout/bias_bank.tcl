# ---------------------------------------------------------------------------
# bias_bank.tcl  bias bank layout, Magic batch script
# ---------------------------------------------------------------------------

units internal
drc off
load bias_bank -force
box 0 0 0 0

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc um {value} {
  return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

proc via1 {x y} {
  box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] \
      [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
  sky130::via1_draw
}

proc via2 {x y} {
  box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] \
      [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
  sky130::via2_draw
}

# Tap strip on its contact box, with li and, unless bare, mcon and metal1.
# Bare strips cross under device wiring and reach metal through the columns.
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
  set type [expr {$kind eq "p" ? "psd" : "nsd"}]
  rect $type {*}$diff
  rect [expr {$kind eq "p" ? "psc" : "nsc"}] $x1 $y1 $x2 $y2
  rect li {*}$li
  if {!$bare} {
    rect mcon $x1 $y1 $x2 $y2
    rect m1 {*}$m1
  }
}

proc port_label {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name center $layer
  port make
}

proc net_label {name layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  label $name center $layer
}

# ---------------------------------------------------------------------------
# Kit transistors
# ---------------------------------------------------------------------------

# The generator's w is per finger. The cell origin sits off the diffusion
# centre by a fixed step that depends on which gate contacts are drawn.
proc fet {model x y w l nf top bottom} {
  box 0 0 0 0
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
      w $w l $l nf $nf m 1 guard 0 topc $top botc $bottom]
  set step [expr {[string match nfet* $model] ? 0.155 : 0.18}]
  set pad  [expr {[string match nfet* $model] ? 0.275 : 0.32}]
  set centre [expr {$y + ($top - $bottom) * $step}]
  getcell $cell child 0 0 parent [um $x] [um $centre]
  set pitch [expr {$l + 0.29}]
  set strips {}
  for {set i 0} {$i <= $nf} {incr i} {
    lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
  }
  set half [expr {$w / 2.0}]
  return [dict create strips $strips \
      bottom [expr {$y - $half}] top [expr {$y + $half}] \
      gate_low  [expr {[lindex $strips 0] + 0.165}] \
      gate_high [expr {[lindex $strips end] - 0.165}] \
      pad_top    [expr {$y + $half + $pad}] \
      pad_bottom [expr {$y - $half - $pad}]]
}

proc strip {device index} {
  return [lindex [dict get $device strips] $index]
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set nmos_x     {3.8 9.4 15.0 20.6 26.2 31.8}
set lower_y    7.0
set cascode_y  16.1
set pmos_x     {4.7 11.9 19.1 26.3}
set drain_step 3.145
set pcas_y     25.7
set pload_y    44.3
set source2_x  31.6
set right_tap  35.035
set nwell_low  19.6
set nwell_high 58.1

set spine_x [dict create VBN 36.0 VBNC 36.9 VBP2 37.8 VBP 38.7 VBPC 39.6 VBLC 40.5]
proc spine {net} {
  return [expr {[dict get $::spine_x $net] + 0.2}]
}

set res_x0    42.9
set res_pitch 1.17
set res_y     19.0
set cell_high 58.8

# ---------------------------------------------------------------------------
# NMOS mirror rows
# ---------------------------------------------------------------------------

# column order: dummy, MNL0[0], MNL1, MNL2, MNL0[1], dummy (cascodes alike)
set lower {}
set cascode {}
foreach x $nmos_x {
  lappend lower   [fet nfet_01v8 $x $lower_y 10 2 2 0 1]
  lappend cascode [fet nfet_01v8 $x $cascode_y 5 1 2 1 0]
}
set lower_pads   [dict get [lindex $lower 1] pad_bottom]
set cascode_pads [dict get [lindex $cascode 1] pad_top]
set column_gaps  {}
for {set c 1} {$c < 4} {incr c} {
  lappend column_gaps [expr {([lindex $nmos_x $c] + [lindex $nmos_x [expr {$c + 1}]]) / 2}]
}

# substrate rail, columns and the strip between the rows
tap p 0.4 0.3 58.47 0.47
rect m1 0 0 $cell_high 0.8
tap p 0.4 0.3 0.57 19.0
tap p $right_tap 0.3 [expr {$right_tap + 0.17}] 19.0
set mid_tap [expr {([dict get [lindex $lower 0] top] + [dict get [lindex $cascode 0] bottom]) / 2}]
tap p 0.4 [expr {$mid_tap - 0.085}] [expr {$right_tap + 0.17}] [expr {$mid_tap + 0.085}] 1

# dummies, every terminal on the tap column
rect m1 0.2 [expr {$lower_pads - 0.25}] [expr {[lindex $nmos_x 0] + 2.5}] [expr {$cascode_pads + 0.25}]
rect m1 [expr {[lindex $nmos_x 5] - 2.5}] [expr {$lower_pads - 0.25}] \
    [expr {$right_tap + 0.27}] [expr {$cascode_pads + 0.25}]

# source and cascode link in each column
for {set c 1} {$c <= 4} {incr c} {
  set x [lindex $nmos_x $c]
  rect m1 [expr {$x - 0.115}] [dict get [lindex $lower $c] top] \
      [expr {$x + 0.115}] [dict get [lindex $cascode $c] bottom]
}
net_label NX1 m1 [expr {[lindex $nmos_x 2] - 0.1}] 12.2 [expr {[lindex $nmos_x 2] + 0.1}] 12.3
net_label NX2 m1 [expr {[lindex $nmos_x 3] - 0.1}] 12.2 [expr {[lindex $nmos_x 3] + 0.1}] 12.3

# VBN gate line under the lower row
set first [lindex $lower 1]
set last  [lindex $lower 4]
rect m1 [dict get $first gate_low] [expr {$lower_pads - 0.485}] \
    [dict get $last gate_high] [expr {$lower_pads + 0.115}]
set vbn_y [expr {$lower_pads - 0.185}]
rect m2 7.0 [expr {$vbn_y - 0.2}] [expr {$res_x0 + 3 * $res_pitch + 0.2}] [expr {$vbn_y + 0.2}]
foreach x $column_gaps { via1 $x $vbn_y }

# VBNC gate line over the cascode row
set first [lindex $cascode 1]
set last  [lindex $cascode 4]
rect m1 [dict get $first gate_low] [expr {$cascode_pads - 0.115}] \
    [dict get $last gate_high] [expr {$cascode_pads + 0.485}]
set vbnc_y [expr {$cascode_pads + 0.185}]
rect m2 8.2 [expr {$vbnc_y - 0.2}] [expr {[spine VBNC] + 0.25}] [expr {$vbnc_y + 0.2}]
foreach x $column_gaps { via1 $x $vbnc_y }
via2 [spine VBNC] $vbnc_y

# lower row sources and NX0
set vss_y [expr {$lower_y - 2.0}]
set nx0_y [expr {$lower_y + 2.0}]
rect m2 0.2 [expr {$vss_y - 0.15}] [expr {$right_tap + 0.3}] [expr {$vss_y + 0.15}]
via1 0.485 $vss_y
via1 [expr {$right_tap + 0.085}] $vss_y
rect m2 [expr {[lindex $nmos_x 1] - 0.3}] [expr {$nx0_y - 0.15}] \
    [expr {[lindex $nmos_x 4] + 0.3}] [expr {$nx0_y + 0.15}]
for {set c 1} {$c <= 4} {incr c} {
  set device [lindex $lower $c]
  via1 [strip $device 0] $vss_y
  via1 [strip $device 2] $vss_y
}
via1 [lindex $nmos_x 1] $nx0_y
via1 [lindex $nmos_x 4] $nx0_y
net_label NX0 m2 [expr {[lindex $nmos_x 2] - 0.1}] [expr {$nx0_y - 0.1}] \
    [expr {[lindex $nmos_x 2] + 0.1}] [expr {$nx0_y + 0.1}]

# cascode drains
set drain_y [dict create VBN [expr {$cascode_y - 1.7}] VBP [expr {$cascode_y - 0.5}] \
    VBP2 [expr {$cascode_y + 0.7}]]
set drain_columns [dict create VBN {1 4} VBP {2} VBP2 {3}]
foreach net {VBN VBP VBP2} {
  set y [dict get $drain_y $net]
  set from [expr {[lindex $nmos_x [lindex [dict get $drain_columns $net] 0]] - 1.6}]
  rect m2 $from [expr {$y - 0.15}] [expr {[spine $net] + 0.25}] [expr {$y + 0.15}]
  foreach c [dict get $drain_columns $net] {
    set device [lindex $cascode $c]
    via1 [strip $device 0] $y
    via1 [strip $device 2] $y
  }
  via2 [spine $net] $y
}

# ---------------------------------------------------------------------------
# PMOS rows
# ---------------------------------------------------------------------------

rect nwell 0 $nwell_low [expr {$right_tap + 0.5}] $nwell_high

# column order: dummy, MPL0, MPL3, dummy, then MP2 (cascodes under the drains)
set load {}
set pcas {}
foreach x $pmos_x {
  lappend load [fet pfet_01v8 $x $pload_y 24 6 1 1 0]
  lappend pcas [fet pfet_01v8_lvt [expr {$x + $drain_step}] $pcas_y 10 0.5 2 0 1]
}
set source2 [fet pfet_01v8 $source2_x $pload_y 10 1 1 1 0]
set load_pads [dict get [lindex $load 1] pad_top]
set pcas_pads [dict get [lindex $pcas 1] pad_bottom]

# well rail, columns and the strip between the rows
tap n 0.4 57.6 [expr {$right_tap + 0.17}] 57.77
rect m1 0 57.4 [expr {$right_tap + 0.35}] 58.0
tap n 0.4 19.9 0.57 57.77
tap n $right_tap 19.9 [expr {$right_tap + 0.17}] 57.77
set mid_tap [expr {([dict get [lindex $pcas 0] top] + [dict get [lindex $load 0] bottom]) / 2}]
tap n 0.4 [expr {$mid_tap - 0.085}] [expr {$right_tap + 0.17}] [expr {$mid_tap + 0.085}] 1

# dummies, every terminal on VDD
rect m1 0.2 [expr {$pcas_pads - 0.2}] 8.0 [expr {$load_pads + 0.2}]
set x [expr {[lindex $pmos_x 0] + $drain_step}]
rect m1 [expr {$x - 1.05}] [expr {$pcas_pads - 0.2}] [expr {$x + 1.0}] [expr {$mid_tap + 0.5}]
set x [lindex $pmos_x 3]
rect m1 [expr {$x - 3.4}] [expr {$mid_tap - 0.5}] [expr {$x + 3.4}] [expr {$load_pads + 0.2}]
set x [expr {$x + $drain_step}]
rect m1 [expr {$x - 1.05}] [expr {$pcas_pads - 0.2}] [expr {$x + 1.0}] [expr {$mid_tap + 0.5}]

# drain to cascode link
for {set c 1} {$c <= 2} {incr c} {
  set x [expr {[lindex $pmos_x $c] + $drain_step}]
  rect m1 [expr {$x - 0.115}] [dict get [lindex $pcas $c] top] \
      [expr {$x + 0.115}] [dict get [lindex $load $c] bottom]
}
set x [expr {[lindex $pmos_x 1] + $drain_step}]
net_label PX0 m1 [expr {$x - 0.1}] [expr {$mid_tap + 0.3}] [expr {$x + 0.1}] [expr {$mid_tap + 0.4}]
set x [expr {[lindex $pmos_x 2] + $drain_step}]
net_label PX3 m1 [expr {$x - 0.1}] [expr {$mid_tap + 0.3}] [expr {$x + 0.1}] [expr {$mid_tap + 0.4}]

# VBPC gate line under the cascodes
set first [lindex $pcas 1]
set last  [lindex $pcas 2]
rect m1 [dict get $first gate_low] [expr {$pcas_pads - 0.485}] \
    [dict get $last gate_high] [expr {$pcas_pads + 0.115}]
set vbpc_y [expr {$pcas_pads - 0.185}]
rect m2 [expr {[dict get $first gate_low] - 0.1}] [expr {$vbpc_y - 0.2}] \
    [expr {[spine VBPC] + 0.25}] [expr {$vbpc_y + 0.2}]
via1 [expr {([lindex $pmos_x 1] + [lindex $pmos_x 2]) / 2 + $drain_step}] $vbpc_y
via2 [spine VBPC] $vbpc_y

# VBP gate line over the loads
set first [lindex $load 1]
set last  [lindex $load 2]
rect m1 [dict get $first gate_low] [expr {$load_pads - 0.115}] \
    [dict get $last gate_high] [expr {$load_pads + 0.485}]
set vbp_y [expr {$load_pads + 0.185}]
rect m2 [expr {[dict get $first gate_low] - 0.1}] [expr {$vbp_y - 0.2}] \
    [expr {[spine VBP] + 0.25}] [expr {$vbp_y + 0.2}]
via1 [expr {([lindex $pmos_x 1] + [lindex $pmos_x 2]) / 2}] $vbp_y
via2 [spine VBP] $vbp_y

# cascode drains
set pdrain_y [dict create VBPC [expr {$pcas_y - 3.0}] VBLC [expr {$pcas_y - 0.5}]]
foreach {net c} {VBPC 1 VBLC 2} {
  set y [dict get $pdrain_y $net]
  set device [lindex $pcas $c]
  rect m2 [expr {[strip $device 0] - 0.3}] [expr {$y - 0.15}] \
      [expr {[spine $net] + 0.25}] [expr {$y + 0.15}]
  via1 [strip $device 0] $y
  via1 [strip $device 2] $y
  via2 [spine $net] $y
}

# VDD sources
set vdd_y [expr {$pload_y - 4.0}]
rect m2 0.2 [expr {$vdd_y - 0.2}] [expr {$right_tap + 0.3}] [expr {$vdd_y + 0.2}]
foreach x [list 0.485 4.0 [expr {[lindex $pmos_x 3] + 0.3}] [expr {$right_tap + 0.085}]] {
  via1 $x $vdd_y
}
foreach c {1 2} { via1 [strip [lindex $load $c] 0] $vdd_y }
via1 [strip $source2 0] $vdd_y

# MP2 diode and VBP2
set x [strip $source2 1]
rect m1 [expr {$x - 0.345}] [expr {[dict get $source2 top] - 0.3}] \
    [expr {$x + 0.115}] [expr {[dict get $source2 pad_top] + 0.115}]
set vbp2_y [expr {$pload_y + 2.8}]
rect m2 [expr {$x - 0.2}] [expr {$vbp2_y - 0.15}] [expr {[spine VBP2] + 0.25}] [expr {$vbp2_y + 0.15}]
via1 $x $vbp2_y
via2 [spine VBP2] $vbp2_y

# ---------------------------------------------------------------------------
# Resistor array
# ---------------------------------------------------------------------------

# unit order: dummy, RI0, RN0, RN1, RL0, RL1, RP0 to RP5, dummy
box 0 0 0 0
set array [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w 0.69 l 23 m 1 nx 13 guard 0]
getcell $array child 0 0 parent [um [expr {$res_x0 + 6 * $res_pitch}]] [um $res_y]

proc unit_x {index} {
  return [expr {$::res_x0 + $index * $::res_pitch}]
}
set pad_low  [list [expr {$res_y - 13.55}] [expr {$res_y - 11.445}]]
set pad_high [list [expr {$res_y + 11.445}] [expr {$res_y + 13.55}]]

proc jumper {from end} {
  lassign [set ::pad_$end] y1 y2
  rect m1 [expr {[unit_x $from] - 0.295}] $y1 [expr {[unit_x [expr {$from + 1}]] + 0.295}] $y2
}
foreach from {1 4 7 9} { jumper $from low }
foreach from {2 6 8 10} { jumper $from high }

# substrate columns, dummies tied to them
set array_left  [expr {[unit_x 0] - 1.6}]
set array_right [expr {[unit_x 12] + 1.36}]
tap p $array_left 0.3 [expr {$array_left + 0.17}] [lindex $pad_high 1]
tap p $array_right 0.3 [expr {$array_right + 0.17}] 37.4
foreach end {low high} {
  lassign [set pad_$end] y1 y2
  rect m1 [expr {$array_left - 0.03}] $y1 [expr {[unit_x 0] + 0.295}] $y2
  rect m1 [expr {[unit_x 12] - 0.295}] $y1 [expr {$array_right + 0.2}] $y2
}

# lower ends to the spines, VBN straight along its gate track
set low_end [lindex $pad_low 0]
set exit_y  [dict create VBNC 2.45 VBPC 3.65 VBP 4.85 VBN $vbn_y]
foreach {net unit} {VBNC 1 VBPC 6 VBP 11 VBN 3} {
  set x [unit_x $unit]
  set y [dict get $exit_y $net]
  rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$low_end + 0.1}]
  via1 $x $y
  if {$net ne "VBN"} {
    rect m2 [expr {[spine $net] - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    via2 [spine $net] $y
  }
}
via2 [spine VBN] $vbn_y

# upper ends: VBLC to its spine, IBIAS to its pin
set high_end [lindex $pad_high 1]
set x [unit_x 4]
set vblc_y 33.45
rect m1 [expr {$x - 0.15}] [expr {$high_end - 0.1}] [expr {$x + 0.15}] [expr {$vblc_y + 0.2}]
via1 $x $vblc_y
rect m2 [expr {[spine VBLC] - 0.25}] [expr {$vblc_y - 0.15}] [expr {$x + 0.2}] [expr {$vblc_y + 0.15}]
via2 [spine VBLC] $vblc_y
set x [unit_x 1]
rect m1 [expr {$x - 0.15}] [expr {$high_end - 0.1}] [expr {$x + 0.15}] 35.6
via1 $x 35.3

# ---------------------------------------------------------------------------
# Load-cascode diode MLD
# ---------------------------------------------------------------------------

# The drain strip sits straight over RL1, so LD needs no via.
set x [expr {[unit_x 5] + 2.145}]
set diode [fet nfet_01v8 $x 36.5 2 4 1 1 0]
set x [strip $diode 0]
rect m1 [expr {$x - 0.115}] [expr {$high_end - 0.1}] [expr {$x + 0.115}] [dict get $diode bottom]
rect m1 [expr {$x - 0.115}] 37.0 [expr {$x + 0.45}] [expr {[dict get $diode pad_top] + 0.115}]
net_label LD m1 [expr {$x - 0.1}] 34.5 [expr {$x + 0.1}] 34.6
set x [strip $diode 1]
tap p [expr {$x + 0.71}] [dict get $diode bottom] [expr {$x + 0.88}] [dict get $diode top]
rect m1 [expr {$x - 0.115}] [dict get $diode bottom] [expr {$x + 0.9}] 37.0
rect m1 [expr {$x + 0.68}] 35.8 [expr {$array_right + 0.2}] 36.3

# ---------------------------------------------------------------------------
# Spines and pins
# ---------------------------------------------------------------------------

foreach {net low high} [list \
    VBN  $vbn_y                      [dict get $drain_y VBN] \
    VBNC [dict get $exit_y VBNC]     $vbnc_y \
    VBP2 [dict get $drain_y VBP2]    $vbp2_y \
    VBP  [dict get $exit_y VBP]      $vbp_y \
    VBPC [dict get $exit_y VBPC]     [dict get $pdrain_y VBPC] \
    VBLC [dict get $pdrain_y VBLC]   $vblc_y] {
  set x [dict get $spine_x $net]
  rect m3 $x [expr {$low - 0.25}] [expr {$x + 0.4}] [expr {$high + 0.25}]
}

port_label VDD   m1 0.2 57.5 2.0 57.9
port_label VSS   m1 0.2 0.1 2.0 0.7
set x [unit_x 1]
port_label IBIAS m2 [expr {$x - 0.3}] 35.0 [expr {$x + 0.3}] 35.6
foreach {net y} {VBN 8.0 VBNC 10.0 VBLC 30.0 VBP 21.0 VBPC 21.0 VBP2 30.0} {
  set x [dict get $spine_x $net]
  port_label $net m3 $x $y [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts "bias_bank size [box size]"
gds write bias_bank

# Drop the empty start-up cell, which writeall would otherwise try to save.
cellname delete (UNNAMED)
writeall force
quit -noprompt
