# ---------------------------------------------------------------------------
# plot.tcl  datasheet plots drawn as SVG, rendered to PNG
# ---------------------------------------------------------------------------

namespace eval plot {
  variable colours {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b #e377c2 #17becf}
  variable font    "DejaVu Sans"
  variable ink     #222222
  variable grid    #d4d4d4
  variable minor   #ededed
  variable limit   #555555

  variable tickSize  11
  variable labelSize 12
  variable titleSize 14

  variable prefixes {-15 f -12 p -9 n -6 \u00b5 -3 m 0 {} 3 k 6 M 9 G 12 T}
}

# ===========================================================================
# Numbers and ticks
# ===========================================================================

proc plot::clean {value} {
  return [format %.12g $value]
}

proc plot::checkNumbers {what values {positive 0}} {
  if {[llength $values] == 0} {
    error "plot: $what is empty"
  }
  foreach value $values {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
      error "plot: $what holds \"$value\", which is not a finite number"
    }
    if {$positive && $value <= 0} {
      error "plot: $what holds $value, which a log axis cannot show"
    }
  }
}

# 1-2-5 step closest above raw
proc plot::niceStep {raw} {
  set exponent [expr {floor(log10($raw))}]
  set fraction [expr {$raw / 10.0 ** $exponent}]
  foreach mantissa {1 2 5 10} {
    if {$fraction <= $mantissa * (1 + 1e-9)} break
  }
  return [clean [expr {$mantissa * 10.0 ** $exponent}]]
}

proc plot::linearTicks {min max {count 6} {least 0}} {
  set step  [expr {max($least, [niceStep [expr {($max - $min) / double($count)}]])}]
  set first [expr {int(ceil($min / double($step) - 1e-9))}]
  set last  [expr {int(floor($max / double($step) + 1e-9))}]
  set ticks {}
  for {set index $first} {$index <= $last} {incr index} {
    lappend ticks [clean [expr {$index * $step}]]
  }
  return $ticks
}

# Decades inside the range, filled with 2 and 5 (or every digit) on short axes
proc plot::logTicks {min max} {
  set first [expr {int(floor(log10($min) + 1e-9))}]
  set last  [expr {int(floor(log10($max) + 1e-9))}]
  foreach mantissas {1 {1 2 5} {1 2 3 4 5 6 7 8 9}} {
    set ticks {}
    for {set decade $first} {$decade <= $last} {incr decade} {
      foreach mantissa $mantissas {
        set value [expr {$mantissa * 10.0 ** $decade}]
        if {$value >= $min * (1 - 1e-9) && $value <= $max * (1 + 1e-9)} {
          lappend ticks [clean $value]
        }
      }
    }
    if {[llength $ticks] >= 3} break
  }
  return $ticks
}

proc plot::logMinorTicks {min max} {
  set ticks {}
  set first [expr {int(floor(log10($min)))}]
  set last  [expr {int(ceil(log10($max)))}]
  for {set decade $first} {$decade < $last} {incr decade} {
    foreach mantissa {2 3 4 5 6 7 8 9} {
      set value [expr {$mantissa * 10.0 ** $decade}]
      if {$value > $min && $value < $max} {
        lappend ticks [clean $value]
      }
    }
  }
  return $ticks
}

# Data limits widened to whole ticks (decades on a log axis)
proc plot::niceRange {min max log {count 6} {least 0}} {
  if {$log} {
    set low  [expr {10.0 ** floor(log10($min) + 1e-9)}]
    set high [expr {10.0 ** ceil(log10($max) - 1e-9)}]
    if {$high <= $low} {
      set high [expr {$low * 10.0}]
    }
    return [list [clean $low] [clean $high]]
  }

  if {$max == $min} {
    set pad [expr {$min == 0 ? 1.0 : abs($min) * 0.1}]
    set min [expr {$min - $pad}]
    set max [expr {$max + $pad}]
  }
  set step [expr {max($least, [niceStep [expr {($max - $min) / double($count)}]])}]
  set low  [expr {floor($min / double($step) + 1e-9) * $step}]
  set high [expr {ceil($max / double($step) - 1e-9) * $step}]
  return [list [clean $low] [clean $high]]
}

# ===========================================================================
# Tick labels
# ===========================================================================

proc plot::minus {text} {
  return [string map [list - \u2212] $text]
}

