# ---------------------------------------------------------------------------
# ota_stage2.tcl  second stage of A1 and A2 layout
# ---------------------------------------------------------------------------

units internal
drc off
source [file join [file dirname [info script]] draw.tcl]

# Start from a fresh cell, so that an old ota_stage2.mag in the build folder
# is never read in underneath the new drawing.
cellname create ota_stage2
load ota_stage2
box 0 0 0 0

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------
# Three tiers from the bottom: the Miller capacitor, whose metal3 bottom
# plate is OUT and reaches the right edge; a band with the clamp, the
# common-source units and the nulling resistor, S1 entering at the left;
# the PMOS source row in its n-well ring, VDD along the top edge.

set cap_size    32       ;# CC, square
set cap_left    1.0      ;# least gap from the left edge to the frame
set edge_gap    0.7      ;# n-well from the cell edge
set well_tap    0.32     ;# n-well beyond its n-tap contacts
set tap_space   0.3      ;# tap diffusion to device diffusion
set tap_w       0.17     ;# tap contact width

set p_count     16       ;# MP units, a dummy more at each end
set p_pitch     1.85
set n_pitch     1.43
set band_gap    0.6      ;# bottom plate frame to the band's p-tap
set well_gap    1.6      ;# common-source diffusion top to the n-well
set rz_gap      0.8      ;# common-source diffusion to resistor poly
set rz_l        20       ;# RZ body, 1 um wide
set rz_end      2.08     ;# poly beyond the body at each end
set riser_w     0.4
set track_w     0.4

# generator's metal3 frame and metal4 top plate, from the capacitor centre
set frame_x     [expr {$cap_size / 2.0 + 0.93}]
set frame_y     [expr {$cap_size / 2.0 + 0.2}]
set plate_y     [expr {$cap_size / 2.0 - 0.195}]

# The cell is as wide as the capacitor or the PMOS row's well, whichever
# is wider, and the capacitor keeps to the right edge.
set p_span      [expr {($p_count + 1) * $p_pitch + 1.58}]
set well_w      [expr {$p_span + 2 * ($tap_space + $tap_w + $well_tap)}]
set cell_w      [expr {max($cap_left + 2 * $frame_x, $well_w + 2 * $edge_gap)}]
set cap_x       [expr {$cell_w - $frame_x}]
set cap_y       $frame_y
set cap_top     [expr {2 * $frame_y}]

# band
set band_y      [expr {$cap_top + $band_gap}]
set n_low       [expr {$band_y + $tap_w + 0.03 + $tap_space}]
set n_high      [expr {$n_low + 5.0}]
set s1_y        [expr {$n_high + 0.275}]

# PMOS row
set well_low    [expr {$n_high + $well_gap}]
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
# Miller capacitor
# ---------------------------------------------------------------------------

box 0 0 0 0
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_size l $cap_size m 1 nx 1 ny 1]
getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]

note $cap_x $cap_y "Miller CC"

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

# p-taps: strip along the band, column beside MK
set strip_right [expr {$cell_w - 3.0}]
tap_box $column_x [expr {$band_y + 0.03}] $strip_right [expr {$band_y + 0.03 + $tap_w}]
tap_box $column_x [expr {$band_y + 0.03}] [expr {$column_x + $tap_w}] $n_high

# sources to VSS
set x [strip MK 0]
rect m1 [expr {$column_x - 0.03}] [expr {$n_high - 0.8}] [expr {$x + 0.115}] [expr {$n_high - 0.2}]
for {set k 0} {$k < 4} {incr k} {
  stretch MN$k [source_of $k] [expr {$band_y + 0.1}]
}

# S1 bar over the common-source gate pads, from the MK drain to RZ
set rz_left  [expr {$n_right + $rz_gap}]
set rz_x     [expr {$rz_left + $rz_l / 2.0 + $rz_end}]
lassign [fet_get MN0 pad] y1 y2
rect m1 [expr {[strip MK 1] - 0.115}] $y1 [expr {$rz_left + 1.0}] $y2
stretch MK 1 $y2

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
# Nulling resistor
# ---------------------------------------------------------------------------
# RZ lies along the band at the height of the S1 bar. Its right end climbs
# to metal4 and drops onto the top plate. The kit's 1.41 um generator
# draws the 1 um width once its width limits are lifted, and Magic extracts
# it as the plain res_high_po.

box 0 0 0 0
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    w 1.0 l $rz_l m 1 nx 1 guard 0 wmin 0.35 wmax 0]
getcell $cell 90 child 0 0 parent [um $rz_x] [um $s1_y]

set z_x [expr {$rz_x + $rz_l / 2.0 + 1.0}]
via1 $z_x $s1_y
via2 $z_x $s1_y
via3 $z_x $s1_y
rect m3 [expr {$z_x - 0.3}] [expr {$s1_y - 0.3}] [expr {$z_x + 0.3}] [expr {$s1_y + 0.3}]
rect m4 [expr {$z_x - 0.4}] [expr {$cap_y + $plate_y - 2.0}] [expr {$z_x + 0.4}] [expr {$s1_y + 0.2}]
net_label Z m4 [expr {$z_x - 0.4}] [expr {$cap_top + 0.2}] [expr {$z_x + 0.4}] [expr {$cap_top + 0.6}]

note $rz_x $s1_y "RZ"
note $z_x [expr {$cap_top - 1.0}] "Z strap"

# ---------------------------------------------------------------------------
# PMOS source row
# ---------------------------------------------------------------------------
# Units 0 and 17 are dummies. Source strips run down to the ring's lower
# strip and drain strips meet the OUT track, mirrored as in the band.

set p_first  [expr {$cell_w / 2 - $p_span / 2 + 0.79}]
set p_y      [expr {($p_low + $p_high) / 2}]
set last     [expr {$p_count + 1}]
set ring_left  [expr {$p_first - 0.79 - $tap_space - $tap_w}]
set ring_right [expr {$p_first + $last * $p_pitch + 0.79 + $tap_space}]
pmos_row

note [expr {$cell_w / 2}] $p_y "MP units"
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

finish_cell ota_stage2
quit -noprompt
