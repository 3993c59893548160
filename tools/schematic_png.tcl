#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# schematic_png.tcl  small PNG of each leaf schematic
# ---------------------------------------------------------------------------
# Usage: tclsh tools/schematic_png.tcl ?-sch DIR? ?-out DIR? CELL ...
#
# xschem prints SVG without an X display, but only as <path> elements, which
# the ImageMagick SVG reader skips. The SVG is therefore translated here into
# ImageMagick's own drawing language (MVG) and rendered by `convert`.

set schematicDir xschem
set outputDir    doc/plots
set workDir      build/xschem
set cells        {}

while {[llength $argv]} {
  set argv [lassign $argv word]
  switch -- $word {
    -sch    {set argv [lassign $argv schematicDir]}
    -out    {set argv [lassign $argv outputDir]}
    default {lappend cells $word}
  }
}
if {![llength $cells]} {
  puts stderr "usage: tclsh tools/schematic_png.tcl ?-sch DIR? ?-out DIR? CELL ..."
  exit 2
}

# ---------------------------------------------------------------------------
# Drawing parameters
# ---------------------------------------------------------------------------

set font     /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
set scale    1.1
set margin   16
set lineWidth 1.0
set wireWidth 1.6
set region   {-20000 -20000 20000 20000}

# layer colours, xschem layer number to RGB; unlisted layers keep their own
set layerColours {
  4  #000000
  9  #1a4fa0
}

# text colours, xschem light scheme to picture
set textColours {
  #222222 #000000
  #0055ee #1a4fa0
  #666600 #5a5a00
}

foreach tool {xschem convert} {
  if {[auto_execok $tool] eq ""} {
    puts stderr "schematic_png: $tool not found"
    exit 1
  }
}
if {![file exists $font]} {
  puts stderr "schematic_png: font $font not found"
  exit 1
}
if {![info exists env(PDK_ROOT)]} {
  puts stderr "schematic_png: PDK_ROOT is not set"
  exit 1
}
set rcfile $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
file mkdir $workDir [file join $env(HOME) .xschem] $outputDir

# ---------------------------------------------------------------------------
# SVG export
# ---------------------------------------------------------------------------

# A fixed region at one pixel a unit keeps every cell at the same scale.
proc export_svg {schematic svg} {
  lassign $::region x1 y1 x2 y2
  set width  [expr {$x2 - $x1}]
  set height [expr {$y2 - $y1}]
  set script "xschem print svg [file normalize $svg] $width $height $x1 $y1 $x2 $y2; exit"
  file delete $svg
  exec xschem -q -x --rcfile $::rcfile --tcl {set dark_colorscheme 0} \
    --command $script $schematic >@ stdout 2>@ stderr
  if {![file exists $svg] || [file size $svg] == 0} {
    error "xschem wrote no SVG for $schematic"
  }
}

# ---------------------------------------------------------------------------
# SVG to MVG
# ---------------------------------------------------------------------------

proc xml_text {text} {
  string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $text
}

proc mvg_quote {text} {
  return '[string map {\\ \\\\ ' \\'} $text]'
}

