#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# schgen.tcl  write an xschem leaf schematic from a cell list
# ---------------------------------------------------------------------------
# Usage: tclsh tools/schgen.tcl xschem/list/CELL.tcl xschem/CELL.sch
#
# The device commands fix the instance order, which is the netlist order and
# so the order of the mismatch draws. The drawing commands only place them.
# xschem names an unlabelled wired net net1, net2 and so on, and it joins a
# pin lying anywhere along a wire, so both are checked here and refused.

# ---------------------------------------------------------------------------
# Symbols
# ---------------------------------------------------------------------------

# pin offsets at rotation 0, the symbol texts hidden on the page (pin
# letters, nf=1, MF=1, m=1, pin numbers), the count of texts and the index
# of the name, which terse keeps
set symbols {
  nfet_01v8     {pins {D {20 -30} G {-20 0} S {20 30} B {20 0}} hide {1 2 3 4 7} texts 11}
  nfet_01v8_lvt {pins {D {20 -30} G {-20 0} S {20 30} B {20 0}} hide {1 2 3 4 8} texts 12}
  pfet_01v8     {pins {D {20 30} G {-20 0} S {20 -30} B {20 0}} hide {1 2 3 4 7} texts 11}
  pfet_01v8_lvt {pins {D {20 30} G {-20 0} S {20 -30} B {20 0}} hide {1 2 3 5 8} texts 12}
  res_high_po   {pins {P {0 -30} M {0 30} B {-20 0}}             hide {0}         texts 5  name 1}
  cap_mim_m3_1  {pins {P {0 -30} M {0 30}}                       hide {0 1 2}     texts 7  name 3}
  capa          {pins {P {0 -30} M {0 30}}                       hide {0 1 6}     texts 8  name 2}
}

# text sizes
set labelSize 0.25
set bulkSize  0.2
set nodeSize  0.18
set portSize  0.27
set noteSize  0.2
set noteLayer 14
set noteWidth 34

set cellName  ""
set cellPorts {}
set devices   {}
set order     {}
set links     {}
set labels    {}
set ports     {}
set notes     {}
set title     {0 -100}
set terse     {}

proc fail {message} {
  puts stderr "schgen: $::listName: $message"
  exit 1
}

# ---------------------------------------------------------------------------
# Device commands
# ---------------------------------------------------------------------------

proc cell {name ports} {
  set ::cellName  $name
  set ::cellPorts $ports
}

proc add_device {name kind symbol attrs nets comment} {
  if {[dict exists $::devices $name]} {fail "device $name given twice"}
  dict set ::devices $name [dict create kind $kind symbol $symbol attrs $attrs \
    nets $nets comment $comment]
  lappend ::order $name
}

# fet NAME MODEL D G S B W L COMMENT
proc fet {name model d g s b w l comment} {
  set attrs "name=$name\nL=$l\nW=$w\nnf=1\nmult=1\nad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\nas=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\nnrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=$model\nspiceprefix=X"
  add_device $name $model sky130_fd_pr/$model.sym $attrs [list D $d G $g S $s B $b] $comment
}

# res NAME P M B W L COMMENT  (res_high_po body)
proc res {name p m b w l comment} {
  set attrs "name=$name\nW=$w\nL=$l\nmodel=res_high_po\nspiceprefix=X\nmult=1"
  add_device $name res_high_po sky130_fd_pr/res_high_po.sym $attrs [list P $p M $m B $b] $comment
}

# mim NAME TOP BOTTOM W L COMMENT
proc mim {name top bottom w l comment} {
  set attrs "name=$name\nW=$w\nL=$l\nMF=1\nmodel=cap_mim_m3_1\nspiceprefix=X"
  add_device $name cap_mim_m3_1 sky130_fd_pr/cap_mim_m3_1.sym $attrs [list P $top M $bottom] $comment
}

# wire NAME NET VALUE GROUND  (estimated wire load)
proc wire {name net value ground} {
  set attrs "name=$name\nm=1\nvalue=$value"
  add_device $name capa capa.sym $attrs [list P $net M $ground] "wire load estimate"
}

