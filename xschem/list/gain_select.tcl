# ---------------------------------------------------------------------------
# gain_select.tcl  gain string and sense switches, device list for schgen
# ---------------------------------------------------------------------------

cell gain_select {VDD VSS OUT1 OUT2 FB1 FB2 RANGE}

# string of 200 units, OUT1 = N0, OUT2 = N200
# G = 100 taps at N99 and N101, G = 10 taps at N90 and N110.
for {set i 0} {$i < 200} {incr i} {
  set top    [expr {$i == 0 ? "OUT1" : "N$i"}]
  set bottom [expr {$i == 199 ? "OUT2" : "N[expr {$i + 1}]"}]
  set note   [expr {$i == 0 ? "500 Ohm, 43 um2, G = 100 middle 0.29 % sigma with contact heads" : "unit as RS0"}]
  res RS$i $top $bottom VSS 5.73 7.54 $note
}

# RANGE buffer
fet MI1N nfet_01v8 RANGEB RANGE VSS VSS 1 0.15 "minimum inverter"
fet MI1P pfet_01v8 RANGEB RANGE VDD VDD 2 0.5 "L 0.5 um, off-leakage 0.005 nA at ff_hot"
fet MI2N nfet_01v8 RANGEP RANGEB VSS VSS 1 0.15 "as MI1N"
fet MI2P pfet_01v8 RANGEP RANGEB VDD VDD 2 0.5 "as MI1P"

# sense switches, gate current only
fet MS100N1 nfet_01v8_lvt FB1 RANGEP N99 VSS 10 0.35 "lvt, 0.9-1.4 kOhm at ss_cold"
fet MS100P1 pfet_01v8_lvt FB1 RANGEB N99 VDD 10 0.35 "lvt, covers the upper tap range"
fet MS100N2 nfet_01v8_lvt FB2 RANGEP N101 VSS 10 0.35 "as MS100N1"
fet MS100P2 pfet_01v8_lvt FB2 RANGEB N101 VDD 10 0.35 "as MS100P1"
fet MS10N1 nfet_01v8_lvt FB1 RANGEB N90 VSS 10 0.35 "as MS100N1"
fet MS10P1 pfet_01v8_lvt FB1 RANGEP N90 VDD 10 0.35 "as MS100P1"
fet MS10N2 nfet_01v8_lvt FB2 RANGEB N110 VSS 10 0.35 "as MS100N1"
fet MS10P2 pfet_01v8_lvt FB2 RANGEP N110 VDD 10 0.35 "as MS100P1"

# lead capacitors, near the pair's input capacitance
mim CL1 OUT1 FB1 27 27 "1.5 pF, cancels tap R against the pair gate"
mim CL2 OUT2 FB2 27 27 "as CL1"

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
# The string runs in ten columns of 20 units, the OUT1 half mirrored about
# x = 0 onto the OUT2 half, so that N100 turns at the top of the axis. The
# taps drop down the axis to the four transmission gates.

title -1000 -90

# string
for {set column 0} {$column < 10} {incr column} {
  set units {}
  for {set i [expr {$column * 20}]} {$i < ($column + 1) * 20} {incr i} {lappend units RS$i}
  set left [expr {$column < 5}]
  set x [expr {$left ? -650 + 130 * $column : 130 + 130 * ($column - 5)}]
  set options [expr {$column % 2 ? {} : {-up}}]
  if {!$left} {lappend options -flip}
  column $units $x 0 {*}$options -side [expr {$left ? "right" : "left"}] -skip {N90 N99 N101 N110}
  label [list [expr {$left ? $x - 20 : $x + 20}],30] -net VSS -side [expr {$left ? "left" : "right"}] -size 0.2
  if {$column > 0} {
    set previous RS[expr {$column * 20 - 1}]
    set first RS[expr {$column * 20}]
    link $previous.M $first.P
    set turn [expr {$column % 2 ? 0 : 1390}]
    set middle [expr {$x - 115}]
    label [list $middle,$turn] -net N[expr {$column * 20}] -side above -size 0.18
  }
}
for {set i 1} {$i < 200} {incr i} {terse RS$i}
note RS0 -40 -20 -side left
note {RS1 RS199} -40 -1250 -side left -width 20

# string ends and lead capacitors
port OUT1 -1000,1430
port OUT2 1000,1430 -side right
link RS0.P y=1430 x=-1000
link RS199.M y=1430 x=1000
at CL1 -940 1500
at CL2  940 1500 0 1
link CL1.P y=1430
link CL2.P y=1430
link CL1.M y=1650
link CL2.M y=1650
note CL1 15 35
note CL2 -15 35

# taps
link -net N99  -130,65  x=-40 y=1480 x=-275 y=1550
link -net N90  -130,695 x=-60 y=1450 x=-715 y=1550
link -net N101 130,65   x=40  y=1480 x=275  y=1550
link -net N110 130,695  x=60  y=1450 x=715  y=1550
label {-40,315} -net N99 -side left
label {-60,875} -net N90 -side left
label {40,315} -net N101 -side right
label {60,875} -net N110 -side right

# transmission gates, gates outward
at MS10N1  -840 1580 2 1
at MS10P1  -590 1580 0 1
at MS100N1 -400 1580 2 1
at MS100P1 -150 1580 0 1
at MS100P2  150 1580 0 0
at MS100N2  400 1580 2 0
at MS10P2   590 1580 0 0
at MS10N2   840 1580 2 0
foreach {nmos pmos inward} {MS10N1 MS10P1 1  MS100N1 MS100P1 1  MS100N2 MS100P2 -1  MS10N2 MS10P2 -1} {
  link $nmos.S $pmos.S
  link $nmos.D y=1650
  link $pmos.D y=1650
  label $nmos.G
  label $pmos.G
  note $nmos [expr {35 * $inward}] 32 -side [expr {$inward > 0 ? "right" : "left"}]
  note $pmos [expr {-35 * $inward}] 48 -side [expr {$inward > 0 ? "left" : "right"}]
}
link -net FB1 -1000,1650 -170,1650
link -net FB2 1000,1650 170,1650
port FB1 -1000,1650
port FB2 1000,1650 -side right

# RANGE buffer
link -net VDD -1000,1740 -550,1740
link -net VSS -1000,1960 -550,1960
port VDD -1000,1740
port VSS -1000,1960
port RANGE -1000,1850
at MI1P -900 1800
at MI1N -900 1900
at MI2P -570 1800
at MI2N -570 1900
foreach {pmos nmos x} {MI1P MI1N -900 MI2P MI2N -570} {
  link $pmos.S y=1740
  link $nmos.S y=1960
  link $pmos.D $nmos.D
  link $pmos.G x=[expr {$x - 40}] y=1900 $nmos.G
  note $pmos 110 -19
  note $nmos 110 -19
}
link -net RANGE -1000,1850 -940,1850
link -net RANGEB -880,1850 -610,1850
label {-840,1850} -net RANGEB -side above
link -net RANGEP -550,1850 -480,1850
label {-480,1850} -side right -net RANGEP