proc plot::siLabel {value} {
  variable prefixes
  if {$value == 0} {
    return 0
  }
  set exponent [expr {int(floor(log10(abs($value)) / 3.0 + 1e-9)) * 3}]
  set exponent [expr {max(-15, min(12, $exponent))}]
  set mantissa [format %.3g [expr {$value / 10.0 ** $exponent}]]
  return [minus $mantissa[dict get $prefixes $exponent]]
}

# One prefix and one number of decimals for the whole axis
proc plot::linearLabels {ticks} {
  variable prefixes
  set largest 0.0
  foreach tick $ticks {
    set largest [expr {max($largest, abs($tick))}]
  }
  if {[llength $ticks] > 1} {
    set step [expr {abs([lindex $ticks 1] - [lindex $ticks 0])}]
  } else {
    set step [expr {$largest > 0 ? $largest : 1.0}]
  }

  set exponent 0
  if {$largest >= 1e4 || ($largest > 0 && $largest < 1e-2)} {
    set exponent [expr {int(floor(log10($largest) / 3.0 + 1e-9)) * 3}]
    set exponent [expr {max(-15, min(12, $exponent))}]
  }
  set scale    [expr {10.0 ** $exponent}]
  set decimals [expr {max(0, -int(floor(log10($step / $scale) + 1e-9)))}]
  set prefix   [dict get $prefixes $exponent]

  set labels {}
  foreach tick $ticks {
    if {$tick == 0} {
      lappend labels 0
    } else {
      lappend labels [minus [format %.${decimals}f [expr {$tick / $scale}]]$prefix]
    }
  }
  return $labels
}

proc plot::labels {ticks log} {
  if {!$log} {
    return [linearLabels $ticks]
  }
  set labels {}
  foreach tick $ticks {
    lappend labels [siLabel $tick]
  }
  return $labels
}

# ===========================================================================
# Mapping and clipping
# ===========================================================================

# axis is a dict of low, high, log, start and end (pixels of low and high)
proc plot::pixel {axis value} {
  dict with axis {
    if {$log} {
      set fraction [expr {(log10($value) - log10($low)) / (log10($high) - log10($low))}]
    } else {
      set fraction [expr {($value - $low) / double($high - $low)}]
    }
    return [expr {$start + $fraction * ($end - $start)}]
  }
}

# Liang-Barsky clip of one segment to the box, empty when outside
proc plot::clipSegment {x0 y0 x1 y1 box} {
  lassign $box left top right bottom
  set dx [expr {$x1 - $x0}]
  set dy [expr {$y1 - $y0}]
  set enter 0.0
  set leave 1.0
  foreach {p q} [list [expr {-$dx}] [expr {$x0 - $left}] $dx [expr {$right - $x0}] \
                      [expr {-$dy}] [expr {$y0 - $top}]  $dy [expr {$bottom - $y0}]] {
    if {$p == 0} {
      if {$q < 0} {
        return {}
      }
      continue
    }
    set ratio [expr {double($q) / $p}]
    if {$p < 0} {
      if {$ratio > $leave} {
        return {}
      }
      set enter [expr {max($enter, $ratio)}]
    } else {
      if {$ratio < $enter} {
        return {}
      }
      set leave [expr {min($leave, $ratio)}]
    }
  }
  return [list [expr {$x0 + $enter * $dx}] [expr {$y0 + $enter * $dy}] \
               [expr {$x0 + $leave * $dx}] [expr {$y0 + $leave * $dy}]]
}

# ===========================================================================
# SVG elements
# ===========================================================================

