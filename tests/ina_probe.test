# ---------------------------------------------------------------------------
# ina_probe.test  probe copy of the amplifier against spice/ina.spice
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# subcircuit ports and element lines, lower case
proc readSubckt {path name} {
  set channel [open $path]
  set text [string tolower [read $channel]]
  close $channel
  regsub -all {\n\+} $text { } text

  set ports {}
  set elements [dict create]
  set inside 0
  foreach line [split $text \n] {
    set tokens [regexp -all -inline {\S+} $line]
    if {[llength $tokens] == 0 || [string index [lindex $tokens 0] 0] eq "*"} continue
    if {[lindex $tokens 0] eq ".subckt" && [lindex $tokens 1] eq $name} {
      set ports [lrange $tokens 2 end]
      set inside 1
    } elseif {$inside && [lindex $tokens 0] eq ".ends"} {
      break
    } elseif {$inside} {
      dict set elements [lindex $tokens 0] [lrange $tokens 1 end]
    }
  }
  if {!$inside} {
    error "no subcircuit $name in $path"
  }
  return [list $ports $elements]
}

# Drop the probe sources. Each probe voltage source joins its second node, the
# op-amp side inserted for the probe, back into its first node.
proc removeProbes {elements} {
  set rename [dict create]
  dict for {name tokens} $elements {
    if {[string match vprobe* $name]} {
      dict set rename [lindex $tokens 1] [lindex $tokens 0]
    }
  }
  set kept [dict create]
  dict for {name tokens} $elements {
    if {[string match {[vi]probe*} $name]} continue
    set nets {}
    foreach token $tokens {
      lappend nets [expr {[dict exists $rename $token] ? [dict get $rename $token] : $token}]
    }
    dict set kept $name $nets
  }
  return $kept
}

# names of elements or ports that differ between ina and a probe copy
proc compareWithIna {probePath} {
  lassign [readSubckt [file join $::root spice ina.spice] ina] inaPorts inaElements
  lassign [readSubckt $probePath ina_probe] probePorts probeElements
  set probeElements [removeProbes $probeElements]

  set differences {}
  if {$inaPorts ne $probePorts} {
    lappend differences ports
  }
  foreach name [lsort -unique [concat [dict keys $inaElements] [dict keys $probeElements]]] {
    if {![dict exists $inaElements $name] || ![dict exists $probeElements $name]
        || [dict get $inaElements $name] ne [dict get $probeElements $name]} {
      lappend differences $name
    }
  }
  return $differences
}

test ina_probe-1.1 {the stability bench copy matches ina} -body {
  compareWithIna [file join $root benches ina_probe.spice]
} -result {}

test ina_probe-1.2 {a copy with swapped op-amp inputs is found} -body {
  compareWithIna [file join $root tests cases ina_probe_swapped.spice]
} -result {xa2}

test ina_probe-1.3 {the copy holds probes at all three op-amp outputs} -body {
  lassign [readSubckt [file join $root benches ina_probe.spice] ina_probe] ports elements
  lsort [lsearch -all -inline [dict keys $elements] vprobe*]
} -result {vprobe1 vprobe2 vprobe3}

test ina_probe-1.4 {a missing probe copy is an error} -body {
  compareWithIna [file join $root tests cases no_such_file.spice]
} -returnCodes error -match glob -result {couldn't open*}

test ina_probe-1.5 {a file without the probe subcircuit is an error} -body {
  compareWithIna [file join $root spice ota.spice]
} -returnCodes error -result "no subcircuit ina_probe in [file join $root spice ota.spice]"

cleanupTests
