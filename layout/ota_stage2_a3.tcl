# ---------------------------------------------------------------------------
# ota_stage2_a3.tcl  second stage of A3 layout
# ---------------------------------------------------------------------------

units internal
drc off
source [file join [file dirname [info script]] draw.tcl]

# Start from a fresh cell, so that an old ota_stage2_a3.mag in the build
# folder is never read in underneath the new drawing.
cellname create ota_stage2_a3
load ota_stage2_a3
box 0 0 0 0

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------
# CC1 and CC2 stand side by side along the bottom, their metal3 bottom
# plates abutting as one OUT plate that reaches the right edge. The band
# above holds the clamp, the common-source units and the two nulling
# resistors over CC1, S1 entering at the left, and the PMOS source row in
# its n-well ring over CC2. VDD runs along the top edge.

set cap_size    39       ;# CC1 and CC2, square
set cap_left    1.0      ;# left edge to the CC1 frame
set edge_gap    0.7      ;# n-well from the cell edge
set well_tap    0.32     ;# n-well beyond its n-tap contacts
set tap_space   0.3      ;# tap diffusion to device diffusion
set tap_w       0.17     ;# tap contact width

set p_count     20       ;# MP units, a dummy more at each end
set p_pitch     1.85
set n_pitch     1.43
set band_gap    0.6      ;# bottom plate frame to the band's p-tap
set rz_gap      0.8      ;# common-source diffusion to resistor poly
set rz_l        24       ;# RZ1 and RZ2 bodies, 1 um wide
set rz_end      2.08     ;# poly beyond the body at each end
set rz_pitch    1.48     ;# generator's pitch of two units
set riser_w     0.4
set track_w     0.4
set strap_w     0.6

# generator's metal3 frame, metal4 top plate and bottom-plate bar, from
# the capacitor centre
set frame_x     [expr {$cap_size / 2.0 + 0.93}]
set frame_y     [expr {$cap_size / 2.0 + 0.2}]
set plate_left  [expr {$cap_size / 2.0 + 0.535}]
set plate_y     [expr {$cap_size / 2.0 - 0.195}]
set bar_top     [expr {$cap_size / 2.0 + 0.14}]

set cc1_x       [expr {$cap_left + $frame_x}]
set cc2_x       [expr {$cc1_x + 2 * $frame_x}]
set cap_y       $frame_y
set cap_top     [expr {2 * $frame_y}]
set cell_w      [expr {$cc2_x + $frame_x}]

# band
set band_y      [expr {$cap_top + $band_gap}]
set n_low       [expr {$band_y + $tap_w + 0.03 + $tap_space}]
set n_high      [expr {$n_low + 5.0}]
set s1_y        [expr {$n_high + 0.275}]

# PMOS row, its well on the band's floor
set well_low    $band_y
set ptap_low    [expr {$well_low + $well_tap}]
set p_low       [expr {$ptap_low + $tap_w + $tap_space}]
set p_high      [expr {$p_low + 10.0}]
set ptap_high   [expr {$p_high + 0.65}]
set well_high   [expr {$ptap_high + $tap_w + $well_tap}]
set cell_h      [expr {$well_high + $edge_gap}]

# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] stage2_devices.tcl]

# ---------------------------------------------------------------------------
# Miller capacitors
# ---------------------------------------------------------------------------

foreach {name x} [list CC1 $cc1_x CC2 $cc2_x] {
  box 0 0 0 0
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
      w $cap_size l $cap_size m 1 nx 1 ny 1]
  getcell $cell child 0 0 parent [um $x] [um $cap_y]
  note $x $cap_y "Miller $name"
}

# ---------------------------------------------------------------------------
# Clamp and common source
# ---------------------------------------------------------------------------
# MK stands at the left end with its gate pad below, so that its drain
# strip meets the S1 bar over the common-source gates. A p-tap column
# beside it takes its source.

set column_x    0.5
set mk_x        [expr {$column_x + $tap_w + $tap_space + 0.54}]
fet MK nfet_01v8 $mk_x [expr {$n_high - 0.5}] 1 0.5 0

for {set k 0} {$k < 4} {incr k} {
  set x [expr {$mk_x + 0.54 + 0.35 + 0.54 + $k * $n_pitch}]
  fet MN$k nfet_01v8 $x [expr {($n_low + $n_high) / 2}] 5 0.5 1
}
set n_right [expr {[fet_get MN3 x] + 0.54}]

set rz_left     [expr {$n_right + $rz_gap}]
set rz_x        [expr {$rz_left + $rz_l / 2.0 + $rz_end}]

# p-taps: strip along the band, column beside MK
tap_box $column_x [expr {$band_y + 0.03}] [expr {$rz_x + $rz_l / 2.0}] [expr {$band_y + 0.03 + $tap_w}]
tap_box $column_x [expr {$band_y + 0.03}] [expr {$column_x + $tap_w}] $n_high

# sources to VSS
set x [strip MK 0]
rect m1 [expr {$column_x - 0.03}] [expr {$n_high - 0.8}] [expr {$x + 0.115}] [expr {$n_high - 0.2}]
for {set k 0} {$k < 4} {incr k} {
  stretch MN$k [source_of $k] [expr {$band_y + 0.1}]
}

# S1 bar over the common-source gate pads, from the MK drain to the
# resistors' left ends, which a strap joins
lassign [fet_get MN0 pad] y1 y2
rect m1 [expr {[strip MK 1] - 0.115}] $y1 [expr {$rz_left + 1.0}] $y2
stretch MK 1 $y2
rect m1 [expr {$rz_left + 0.03}] [expr {$s1_y - $rz_pitch - 0.45}] \
    [expr {$rz_left + 1.0}] [expr {$s1_y + 0.45}]