proc plot::escape {text} {
  return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc plot::textWidth {text size} {
  return [expr {[string length $text] * $size * 0.6}]
}

# The internal SVG renderer of ImageMagick starts from stroke-opacity 0 and
# then draws a line as a 1 px black fill, so every stroke sets
# stroke-opacity 1. Lines also set fill none, or a black hairline shows
# under their dashes.
proc plot::line {x1 y1 x2 y2 colour width {dash {}}} {
  set element [format {<line x1="%.2f" y1="%.2f" x2="%.2f" y2="%.2f" fill="none" stroke="%s" stroke-opacity="1" stroke-width="%s"} \
    $x1 $y1 $x2 $y2 $colour $width]
  if {$dash ne ""} {
    append element " stroke-dasharray=\"$dash\""
  }
  return "$element/>"
}

proc plot::rect {x y width height fill stroke} {
  set element [format {<rect x="%.2f" y="%.2f" width="%.2f" height="%.2f" fill="%s"} $x $y $width $height $fill]
  if {$stroke ne ""} {
    append element " stroke=\"$stroke\" stroke-opacity=\"1\" stroke-width=\"1\""
  }
  return "$element/>"
}

proc plot::polyline {points colour width} {
  set coordinates {}
  foreach {x y} $points {
    lappend coordinates [format %.2f,%.2f $x $y]
  }
  return [format {<polyline points="%s" fill="none" stroke="%s" stroke-opacity="1" stroke-width="%s" stroke-linejoin="round"/>} \
    [join $coordinates " "] $colour $width]
}

proc plot::marker {x y colour} {
  return [format {<circle cx="%.2f" cy="%.2f" r="2.8" fill="white" stroke="%s" stroke-opacity="1" stroke-width="1.5"/>} \
    $x $y $colour]
}

# Text without a font-family stops convert with "unable to read font".
# Text is never rotated, because the renderer turns rotated text by a further
# 180 degrees, so the y label is set horizontally above the axis.
proc plot::text {x y text size {anchor start} {weight normal} {colour {}}} {
  variable font
  variable ink
  if {$colour eq ""} {
    set colour $ink
  }
  return [format {<text x="%.2f" y="%.2f" font-family="%s" font-size="%s" font-weight="%s" text-anchor="%s" fill="%s">%s</text>} \
    $x $y $font $size $weight $anchor $colour [escape $text]]
}

# Crisp 1 px lines need half-pixel coordinates
proc plot::snap {value} {
  return [expr {floor($value) + 0.5}]
}

# ===========================================================================
# Options
# ===========================================================================

proc plot::options {command defaults arguments} {
  if {[llength $arguments] % 2} {
    error "plot::$command: options must come in name value pairs"
  }
  set options $defaults
  foreach {name value} $arguments {
    if {![dict exists $defaults $name]} {
      error "plot::$command: unknown option \"$name\", expected one of [join [dict keys $defaults] {, }]"
    }
    dict set options $name $value
  }

  if {[dict exists $options -size]} {
    set size [dict get $options -size]
    if {[llength $size] != 2 || ![string is integer -strict [lindex $size 0]]
        || ![string is integer -strict [lindex $size 1]]
        || [lindex $size 0] < 200 || [lindex $size 1] < 150} {
      error "plot::$command: -size must be two integers, at least 200 by 150"
    }
  }
  foreach name {-xlog -ylog} {
    if {[dict exists $options $name] && ![string is boolean -strict [dict get $options $name]]} {
      error "plot::$command: $name must be 0 or 1"
    }
  }
  return $options
}

proc plot::checkRange {name range log} {
  if {[llength $range] != 2} {
    error "plot: $name must be a list of min and max"
  }
  checkNumbers $name $range $log
  lassign $range low high
  if {$low >= $high} {
    error "plot: $name min $low is not below max $high"
  }
}

# Limit lines as {value label} pairs
proc plot::checkLimits {name limits log} {
  set values {}
  foreach limit $limits {
    if {[llength $limit] < 1 || [llength $limit] > 2} {
      error "plot: $name entry \"$limit\" is not {value label}"
    }
    lappend values [lindex $limit 0]
  }
  if {[llength $values]} {
    checkNumbers $name $values $log
  }
  return $values
}

# ===========================================================================
# Frame, limit lines and rendering
# ===========================================================================

# Tick count that keeps labels apart on an axis of the given length
proc plot::tickCount {length spacing} {
  return [expr {max(3, min(8, int(round($length / double($spacing)))))}]
}

# Axes, grid, ticks and titles; returns the elements, both axes and the box
proc plot::frame {size title xlabel ylabel xaxis yaxis} {
  variable tickSize
  variable labelSize
  variable titleSize
  variable grid
  variable minor
  lassign $size width height

  # ticks and labels
  foreach name {x y} axis [list $xaxis $yaxis] {
    dict with axis {
      if {$log} {
        set major($name) [logTicks $low $high]
        set minorTicks($name) [logMinorTicks $low $high]
      } else {
        set count [expr {$name eq "x" ? [tickCount $width 100] : [tickCount $height 50]}]
        set least [expr {[dict exists $axis least] ? [dict get $axis least] : 0}]
        set major($name) [linearTicks $low $high $count $least]
        set minorTicks($name) {}
      }
      set tickText($name) [labels $major($name) $log]
    }
  }

  # margins
  set widest 0
  foreach label $tickText(y) {
    set widest [expr {max($widest, [textWidth $label $tickSize])}]
  }
  set left  [expr {max(40, int($widest) + 14)}]
  set right [expr {$width - max(16, int([textWidth [lindex $tickText(x) end] $tickSize] / 2) + 6)}]
  set cursor 0
  set elements {}
  if {$title ne ""} {
    lappend elements [text [expr {$width / 2.0}] 21 $title $titleSize middle bold]
    set cursor 28
  }
  if {$ylabel ne ""} {
    lappend elements [text 8 [expr {$cursor + 14}] $ylabel $labelSize]
    set cursor [expr {$cursor + 20}]
  }
  set top    [expr {max(14, $cursor + 8)}]
  set bottom [expr {$height - ($xlabel ne "" ? 42 : 24)}]
  if {$xlabel ne ""} {
    lappend elements [text [expr {($left + $right) / 2.0}] [expr {$height - 9}] $xlabel $labelSize middle]
  }
  dict set xaxis start $left
  dict set xaxis end   $right
  dict set yaxis start $bottom
  dict set yaxis end   $top

  # decade labels thinned where they would touch
  foreach name {x y} axis [list $xaxis $yaxis] {
    set shown($name) $major($name)
    if {![dict get $axis log] || [llength $major($name)] < 3} continue
    set decades 1
    foreach tick $major($name) {
      if {abs(log10($tick) - round(log10($tick))) > 1e-9} {
        set decades 0
      }
    }
    if {!$decades} continue
    set spacing [expr {abs([pixel $axis [lindex $major($name) 1]] - [pixel $axis [lindex $major($name) 0]])}]
    set need 18.0
    if {$name eq "x"} {
      foreach label $tickText(x) {
        set need [expr {max($need, [textWidth $label $tickSize] + 10)}]
      }
    }
    set stride [expr {int(ceil($need / $spacing))}]
    if {$stride > 1} {
      set shown($name) {}
      foreach tick $major($name) {
        if {int(round(log10($tick))) % $stride == 0} {
          lappend shown($name) $tick
        }
      }
    }
  }

  # grid
  lappend elements [rect $left $top [expr {$right - $left}] [expr {$bottom - $top}] white {}]
  foreach tick $minorTicks(x) {
    set x [snap [pixel $xaxis $tick]]
    lappend elements [line $x $top $x $bottom $minor 1]
  }
  foreach tick $minorTicks(y) {
    set y [snap [pixel $yaxis $tick]]
    lappend elements [line $left $y $right $y $minor 1]
  }
  foreach tick $major(x) {
    set x [snap [pixel $xaxis $tick]]
    lappend elements [line $x $top $x $bottom $grid 1]
  }
  foreach tick $major(y) {
    set y [snap [pixel $yaxis $tick]]
    lappend elements [line $left $y $right $y $grid 1]
  }

  # ticks and their labels
  foreach tick $major(x) label $tickText(x) {
    set x [pixel $xaxis $tick]
    lappend elements [line [snap $x] $bottom [snap $x] [expr {$bottom + 4}] black 1]
    if {$tick in $shown(x)} {
      lappend elements [text $x [expr {$bottom + 16}] $label $tickSize middle]
    }
  }
  foreach tick $major(y) label $tickText(y) {
    set y [pixel $yaxis $tick]
    lappend elements [line [expr {$left - 4}] [snap $y] $left [snap $y] black 1]
    if {$tick in $shown(y)} {
      lappend elements [text [expr {$left - 7}] [expr {$y + 4}] $label $tickSize end]
    }
  }

  return [list $elements $xaxis $yaxis [list $left $top $right $bottom]]
}

proc plot::border {box} {
  lassign $box left top right bottom
  return [rect [snap $left] [snap $top] [expr {round($right - $left)}] [expr {round($bottom - $top)}] none black]
}

# Hline labels sit at the left end, vline labels labelRow below the top.
# Returns the elements and points along lines and labels, for the legend.
proc plot::limitLines {hlines vlines xaxis yaxis box {labelRow 14}} {
  variable limit
  variable tickSize
  lassign $box left top right bottom
  set elements {}
  set covered  {}
  foreach entry $hlines {
    lassign $entry value label
    set y [pixel $yaxis $value]
    if {$y < $top - 0.5 || $y > $bottom + 0.5} continue
    lappend elements [line $left $y $right $y $limit 1.2 6,4]
    for {set x $left} {$x <= $right} {incr x 10} {
      lappend covered $x $y
    }
    if {$label ne ""} {
      set baseline [expr {$y - $top > 18 ? $y - 5 : $y + 14}]
      lappend elements [text [expr {$left + 5}] $baseline $label $tickSize start normal $limit]
      lappend covered {*}[labelPoints [expr {$left + 5}] $baseline $label]
    }
  }
  foreach entry $vlines {
    lassign $entry value label
    set x [pixel $xaxis $value]
    if {$x < $left - 0.5 || $x > $right + 0.5} continue
    lappend elements [line $x $top $x $bottom $limit 1.2 6,4]
    for {set y $top} {$y <= $bottom} {incr y 10} {
      lappend covered $x $y
    }
    if {$label ne ""} {
      set baseline [expr {$top + $labelRow}]
      set labelWidth [textWidth $label $tickSize]
      if {$x + $labelWidth + 8 < $right} {
        lappend elements [text [expr {$x + 4}] $baseline $label $tickSize start normal $limit]
        lappend covered {*}[labelPoints [expr {$x + 4}] $baseline $label]
      } else {
        lappend elements [text [expr {$x - 4}] $baseline $label $tickSize end normal $limit]
        lappend covered {*}[labelPoints [expr {$x - 4 - $labelWidth}] $baseline $label]
      }
    }
  }
  return [list $elements $covered]
}

proc plot::labelPoints {x baseline label} {
  variable tickSize
  set points {}
  set end [expr {$x + [textWidth $label $tickSize]}]
  for {} {$x <= $end} {set x [expr {$x + 8}]} {
    lappend points $x [expr {$baseline - 4}]
  }
  return $points
}

# Corner box for the legend that covers the fewest curve points
proc plot::legendBox {corner boxWidth boxHeight box points} {
  lassign $box left top right bottom
  set corners [expr {$corner eq "auto" ? {topright topleft bottomright bottomleft} : [list $corner]}]
  set best {}
  foreach corner $corners {
    set x [expr {[string match *left $corner] ? $left + 8 : $right - 8 - $boxWidth}]
    set y [expr {[string match top* $corner] ? $top + 8 : $bottom - 8 - $boxHeight}]
    set covered 0
    foreach {px py} $points {
      if {$px >= $x - 8 && $px <= $x + $boxWidth + 8 && $py >= $y - 8 && $py <= $y + $boxHeight + 8} {
        incr covered
      }
    }
    if {$best eq "" || $covered < [lindex $best 0]} {
      set best [list $covered $x $y]
    }
  }
  return [lrange $best 1 2]
}

# Write the SVG to a temporary file and let convert turn it into the PNG
proc plot::render {png size elements} {
  lassign $size width height
  file delete $png

  set channel [file tempfile svg plot.svg]
  fconfigure $channel -encoding utf-8
  puts $channel {<?xml version="1.0" encoding="UTF-8"?>}
  puts $channel "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\">"
  puts $channel [rect 0 0 $width $height white {}]
  puts $channel [join $elements \n]
  puts $channel </svg>
  close $channel

  try {
    exec convert svg:$svg -background white -alpha remove -alpha off -depth 8 -strip png:$png
  } on error message {
    file delete $png
    error "plot: convert failed on $png: $message"
  } finally {
    file delete $svg
  }
  if {![file exists $png]} {
    error "plot: convert left no $png"
  }
  return $png
}

# ===========================================================================
# plot::xy
# ===========================================================================

proc plot::xy {png args} {
  variable colours
  variable tickSize
  set options [options xy {
    -title  {} -xlabel {} -ylabel {} -xlog 0 -ylog 0 -series {}
    -xrange {} -yrange {} -hlines {} -vlines {} -size {640 400} -legend auto
  } $args]
  dict with options {}
  set xlog [string is true ${-xlog}]
  set ylog [string is true ${-ylog}]
  if {${-legend} ni {auto topright topleft bottomright bottomleft}} {
    error "plot::xy: -legend must be auto, topright, topleft, bottomright or bottomleft"
  }

  # series
  if {[llength ${-series}] == 0} {
    error "plot::xy: no series given"
  }
  set xall {}
  set yall {}
  foreach series ${-series} {
    if {[llength $series] < 3 || [llength $series] > 4} {
      error "plot::xy: a series must be {label xs ys ?style?}"
    }
    lassign $series label xs ys style
    checkNumbers "x of series \"$label\"" $xs $xlog
    checkNumbers "y of series \"$label\"" $ys $ylog
    if {[llength $xs] != [llength $ys]} {
      error "plot::xy: series \"$label\" has [llength $xs] x values but [llength $ys] y values"
    }
    if {$style ni {{} line markers both}} {
      error "plot::xy: series \"$label\" has style \"$style\", expected line, markers or both"
    }
    lappend xall {*}$xs
    lappend yall {*}$ys
  }
  lappend xall {*}[checkLimits -vlines ${-vlines} $xlog]
  lappend yall {*}[checkLimits -hlines ${-hlines} $ylog]

  # ranges
  lassign ${-size} width height
  if {${-xrange} ne ""} {
    checkRange -xrange ${-xrange} $xlog
    set xrange ${-xrange}
  } else {
    set xrange [niceRange [tcl::mathfunc::min {*}$xall] [tcl::mathfunc::max {*}$xall] $xlog [tickCount $width 100]]
  }
  if {${-yrange} ne ""} {
    checkRange -yrange ${-yrange} $ylog
    set yrange ${-yrange}
  } else {
    set yrange [niceRange [tcl::mathfunc::min {*}$yall] [tcl::mathfunc::max {*}$yall] $ylog [tickCount $height 50]]
  }

  lassign [frame ${-size} ${-title} ${-xlabel} ${-ylabel} \
    [dict create low [lindex $xrange 0] high [lindex $xrange 1] log $xlog] \
    [dict create low [lindex $yrange 0] high [lindex $yrange 1] log $ylog]] elements xaxis yaxis box
  lassign [limitLines ${-hlines} ${-vlines} $xaxis $yaxis $box] limitElements covered
  lappend elements {*}$limitElements

  # curves, split wherever they leave the box
  lassign $box left top right bottom
  set index 0
  set legend {}
  foreach series ${-series} {
    lassign $series label xs ys style
    set colour [lindex $colours [expr {$index % [llength $colours]}]]
    incr index
    if {$style eq "" || [llength $xs] == 1} {
      set style [expr {[llength $xs] == 1 ? "markers" : "line"}]
    }
    lappend legend $label $colour $style

    set points {}
    foreach x $xs y $ys {
      lappend points [pixel $xaxis $x] [pixel $yaxis $y]
    }
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
      foreach step {0.0 0.25 0.5 0.75} {
        lappend covered [expr {$x0 + $step * ($x1 - $x0)}] [expr {$y0 + $step * ($y1 - $y0)}]
      }
    }
    lappend covered {*}[lrange $points end-1 end]
    if {$style in {line both}} {
      set run {}
      foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        set piece [clipSegment $x0 $y0 $x1 $y1 $box]
        if {$piece eq ""} {
          if {[llength $run] >= 4} {
            lappend elements [polyline $run $colour 1.8]
          }
          set run {}
          continue
        }
        lassign $piece ax ay bx by
        if {[llength $run] && abs([lindex $run end-1] - $ax) < 1e-6 && abs([lindex $run end] - $ay) < 1e-6} {
          lappend run $bx $by
        } else {
          if {[llength $run] >= 4} {
            lappend elements [polyline $run $colour 1.8]
          }
          set run [list $ax $ay $bx $by]
        }
      }
      if {[llength $run] >= 4} {
        lappend elements [polyline $run $colour 1.8]
      }
    }
    if {$style in {markers both}} {
      foreach {x y} $points {
        if {$x >= $left && $x <= $right && $y >= $top && $y <= $bottom} {
          lappend elements [marker $x $y $colour]
        }
      }
    }
  }

  # legend
  if {[llength ${-series}] > 1} {
    set widest 0
    foreach {label colour style} $legend {
      set widest [expr {max($widest, [textWidth $label $tickSize])}]
    }
    set boxWidth  [expr {$widest + 40}]
    set boxHeight [expr {[llength ${-series}] * 18 + 8}]
    lassign [legendBox ${-legend} $boxWidth $boxHeight $box $covered] x y
    lappend elements [rect $x $y $boxWidth $boxHeight white #b0b0b0]
    set row [expr {$y + 4 + 9}]
    foreach {label colour style} $legend {
      if {$style in {line both}} {
        lappend elements [polyline [list [expr {$x + 8}] $row [expr {$x + 30}] $row] $colour 1.8]
      }
      if {$style in {markers both}} {
        lappend elements [marker [expr {$x + 19}] $row $colour]
      }
      lappend elements [text [expr {$x + 36}] [expr {$row + 4}] $label $tickSize]
      set row [expr {$row + 18}]
    }
  }

  lappend elements [border $box]
  return [render $png ${-size} $elements]
}

