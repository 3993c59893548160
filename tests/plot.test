# ---------------------------------------------------------------------------
# plot.test  ticks, mapping and errors of tools/plot.tcl
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools plot.tcl]

set minus \u2212

# ===========================================================================
# Ticks and labels
# ===========================================================================

test plot-1.1 {linear ticks take a 1-2-5 step} -body {
  list [plot::linearTicks 0 1] [plot::linearTicks -60 0] [plot::niceStep 0.37] [plot::niceStep 7]
} -result {{0 0.2 0.4 0.6 0.8 1} {-60 -50 -40 -30 -20 -10 0} 0.5 10}

test plot-1.2 {a linear range widens to whole ticks} -body {
  list [plot::niceRange 0.3 9.7 0] [plot::niceRange -43.2 1.5 0] [plot::niceRange 5 5 0]
} -result {{0 10} {-50 10} {4.4 5.6}}

test plot-1.3 {a log axis is ticked at decades} -body {
  list [plot::logTicks 10 1e6] [plot::niceRange 3 4e5 1]
} -result {{10 100 1000 10000 100000 1000000} {1 1000000}}

test plot-1.4 {a short log axis is ticked at 1-2-5, then at every digit} -body {
  list [plot::logTicks 0.01 0.1] [plot::logTicks 20 80]
} -result {{0.01 0.02 0.05 0.1} {20 30 40 50 60 70 80}}

test plot-1.5 {decade labels carry SI prefixes} -body {
  list [plot::labels {10 100 1000 10000 100000 1000000} 1] [plot::labels {1e-8 1e-7 1e-6} 1]
} -result [list {10 100 1k 10k 100k 1M} [list 10n 100n 1\u00b5]]

test plot-1.6 {linear labels share one number of decimals} -body {
  list [plot::labels {-1 -0.5 0 0.5 1} 0] [plot::labels {0 20000 40000} 0]
} -result [list [list ${minus}1.0 ${minus}0.5 0 0.5 1.0] {0 20k 40k}]

# ===========================================================================
# Mapping and clipping
# ===========================================================================

test plot-2.1 {a linear axis maps its ends to its pixels} -body {
  set axis {low -50 high 0 log 0 start 358 end 57}
  list [plot::pixel $axis -50] [plot::pixel $axis 0] [plot::pixel $axis -25]
} -result {358.0 57.0 207.5}

test plot-2.2 {a log axis maps decades evenly} -body {
  set axis {low 10 high 10000 log 1 start 40 end 640}
  list [plot::pixel $axis 10] [plot::pixel $axis 10000] [plot::pixel $axis 100]
} -result {40.0 640.0 240.0}

test plot-2.3 {a segment is cut at the plot box} -body {
  list [plot::clipSegment -10 50 110 50 {0 0 100 100}] [plot::clipSegment -10 -10 -5 -5 {0 0 100 100}]
} -result {{0.0 50.0 100.0 50.0} {}}

# ===========================================================================
# Errors
# ===========================================================================

test plot-3.1 {an empty series is an error} -body {
  plot::xy /tmp/never.png -series {{empty {} {}}}
} -returnCodes error -result {plot: x of series "empty" is empty}

test plot-3.2 {x and y of unequal length are an error} -body {
  plot::xy /tmp/never.png -series {{short {1 2 3} {1 2}}}
} -returnCodes error -result {plot::xy: series "short" has 3 x values but 2 y values}

test plot-3.3 {a negative value on a log axis is an error} -body {
  plot::xy /tmp/never.png -xlog 1 -series {{gain {-1 10 100} {0 -3 -20}}}
} -returnCodes error -result {plot: x of series "gain" holds -1, which a log axis cannot show}

test plot-3.4 {a value that is not a number is an error} -body {
  plot::xy /tmp/never.png -series {{gain {1 2} {0 n/a}}}
} -returnCodes error -result {plot: y of series "gain" holds "n/a", which is not a finite number}

test plot-3.5 {a histogram without values is an error} -body {
  plot::histogram /tmp/never.png -values {}
} -returnCodes error -result {plot: -values is empty}

# ===========================================================================
# Rendering through convert
# ===========================================================================

set work [file join /tmp plot_test_[pid]]
file mkdir $work
set savedTmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : ""}]
set env(TMPDIR) $work

proc pngHeader {path} {
  set channel [open $path rb]
  set header [read $channel 8]
  close $channel
  return [binary encode hex $header]
}

test plot-4.1 {xy writes a small PNG and keeps no SVG} -body {
  set freqs {10 100 1000 10000 100000 1000000}
  set gains {0 0 -0.04 -3.01 -20.04 -40}
  set png [plot::xy [file join $work gain.png] -title "Gain" -xlabel "frequency (Hz)" -ylabel "gain (dB)" \
    -xlog 1 -series [list [list A $freqs $gains] [list B $freqs [lreverse $gains]]] -hlines {{-3 "-3 dB"}}]
  list [file tail $png] [pngHeader $png] [expr {[file size $png] < 60000}] \
    [lsort [glob -nocomplain -tails -directory $work *]]
} -result {gain.png 89504e470d0a1a0a 1 gain.png}

test plot-4.2 {histogram writes a PNG} -body {
  set png [plot::histogram [file join $work offset.png] -xlabel "offset (mV)" \
    -values {-1.2 -0.4 -0.3 0 0.1 0.2 0.6 1.4} -binwidth 0.5 -note "8 samples"]
  list [file tail $png] [pngHeader $png] [llength [glob -nocomplain -directory $work *.svg]]
} -result {offset.png 89504e470d0a1a0a 0}

test plot-4.3 {a failing convert is an error} -body {
  plot::xy [file join $work missing gain.png] -series {{A {1 2} {1 2}}}
} -returnCodes error -match glob -result {plot: convert failed on *}

if {$savedTmp eq ""} {
  unset env(TMPDIR)
} else {
  set env(TMPDIR) $savedTmp
}
file delete -force $work

cleanupTests
