#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# linearity.tcl  full-scale transfer of the fitted model
# ---------------------------------------------------------------------------
# Usage: tclsh tools/linearity.tcl CORNER RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is the model bench's folder of that corner, which holds the
# corner header and the fitted model card. Prints one line a range and common
# mode, and writes each transfer curve as a table into OUT_FOLDER.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools ngspice.tcl]

lassign $argv corner runDir outDir
if {[llength $argv] != 3} {
  puts stderr "usage: tclsh tools/linearity.tcl CORNER RUN_FOLDER OUT_FOLDER"
  exit 2
}
set runDir [file normalize $runDir]
set outDir [file normalize $outDir]
set osdi [file join $root build models ina.osdi]
foreach path [list $osdi [file join $runDir header.spice] [file join $runDir model_card.spice]] {
  if {![file exists $path]} {
    puts stderr "linearity: $path is missing"
    exit 1
  }
}
file mkdir $outDir

# ---------------------------------------------------------------------------
# Sweep deck
# ---------------------------------------------------------------------------

# Full scale is 5 mV at G = 100 and 50 mV at G = 10, swept differentially
# about the common mode with VREF at 0.9 V.
proc sweep {range vcm} {
  global runDir outDir osdi corner
  set fullScale [expr {$range eq "g100" ? 5e-3 : 50e-3}]
  set rangeLevel [expr {$range eq "g100" ? "{vdd}" : "0"}]
  set table [file join $outDir linearity_${corner}_${range}_vcm$vcm.txt]
  set deck [file join $outDir linearity_${corner}_${range}_vcm$vcm.sp]

  set channel [open $deck w]
  puts $channel "budge-proof model full-scale sweep
.control
pre_osdi $osdi
.endc
.include [file join $runDir header.spice]
.include [file join $runDir model_card.spice]
vdd     vdd    0      {vdd}
vcommon common 0      $vcm
vdiff   diff   0      0
einp    inp    common diff 0  0.5
einn    inn    common diff 0 -0.5
vref    vref   0      0.9
vrange  range  0      $rangeLevel
iref    vdd    ibias  10u
ndut    vdd 0 inp inn vref range ibias out inam
.control
set wr_singlescale
set wr_vecnames
dc vdiff [expr {-$fullScale}] $fullScale [expr {$fullScale / 100}]
let vout = v(out) - v(vref)
wrdata $table vout
.endc
.end"
  close $channel

  file delete $table
  ngspice::run $deck $outDir
  set data [measure::read_table $table {v-sweep vout}]
  set inputs [dict get $data v-sweep]
  set outputs [dict get $data vout]
  set nonlinearity [measure::nonlinearity $inputs $outputs]
  set gain [expr {$range eq "g100" ? 100.0 : 10.0}]
  set slope [expr {([lindex $outputs end] - [lindex $outputs 0]) / ([lindex $inputs end] - [lindex $inputs 0])}]
  return [format "%-8s %-5s %4.1f  %9.4f  %9.4f  %9.4f" $corner $range $vcm \
      [dict get $nonlinearity endpoint] [dict get $nonlinearity bestfit] \
      [expr {100.0 * ($slope / $gain - 1.0)}]]
}

set status 0
foreach range {g100 g10} {
  foreach vcm {0.8 1.0} {
    if {[catch {sweep $range $vcm} line]} {
      puts [format "%-8s %-5s %4.1f  failed: %s" $corner $range $vcm $line]
      set status 1
    } else {
      puts $line
    }
  }
}
exit $status
