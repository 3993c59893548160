#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plots.tcl  datasheet curves from the model and offset runs
# ---------------------------------------------------------------------------
# Usage: tclsh tools/plots.tcl MODEL_RUNS OFFSET_RUNS LINEARITY_TABLES OUT
# Run by 'make plots' after the model bench at every corner, the offset
# bench with 300 samples at tt and tools/linearity.tcl.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools plot.tcl]

if {[llength $argv] != 4} {
  puts stderr "usage: tclsh tools/plots.tcl MODEL_RUNS OFFSET_RUNS LINEARITY_TABLES OUT"
  exit 2
}
lassign $argv modelRuns offsetRuns linearityTables outDir
file mkdir $outDir

proc decibels {values} {
  lmap value $values {expr {20.0 * log10($value)}}
}

proc table {path names} {
  measure::read_table $path $names
}

# ---------------------------------------------------------------------------
# Gain against frequency, transistors, tt and the slowest corner
# ---------------------------------------------------------------------------

set series {}
foreach range {g100 g10} label {"G = 100" "G = 10"} {
  foreach corner {tt ss_hot} {
    set data [table [file join $modelRuns $corner response_$range.txt] {frequency mag}]
    lappend series [list "$label, $corner" [dict get $data frequency] [decibels [dict get $data mag]]]
  }
}
puts [plot::xy [file join $outDir gain_frequency.png] \
    -title "Gain against frequency, into the ADC load (schematic and extracted stage 1)" \
    -xlabel "frequency (Hz)" -ylabel "gain (dB)" -xlog 1 -yrange {-20 50} \
    -series $series]

# ---------------------------------------------------------------------------
# Model against transistors at the slowest corner
# ---------------------------------------------------------------------------

set series {}
foreach range {g100 g10} label {"G = 100" "G = 10"} {
  set amp [table [file join $modelRuns ss_hot response_$range.txt] {frequency mag}]
  set model [table [file join $modelRuns ss_hot model_$range.txt] {frequency mag}]
  lappend series [list "$label, transistors" [dict get $amp frequency] [decibels [dict get $amp mag]]]
  lappend series [list "$label, model" [dict get $model frequency] [decibels [dict get $model mag]] markers]
}
puts [plot::xy [file join $outDir model_frequency.png] \
    -title "Verilog-A model against transistors, ss_hot" \
    -xlabel "frequency (Hz)" -ylabel "gain (dB)" -xlog 1 -xrange {1e4 1e8} -yrange {-20 50} \
    -series $series]

# ---------------------------------------------------------------------------
# Input noise density at G = 100
# ---------------------------------------------------------------------------

set series {}
foreach corner {tt ss_hot} {
  set data [table [file join $modelRuns $corner response_noise.txt] {frequency inoise_spectrum}]
  lappend series [list "transistors, $corner" [dict get $data frequency] \
      [lmap value [dict get $data inoise_spectrum] {expr {$value * 1e9}}]]
}
set data [table [file join $modelRuns tt model_noise.txt] {frequency inoise_spectrum}]
lappend series [list "model, tt" [dict get $data frequency] \
    [lmap value [dict get $data inoise_spectrum] {expr {$value * 1e9}}] markers]
puts [plot::xy [file join $outDir noise_density.png] \
    -title "Input-referred noise density, G = 100, 1 kOhm sources" \
    -xlabel "frequency (Hz)" -ylabel "noise (nV/rtHz)" -xlog 1 -ylog 1 \
    -vlines {{1e4 "10 kHz"}} -series $series]

# ---------------------------------------------------------------------------
# Offset histogram, 300 samples at tt
# ---------------------------------------------------------------------------

set offsets {}
foreach folder [glob -nocomplain -directory $offsetRuns tt_sample_*] {
  set channel [open [file join $folder run.log]]
  set text [read $channel]
  close $channel
  if {![regexp -line {^vos_mv\s*=\s*(\S+)} $text -> value]} {
    error "plots: no vos_mv in $folder/run.log"
  }
  lappend offsets $value
}
if {[llength $offsets] != 300} {
  error "plots: [llength $offsets] offset samples in $offsetRuns, expected 300"
}
set mean [expr {[tcl::mathop::+ {*}$offsets] / 300.0}]
set sum 0.0
foreach value $offsets {
  set sum [expr {$sum + ($value - $mean) ** 2}]
}
set sigma [expr {sqrt($sum / 299.0)}]
puts [plot::histogram [file join $outDir offset_histogram.png] \
    -title "Input offset, G = 100, tt, 300 mismatch samples (extracted stage 1)" \
    -xlabel "offset (mV)" -values $offsets -binwidth 0.2 \
    -vlines [list [list [expr {$mean - 3 * $sigma}] "-3\u03c3"] [list [expr {$mean + 3 * $sigma}] "+3\u03c3"]] \
    -note [format "300 samples, mean %.3f mV, sigma %.3f mV" $mean $sigma]]

# ---------------------------------------------------------------------------
# Full-scale linearity of the model
# ---------------------------------------------------------------------------

set series {}
foreach corner {tt ss_cold} {
  foreach range {g100 g10} label {"G = 100" "G = 10"} {
    set path [file join $linearityTables linearity_${corner}_${range}_vcm0.8.txt]
    set data [table $path {v-sweep vout}]
    set inputs [dict get $data v-sweep]
    set outputs [dict get $data vout]
    lassign [measure::fit_line $inputs $outputs] slope intercept
    set span [expr {abs([lindex $outputs end] - [lindex $outputs 0])}]
    set fullScale [expr {abs([lindex $inputs end])}]
    set xs [lmap x $inputs {expr {100.0 * $x / $fullScale}}]
    set ys [lmap x $inputs y $outputs {expr {1e6 * ($y - $slope * $x - $intercept) / $span}}]
    lappend series [list "$label, $corner" $xs $ys]
  }
}
puts [plot::xy [file join $outDir linearity.png] \
    -title "Model deviation from the best-fit line, vcm 0.8 V" \
    -xlabel "input (% of full scale)" -ylabel "deviation (ppm of span)" -series $series]