# ---------------------------------------------------------------------------
# Drawing commands
# ---------------------------------------------------------------------------

# at NAME X Y ?ROTATION? ?FLIP?  (xschem quarter turns, flip before rotation)
proc at {name x y {rotation 0} {flip 0}} {
  if {![dict exists $::devices $name]} {fail "at: no device $name"}
  if {[dict exists $::devices $name place]} {fail "at: $name placed twice"}
  dict set ::devices $name place [list $x $y $rotation $flip]
}

# link ?-net NET? POINT POINT ...
# A point is DEVICE.PIN, X,Y, or a move from the point before (x=X, y=Y,
# dx=D, dy=D). Two points off one axis are joined across, then down.
proc link {args} {
  set net ""
  set points {}
  while {[llength $args]} {
    set args [lassign $args word]
    if {$word eq "-net"} {
      set args [lassign $args net]
    } else {
      lappend points $word
    }
  }
  lappend ::links [list $net $points]
}

# label POINT ?-net NET? ?-side left|right|above? ?-size S?
# POINT may be a list of words, as {CC.P dy=10}.
proc label {point args} {
  set options [dict merge {-net "" -side "" -size ""} $args]
  lappend ::labels [list $point [dict get $options -net] [dict get $options -side] \
    [dict get $options -size]]
}

# port NET POINT ?-side left|right?  (the port's one iopin)
proc port {net point args} {
  set options [dict merge {-side ""} $args]
  if {[dict exists $::ports $net]} {fail "port $net given twice"}
  dict set ::ports $net [list $point [dict get $options -side]]
}

# note NAME|{FIRST LAST} ?DX DY? ?-side left|right? ?-width CHARACTERS?
# A range shares one note, and every comment in it must be the same.
proc note {names args} {
  set offset {}
  set options {}
  while {[llength $args]} {
    set args [lassign $args word]
    if {[regexp {^-[a-z]} $word]} {
      set args [lassign $args value]
      dict set options $word $value
    } else {
      lappend offset $word
    }
  }
  lappend ::notes [list $names $offset $options]
}

# terse NAME ...  (only the name is shown)
proc terse {args} {
  foreach name $args {dict set ::terse $name 1}
}

# column NAMES X Y ?-up? ?-flip? ?-pitch P? ?-side SIDE? ?-skip NETS?
# A chain of two-pin units hung from X Y, each joined to the next, the nets
# between them labelled and the body pins railed. With -up the first unit is
# at the foot.
proc column {names x y args} {
  set options {-pitch 70 -side right -skip {}}
  set up   0
  set flip 0
  while {[llength $args]} {
    set args [lassign $args word]
    switch -- $word {
      -up     {set up 1}
      -flip   {set flip 1}
      -pitch - -side - -skip {set args [lassign $args value]; dict set options $word $value}
      default {fail "column option $word"}
    }
  }
  set pitch [dict get $options -pitch]
  set count [llength $names]
  set rotation [expr {$up ? 2 : 0}]
  set symbolFlip [expr {$up ? !$flip : $flip}]
  for {set i 0} {$i < $count} {incr i} {
    set row [expr {$up ? $count - 1 - $i : $i}]
    at [lindex $names $i] $x [expr {$y + 30 + $row * $pitch}] $rotation $symbolFlip
  }
  for {set i 1} {$i < $count} {incr i} {
    set upper [lindex $names [expr {$i - 1}]]
    set lower [lindex $names $i]
    link $upper.M $lower.P
    set net [dict get $::devices $lower nets P]
    if {$net ni [dict get $options -skip]} {
      # an upward unit has its name at its foot, so its label moves down
      set middle [expr {$y + $i * $pitch - ($pitch - 60) / 2.0}]
      if {$up} {set middle [expr {$y + ($count - $i) * $pitch}]}
      label [list $x,$middle] -net $net -side [dict get $options -side] -size $::nodeSize
    }
  }
  link [lindex $names 0].B [lindex $names end].B
}