# class colours and widths from the SVG style block
proc read_classes {svg} {
  set classes {}
  foreach {all layer colour} [regexp -all -inline {\.l(\d+)\{\s*fill: (#[0-9a-fA-F]{6})} $svg] {
    if {[dict exists $::layerColours $layer]} {
      set colour [dict get $::layerColours $layer]
    }
    dict set classes l$layer $colour
  }
  return $classes
}

# path data as a list of subpaths, each a list of {command numbers...}
proc parse_path {data} {
  set tokens [regexp -all -inline {[MLAZmlaz]|-?[0-9.]+(?:e-?[0-9]+)?} $data]
  set commands {}
  set command ""
  set numbers {}
  foreach token $tokens {
    if {[string is alpha $token]} {
      if {$command ne ""} {lappend commands [list $command {*}$numbers]}
      set command [string toupper $token]
      set numbers {}
    } else {
      lappend numbers $token
    }
  }
  if {$command ne ""} {lappend commands [list $command {*}$numbers]}
  return $commands
}

proc bound {x y} {
  global box
  if {![info exists box]} {
    set box [list $x $y $x $y]
    return
  }
  lassign $box x1 y1 x2 y2
  set box [list [expr {min($x1, $x)}] [expr {min($y1, $y)}] \
                [expr {max($x2, $x)}] [expr {max($y2, $y)}]]
}

# Items are collected in SVG coordinates first, so the crop box is known
# before anything is scaled.
proc read_svg {svgFile} {
  global box
  unset -nocomplain box
  set handle [open $svgFile]
  set svg [read $handle]
  close $handle
  set classes [read_classes $svg]
  set items {}

  foreach {all class data style} [regexp -all -inline \
      {<path class="(l\d+)" d="([^"]*)"(?: style="([^"]*)")?} $svg] {
    set colour [dict get $classes $class]
    set commands [parse_path $data]
    set closed [expr {[lsearch -index 0 $commands Z] >= 0}]
    set layer [string range $class 1 end]
    if {$layer == 5 && $closed && [llength $commands] == 6} {
      lassign [lindex $commands 0] - x1 y1
      lassign [lindex $commands 2] - x2 y2
      # pin squares of the symbols
      if {abs($x2 - $x1) < 6 && abs($y2 - $y1) < 6} continue
    }
    set fill [expr {$closed && ![string match *fill:none* $style] ? $colour : "none"}]
    set width [expr {$layer == 9 ? $::wireWidth : $::lineWidth}]
    foreach command $commands {
      switch [lindex $command 0] {
        M - L {bound [lindex $command 1] [lindex $command 2]}
        A     {bound [lindex $command 6] [lindex $command 7]}
      }
    }
    lappend items [list path $colour $fill $width $commands]
  }

  foreach {all class cx cy r style} [regexp -all -inline \
      {<circle class="(l\d+)" cx="([^"]*)" cy="([^"]*)" r="([^"]*)"(?: style="([^"]*)")?} $svg] {
    set colour [dict get $classes $class]
    set fill [expr {[string match *fill:none* $style] ? "none" : $colour}]
    bound [expr {$cx - $r}] [expr {$cy - $r}]
    bound [expr {$cx + $r}] [expr {$cy + $r}]
    lappend items [list circle $colour $fill $::lineWidth [list $cx $cy $r]]
  }

  foreach {all attributes text} [regexp -all -inline {<text ([^>]*)>([^<]*)</text>} $svg] {
    if {![regexp {fill="([^"]*)"} $attributes - colour]} continue
    if {![regexp {font-size="([^"]*)"} $attributes - size] || $size <= 0} continue
    if {![regexp {translate\(([^,]*), ([^)]*)\)} $attributes - x y]} {
      error "text without position in $svgFile: $all"
    }
    set angle 0
    regexp {rotate\(([^)]*)\)} $attributes - angle
    set weight [expr {[string match *bold* $attributes] ? "bold" : "normal"}]
    if {[dict exists $::textColours $colour]} {
      set colour [dict get $::textColours $colour]
    }
    set text [xml_text $text]
    # rough extent, DejaVu Sans averages 0.6 em a character
    set length [expr {0.6 * $size * [string length $text]}]
    if {$angle == 0} {
      bound $x [expr {$y - $size}]
      bound [expr {$x + $length}] $y
    } else {
      bound [expr {$x - $size}] [expr {$y - $length}]
      bound [expr {$x + $size}] [expr {$y + $length}]
    }
    lappend items [list text $colour $size $angle [list $x $y $weight $text]]
  }

  if {![info exists box]} {
    error "nothing drawn in $svgFile"
  }
  return $items
}

proc write_mvg {items mvgFile} {
  global box scale margin font
  lassign $box x1 y1 x2 y2
  set width  [expr {int(ceil(($x2 - $x1) * $scale)) + 2 * $margin}]
  set height [expr {int(ceil(($y2 - $y1) * $scale)) + 2 * $margin}]
  set x0 [expr {$x1 - $margin / $scale}]
  set y0 [expr {$y1 - $margin / $scale}]

  set out [open $mvgFile w]
  puts $out "viewbox 0 0 $width $height"
  puts $out "push graphic-context"
  puts $out "fill #ffffff"
  puts $out "rectangle 0,0 $width,$height"
  puts $out "pop graphic-context"
  puts $out "stroke-linecap round"
  puts $out "stroke-linejoin round"
  puts $out "font [mvg_quote $font]"

  foreach item $items {
    lassign $item kind colour
    switch $kind {
      path {
        lassign $item - - fill stroke commands
        set data {}
        foreach command $commands {
          set numbers [lassign $command letter]
          switch $letter {
            M - L {
              lassign $numbers x y
              lappend data $letter [format %.2f [expr {($x - $x0) * $scale}]] \
                [format %.2f [expr {($y - $y0) * $scale}]]
            }
            A {
              lassign $numbers rx ry rotation large sweep x y
              lappend data A [format %.2f [expr {$rx * $scale}]] \
                [format %.2f [expr {$ry * $scale}]] $rotation $large $sweep \
                [format %.2f [expr {($x - $x0) * $scale}]] \
                [format %.2f [expr {($y - $y0) * $scale}]]
            }
            Z {lappend data Z}
          }
        }
        puts $out "stroke $colour"
        puts $out "stroke-width $stroke"
        puts $out "fill $fill"
        puts $out "path [mvg_quote [join $data]]"
      }
      circle {
        lassign $item - - fill stroke circle
        lassign $circle cx cy r
        set cx [expr {($cx - $x0) * $scale}]
        set cy [expr {($cy - $y0) * $scale}]
        set r  [expr {max($r * $scale, 1.5)}]
        puts $out "stroke $colour"
        puts $out "stroke-width $stroke"
        puts $out "fill $fill"
        puts $out [format "circle %.2f,%.2f %.2f,%.2f" $cx $cy [expr {$cx + $r}] $cy]
      }
      text {
        lassign $item - - size angle placement
        lassign $placement x y weight text
        set x [expr {($x - $x0) * $scale}]
        set y [expr {($y - $y0) * $scale}]
        puts $out "push graphic-context"
        puts $out "stroke none"
        puts $out "fill $colour"
        puts $out "font-weight $weight"
        puts $out [format "font-size %.2f" [expr {$size * $scale}]]
        puts $out [format "translate %.2f,%.2f" $x $y]
        if {$angle != 0} {puts $out "rotate $angle"}
        puts $out "text 0,0 [mvg_quote $text]"
        puts $out "pop graphic-context"
      }
    }
  }
  close $out
  return [list $width $height]
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

set status 0
foreach cell $cells {
  set schematic [file join $schematicDir $cell.sch]
  set svg [file join $workDir ${cell}_schematic.svg]
  set mvg [file join $workDir ${cell}_schematic.mvg]
  set png [file join $outputDir ${cell}_schematic.png]
  if {[catch {
    if {![file exists $schematic]} {error "$schematic not found"}
    export_svg $schematic $svg
    lassign [write_mvg [read_svg $svg] $mvg] width height
    exec convert -size ${width}x$height mvg:$mvg -strip -colors 64 PNG8:$png
  } message]} {
    puts stderr "schematic_png: $cell: $message"
    set status 1
    continue
  }
  puts "$png  ${width}x$height  [file size $png] bytes"
}
exit $status