# ===========================================================================
# plot::histogram
# ===========================================================================

proc plot::histogram {png args} {
  variable colours
  variable tickSize
  set options [options histogram {
    -title {} -xlabel {} -ylabel count -values {} -bins {} -binwidth {}
    -vlines {} -note {} -size {640 400}
  } $args]
  dict with options {}

  checkNumbers -values ${-values}
  set limits [checkLimits -vlines ${-vlines} 0]
  set min [tcl::mathfunc::min {*}${-values}]
  set max [tcl::mathfunc::max {*}${-values}]

  # bins
  if {${-bins} ne "" && ${-binwidth} ne ""} {
    error "plot::histogram: give -bins or -binwidth, not both"
  }
  if {${-binwidth} ne ""} {
    if {![string is double -strict ${-binwidth}] || ${-binwidth} <= 0} {
      error "plot::histogram: -binwidth must be a positive number"
    }
    set binWidth [expr {double(${-binwidth})}]
    set first    [expr {floor($min / $binWidth + 1e-9) * $binWidth}]
    set count    [expr {int(floor(($max - $first) / $binWidth + 1e-9)) + 1}]
  } else {
    set count ${-bins}
    if {$count eq ""} {
      set count [expr {max(5, min(50, int(ceil(sqrt([llength ${-values}])))))}]
    }
    if {![string is integer -strict $count] || $count < 1} {
      error "plot::histogram: -bins must be a positive integer"
    }
    if {$max > $min} {
      set binWidth [expr {($max - $min) / double($count)}]
      set first    $min
    } else {
      set binWidth [expr {$min == 0 ? 1.0 : abs($min) * 0.1}]
      set first    [expr {$min - $binWidth * $count / 2.0}]
    }
  }
  set counts [lrepeat $count 0]
  foreach value ${-values} {
    set bin [expr {min($count - 1, max(0, int(floor(($value - $first) / $binWidth + 1e-9))))}]
    lset counts $bin [expr {[lindex $counts $bin] + 1}]
  }
  set last [expr {$first + $count * $binWidth}]

  # ranges
  lassign ${-size} width height
  set xrange [niceRange [tcl::mathfunc::min $first {*}$limits] [tcl::mathfunc::max $last {*}$limits] 0 [tickCount $width 100]]
  set yrange [niceRange 0 [expr {[tcl::mathfunc::max {*}$counts] * 1.05}] 0 [tickCount $height 50] 1]
  lassign [frame ${-size} ${-title} ${-xlabel} ${-ylabel} \
    [dict create low [lindex $xrange 0] high [lindex $xrange 1] log 0] \
    [dict create low [lindex $yrange 0] high [lindex $yrange 1] log 0 least 1]] elements xaxis yaxis box

  # bars
  set zero [pixel $yaxis 0]
  set fill [lindex $colours 0]
  for {set bin 0} {$bin < $count} {incr bin} {
    set number [lindex $counts $bin]
    if {$number == 0} continue
    set x0 [pixel $xaxis [expr {$first + $bin * $binWidth}]]
    set x1 [pixel $xaxis [expr {$first + ($bin + 1) * $binWidth}]]
    set y  [pixel $yaxis $number]
    lappend elements [rect $x0 $y [expr {$x1 - $x0}] [expr {$zero - $y}] #a9c9e4 $fill]
  }

  lappend elements {*}[lindex [limitLines {} ${-vlines} $xaxis $yaxis $box [expr {${-note} eq "" ? 14 : 42}]] 0]

  # note
  if {${-note} ne ""} {
    lassign $box left top
    set noteWidth [expr {[textWidth ${-note} $tickSize] + 10}]
    lappend elements [rect [expr {$left + 6}] [expr {$top + 6}] $noteWidth 20 white #b0b0b0]
    lappend elements [text [expr {$left + 11}] [expr {$top + 20}] ${-note} $tickSize]
  }

  lappend elements [border $box]
  return [render $png ${-size} $elements]
}