# title X Y
proc title {x y} {
  set ::title [list $x $y]
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

# xschem applies the flip first, then the rotation in quarter turns
proc transform {dx dy rotation flip} {
  if {$flip} {set dx [expr {-$dx}]}
  switch $rotation {
    0 {return [list $dx $dy]}
    1 {return [list [expr {-$dy}] $dx]}
    2 {return [list [expr {-$dx}] [expr {-$dy}]]}
    3 {return [list $dy [expr {-$dx}]]}
  }
  fail "rotation $rotation"
}

proc pin_point {name pin} {
  if {![dict exists $::devices $name]} {fail "no device $name"}
  set device [dict get $::devices $name]
  if {![dict exists $device place]} {fail "$name is not placed"}
  set pins [dict get $::symbols [dict get $device kind] pins]
  if {![dict exists $pins $pin]} {fail "$name has no pin $pin"}
  lassign [dict get $device place] x y rotation flip
  lassign [transform {*}[dict get $pins $pin] $rotation $flip] dx dy
  return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc pin_net {name pin} {
  dict get $::devices $name nets $pin
}

# side a pin faces, away from its device
proc pin_side {name pin} {
  set device [dict get $::devices $name]
  lassign [dict get $device place] x y
  lassign [pin_point $name $pin] px py
  if {abs($px - $x) >= abs($py - $y) && $px != $x} {
    return [expr {$px < $x ? "left" : "right"}]
  }
  return right
}

# POINT words to coordinates; a pin word also yields its net
proc resolve {word previous} {
  lassign $previous px py
  if {[regexp {^(x|y|dx|dy)=(-?[0-9.]+)$} $word - axis value]} {
    if {$previous eq ""} {fail "move $word with no point before it"}
    switch $axis {
      x  {return [list $value $py ""]}
      y  {return [list $px $value ""]}
      dx {return [list [expr {$px + $value}] $py ""]}
      dy {return [list $px [expr {$py + $value}] ""]}
    }
  }
  if {[regexp {^(-?[0-9.]+),(-?[0-9.]+)$} $word - x y]} {
    return [list $x $y ""]
  }
  if {[regexp {^([^.]+)\.([A-Z])$} $word - name pin]} {
    lassign [pin_point $name $pin] x y
    return [list $x $y [pin_net $name $pin]]
  }
  fail "point $word"
}

# a point given as several words, each a move from the one before; the net
# is that of a pin word at its start
proc resolve_all {words} {
  set point ""
  set net ""
  set index 0
  foreach word $words {
    lassign [resolve $word $point] x y pinNet
    if {$index == 0} {set net $pinNet}
    set point [list $x $y]
    incr index
  }
  if {$point eq ""} {fail "empty point"}
  return [list {*}$point $net]
}

proc key {x y} {
  format "%g %g" $x $y
}

# point inside or at either end of an axis-parallel segment
proc on_segment {x y segment} {
  lassign $segment x1 y1 x2 y2
  if {$x1 == $x2} {
    return [expr {$x == $x1 && $y >= min($y1, $y2) && $y <= max($y1, $y2)}]
  }
  return [expr {$y == $y1 && $x >= min($x1, $x2) && $x <= max($x1, $x2)}]
}

# ---------------------------------------------------------------------------
# Read the list
# ---------------------------------------------------------------------------

if {[llength $argv] != 2} {
  puts stderr "usage: tclsh tools/schgen.tcl xschem/list/CELL.tcl xschem/CELL.sch"
  exit 2
}
set listName [file tail [lindex $argv 0]]
source [lindex $argv 0]

if {$cellName eq ""} {fail "no cell command"}
foreach name $order {
  if {![dict exists $devices $name place]} {fail "$name is not placed"}
}
foreach name [dict keys $terse] {
  if {![dict exists $devices $name]} {fail "terse: no device $name"}
}

# ---------------------------------------------------------------------------
# Wires
# ---------------------------------------------------------------------------

set segments {}
foreach item $links {
  lassign $item net words
  set points {}
  set previous ""
  foreach word $words {
    lassign [resolve $word $previous] x y pinNet
    if {$pinNet ne ""} {
      if {$net eq ""} {set net $pinNet}
      if {$pinNet ne $net} {fail "link $words joins $net and $pinNet"}
    }
    lappend points [list $x $y]
    set previous [list $x $y]
  }
  if {$net eq ""} {fail "link $words has no net"}
  if {[llength $points] < 2} {fail "link $words has one point"}
  for {set i 1} {$i < [llength $points]} {incr i} {
    lassign [lindex $points [expr {$i - 1}]] x1 y1
    lassign [lindex $points $i] x2 y2
    if {$x1 == $x2 && $y1 == $y2} continue
    if {$x1 != $x2 && $y1 != $y2} {
      lappend segments [list $net $x1 $y1 $x2 $y1] [list $net $x2 $y1 $x2 $y2]
    } else {
      lappend segments [list $net $x1 $y1 $x2 $y2]
    }
  }
}

# Split every segment where another end of its net lands inside it, so that
# every joint is a wire end and draws a dot.
set changed 1
while {$changed} {
  set changed 0
  set result {}
  foreach segment $segments {
    lassign $segment net x1 y1 x2 y2
    set cut ""
    foreach other $segments {
      lassign $other otherNet ox1 oy1 ox2 oy2
      if {$otherNet ne $net} continue
      foreach {ex ey} [list $ox1 $oy1 $ox2 $oy2] {
        if {([key $ex $ey] ne [key $x1 $y1]) && ([key $ex $ey] ne [key $x2 $y2]) \
            && [on_segment $ex $ey [list $x1 $y1 $x2 $y2]]} {
          set cut [list $ex $ey]
          break
        }
      }
      if {$cut ne ""} break
    }
    if {$cut eq ""} {
      lappend result $segment
    } else {
      lassign $cut cx cy
      lappend result [list $net $x1 $y1 $cx $cy] [list $net $cx $cy $x2 $y2]
      set changed 1
    }
  }
  set segments [lsort -unique $result]
}

# ---------------------------------------------------------------------------
# Points: pins, labels and ports
# ---------------------------------------------------------------------------

# every point carries: kind net x y and what it belongs to
set points {}
foreach name $order {
  set kind [dict get $devices $name kind]
  foreach pin [dict keys [dict get $symbols $kind pins]] {
    lassign [pin_point $name $pin] x y
    lappend points [list pin [pin_net $name $pin] $x $y $name.$pin]
  }
}

set placedLabels {}
foreach item $labels {
  lassign $item word net side size
  lassign [resolve_all $word] x y pinNet
  if {$net eq ""} {set net $pinNet}
  if {$net eq ""} {fail "label at $word has no net"}
  if {$pinNet ne "" && $pinNet ne $net} {fail "label $net on pin $word of $pinNet"}
  set onPin [expr {[llength $word] == 1 && $pinNet ne ""}]
  if {$side eq ""} {
    set side [expr {$onPin ? [pin_side {*}[split $word .]] : "left"}]
  }
  if {$size eq ""} {
    set size [expr {$onPin && [string match *.B $word] ? $bulkSize : $labelSize}]
  }
  lappend placedLabels [list $net $x $y $side $size]
  lappend points [list label $net $x $y $word]
}

set placedPorts {}
foreach net $cellPorts {
  if {![dict exists $ports $net]} {fail "port $net not placed"}
  lassign [dict get $ports $net] word side
  lassign [resolve_all $word] x y pinNet
  if {$pinNet ne "" && $pinNet ne $net} {fail "port $net on pin $word of $pinNet"}
  if {$side eq ""} {set side left}
  lappend placedPorts [list $net $x $y $side]
  lappend points [list port $net $x $y $word]
}
foreach net [dict keys $ports] {
  if {$net ni $cellPorts} {fail "port $net is not a cell port"}
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# no point or wire end of one net on a wire of another
foreach segment $segments {
  set net [lindex $segment 0]
  set line [lrange $segment 1 4]
  foreach point $points {
    lassign $point kind pointNet x y what
    if {$pointNet ne $net && [on_segment $x $y $line]} {
      fail "$kind $what ($pointNet) lies on a $net wire at $x,$y"
    }
  }
  foreach other $segments {
    lassign $other otherNet ox1 oy1 ox2 oy2
    if {$otherNet eq $net} continue
    foreach {ex ey} [list $ox1 $oy1 $ox2 $oy2] {
      if {[on_segment $ex $ey $line]} {
        fail "$otherNet wire ends on a $net wire at $ex,$ey"
      }
    }
  }
}

# no two points of different nets on one spot
set spots {}
foreach point $points {
  lassign $point kind net x y what
  set spot [key $x $y]
  if {[dict exists $spots $spot] && [dict get $spots $spot] ne $net} {
    fail "$what ($net) meets [dict get $spots $spot] at $x,$y"
  }
  dict set spots $spot $net
}

# Join wires and points into groups; a pin alone on its spot gets a label.
array set parent {}
proc find {item} {
  global parent
  while {$parent($item) ne $item} {set item $parent($item)}
  return $item
}
proc join_items {a b} {
  global parent
  set parent([find $a]) [find $b]
}

set index 0
foreach segment $segments {
  set parent(w$index) w$index
  incr index
}
for {set i 0} {$i < [llength $segments]} {incr i} {
  lassign [lindex $segments $i] net x1 y1 x2 y2
  for {set j [expr {$i + 1}]} {$j < [llength $segments]} {incr j} {
    lassign [lindex $segments $j] otherNet ox1 oy1 ox2 oy2
    if {$otherNet ne $net} continue
    if {[on_segment $ox1 $oy1 [list $x1 $y1 $x2 $y2]] || [on_segment $ox2 $oy2 [list $x1 $y1 $x2 $y2]] \
        || [on_segment $x1 $y1 [list $ox1 $oy1 $ox2 $oy2]] || [on_segment $x2 $y2 [list $ox1 $oy1 $ox2 $oy2]]} {
      join_items w$i w$j
    }
  }
}
foreach point $points {
  lassign $point kind net x y
  set spot s[key $x $y]
  if {![info exists parent($spot)]} {set parent($spot) $spot}
  set index 0
  foreach segment $segments {
    if {[on_segment $x $y [lrange $segment 1 4]]} {join_items $spot w$index}
    incr index
  }
}

set named {}
set crowd {}
foreach point $points {
  lassign $point kind net x y
  set group [find s[key $x $y]]
  dict incr crowd $group
  if {$kind ne "pin"} {dict set named $group 1}
}
foreach point $points {
  lassign $point kind net x y what
  if {$kind ne "pin"} continue
  set group [find s[key $x $y]]
  if {[dict exists $named $group]} continue
  if {$group eq "s[key $x $y]" && [dict get $crowd $group] == 1} {
    # lone pin
    lassign [split $what .] name pin
    set size [expr {$pin eq "B" ? $bulkSize : $labelSize}]
    if {$pin ne "B"} {puts stderr "schgen: $listName: label $net added on $what"}
    lappend placedLabels [list $net $x $y [pin_side $name $pin] $size]
    dict set named $group 1
    continue
  }
  fail "net $net at $what is wired but has no label or port"
}

# ---------------------------------------------------------------------------
# Notes
# ---------------------------------------------------------------------------

proc wrap {text width} {
  set lines {}
  set line ""
  foreach word [split $text " "] {
    if {$line eq ""} {
      set line $word
    } elseif {[string length "$line $word"] <= $width} {
      append line " $word"
    } else {
      lappend lines $line
      set line $word
    }
  }
  if {$line ne ""} {lappend lines $line}
  join $lines "\n"
}

set noted {}
set placedNotes {}
foreach item $notes {
  lassign $item names offset options
  if {[llength $names] == 2} {
    lassign $names firstName lastName
    set first [lsearch -exact $order $firstName]
    set last  [lsearch -exact $order $lastName]
    if {$first < 0 || $last < $first} {fail "note range $names"}
    set members [lrange $order $first $last]
    set comment [dict get $devices $firstName comment]
    foreach name $members {
      if {[dict get $devices $name comment] ne $comment} {
        fail "note range $names: $name has another comment"
      }
    }
    set comment "$firstName to $lastName: $comment"
  } else {
    set members $names
    set comment [dict get $devices $names comment]
  }
  foreach name $members {
    if {[dict exists $noted $name]} {fail "note for $name given twice"}
    dict set noted $name 1
  }
  if {$comment eq ""} continue
  set anchor [lindex $members 0]
  lassign [dict get $devices $anchor place] x y rotation flip
  set kind [dict get $devices $anchor kind]
  set side [expr {$flip ? "left" : "right"}]
  if {[llength $offset] == 2} {
    lassign $offset dx dy
  } elseif {[string match *fet* $kind]} {
    set dx [expr {$flip ? -30 : 30}]
    set dy 30
  } else {
    set dx [expr {$flip ? -15 : 15}]
    set dy 30
  }
  if {[dict exists $options -side]} {set side [dict get $options -side]}
  set width $noteWidth
  if {[dict exists $options -width]} {set width [dict get $options -width]}
  lappend placedNotes [list [expr {$x + $dx}] [expr {$y + $dy}] [wrap $comment $width] $side]
}
foreach name $order {
  if {![dict exists $noted $name] && [dict get $devices $name comment] ne ""} {
    fail "no note placed for $name"
  }
}

# ---------------------------------------------------------------------------
# Write the schematic
# ---------------------------------------------------------------------------

proc braced {text} {
  string map {\{ \\\{ \} \\\}} $text
}

set out [open [lindex $argv 1] w]
puts $out "v {xschem version=3.4.5 file_version=1.2\n}"
puts $out "G {}\nK {}\nV {}\nS {}\nE {}"

# ports first, in cell port order
set count 0
foreach item $placedPorts {
  lassign $item net x y side
  set flip [expr {$side eq "left"}]
  puts $out "C {iopin.sym} $x $y 0 $flip {name=p_$net lab=$net text_size_0=$portSize}"
}

# devices in list order
foreach name $order {
  set device [dict get $devices $name]
  lassign [dict get $device place] x y rotation flip
  set symbol [dict get $symbols [dict get $device kind]]
  set hidden [dict get $symbol hide]
  if {[dict exists $terse $name]} {
    set keep [expr {[dict exists $symbol name] ? [dict get $symbol name] : 0}]
    set hidden {}
    for {set index 0} {$index < [dict get $symbol texts]} {incr index} {
      if {$index != $keep} {lappend hidden $index}
    }
  }
  set hide {}
  foreach index $hidden {
    lappend hide text_size_$index=0
  }
  puts $out "C {[dict get $device symbol]} $x $y $rotation $flip {[dict get $device attrs]\n[join $hide]}"
}

# lab_wire writes its name above the wire, for horizontal runs
foreach item $placedLabels {
  lassign $item net x y side size
  switch $side {
    left       {set symbol lab_pin.sym;  set flip 0}
    right      {set symbol lab_pin.sym;  set flip 1}
    above      {set symbol lab_wire.sym; set flip 1}
    default    {fail "label side $side"}
  }
  puts $out "C {$symbol} $x $y 0 $flip {name=l[incr count] sig_type=std_logic lab=$net text_size_0=$size}"
}

foreach segment $segments {
  lassign $segment net x1 y1 x2 y2
  puts $out "N $x1 $y1 $x2 $y2 {lab=$net}"
}

puts $out "T {$cellName} [join $title] 0 0 0.4 0.4 {}"
foreach item $placedNotes {
  lassign $item x y comment side
  set flip [expr {$side eq "left"}]
  puts $out "T {[braced $comment]} $x $y 0 $flip $noteSize $noteSize {layer=$noteLayer}"
}
close $out