# OUT track over the common-source drains, riser down onto the frame
set out_n_y [expr {$n_low + 2.0}]
for {set k 0} {$k < 4} {incr k} {
  via1 [strip MN$k [expr {1 - [source_of $k]}]] $out_n_y
}
rect m2 [expr {[strip MN0 1] - 0.2}] [expr {$out_n_y - $track_w / 2}] \
    [expr {[strip MN3 0] + 0.2}] [expr {$out_n_y + $track_w / 2}]
set x [expr {([strip MN0 1] + [strip MN1 0]) / 2}]
via2 $x $out_n_y
rect m3 [expr {$x - $riser_w / 2}] [expr {$cap_top - 0.5}] \
    [expr {$x + $riser_w / 2}] [expr {$out_n_y + 0.2}]

# ENB from the MK gate pad down to a track
set enb_y [expr {[lindex [fet_get MK pad] 0] - 0.3}]
rect m1 [expr {$mk_x - 0.23}] [expr {$enb_y - 0.13}] [expr {$mk_x + 0.23}] [lindex [fet_get MK pad] 1]
via1 $mk_x $enb_y

note [expr {([fet_get MN0 x] + [fet_get MN3 x]) / 2}] [expr {($n_low + $n_high) / 2}] "MN units"
note $mk_x [expr {$n_high - 0.5}] "MK clamp"
note [expr {$column_x + 0.1}] [expr {$band_y + 2.0}] "p-taps"

# ---------------------------------------------------------------------------
# Nulling resistors
# ---------------------------------------------------------------------------
# One generator cell holds both units, turned to lie along the band: RZ2 at
# the height of the S1 bar, RZ1 under it. Each right end climbs to metal4.
# Z1 drops straight onto CC1, and Z2 runs right over the gap above the
# frames and drops onto CC2. The kit's 1.41 um generator draws the 1 um
# width once its width limits are lifted, and Magic extracts it as the plain
# res_high_po.

box 0 0 0 0
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    w 1.0 l $rz_l m 1 nx 2 guard 0 wmin 0.35 wmax 0]
getcell $cell 90 child 0 0 parent [um $rz_x] [um [expr {$s1_y - $rz_pitch / 2}]]

set z1_x [expr {$rz_x + $rz_l / 2.0 + 0.5}]
set z1_y [expr {$s1_y - $rz_pitch}]
set z2_x [expr {$rz_x + $rz_l / 2.0 + 1.55}]
foreach {x y} [list $z1_x $z1_y $z2_x $s1_y] {
  via1 $x $y
  via2 $x $y
  via3 $x $y
  rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Z1 straight down
rect m4 [expr {$z1_x - $strap_w / 2}] [expr {$cap_y + $plate_y - 2.0}] \
    [expr {$z1_x + $strap_w / 2}] [expr {$z1_y + 0.2}]
net_label Z1 m4 [expr {$z1_x - $strap_w / 2}] [expr {$cap_top + 0.2}] \
    [expr {$z1_x + $strap_w / 2}] [expr {$cap_top + 0.6}]

# Z2 down to the gap, across and onto CC2, clear of the CC1 bar
set gap_low  [expr {$cap_y + $bar_top + 0.4}]
set drop_x   [expr {$cc2_x - $plate_left + 1.0}]
rect m4 [expr {$z2_x - $strap_w / 2}] $gap_low [expr {$z2_x + $strap_w / 2}] [expr {$s1_y + 0.2}]
rect m4 [expr {$z2_x - $strap_w / 2}] $gap_low [expr {$drop_x + $strap_w / 2}] [expr {$gap_low + $strap_w}]
rect m4 [expr {$drop_x - $strap_w / 2}] [expr {$cap_y + $plate_y - 2.0}] \
    [expr {$drop_x + $strap_w / 2}] [expr {$gap_low + $strap_w}]
net_label Z2 m4 [expr {$drop_x - 2.0}] $gap_low [expr {$drop_x - 1.6}] [expr {$gap_low + $strap_w}]

note $rz_x [expr {$s1_y - $rz_pitch / 2}] "RZ1, RZ2"
note $z1_x [expr {$cap_top - 1.0}] "Z1 strap"
note $drop_x [expr {$cap_top - 1.0}] "Z2 strap"

# ---------------------------------------------------------------------------
# PMOS source row
# ---------------------------------------------------------------------------
# Units 0 and 21 are dummies. Source strips run down to the ring's lower
# strip and drain strips meet the OUT track, mirrored as in the band. The
# well keeps to the right edge.

set last       [expr {$p_count + 1}]
set ring_right [expr {$cell_w - $edge_gap - $well_tap - $tap_w}]
set p_first    [expr {$ring_right - $tap_space - 0.79 - $last * $p_pitch}]
set p_y        [expr {($p_low + $p_high) / 2}]
set ring_left [expr {$p_first - 0.79 - $tap_space - $tap_w}]
pmos_row

note [expr {([fet_get MP0 x] + [fet_get MP$last x]) / 2}] $p_y "MP units"
note [fet_get MP0 x] [expr {$p_y - 3.0}] "dummy"
note [fet_get MP$last x] [expr {$p_y - 3.0}] "dummy"
note [expr {$ring_left + 0.1}] [expr {$p_y + 3.0}] "n-well ring"

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

stage2_pins

# ---------------------------------------------------------------------------
# Checks and output
# ---------------------------------------------------------------------------

finish_cell ota_stage2_a3
quit -noprompt
