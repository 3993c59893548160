# ---------------------------------------------------------------------------
# diff_network.tcl  difference-amplifier resistors, device list for schgen
# ---------------------------------------------------------------------------

cell diff_network {VSS IN1 IN2 VREF SUMP SUMN OUT}

# four 50 kOhm arms of ten 5 kOhm units
# 1210 um2 an arm gives 0.06 % sigma, so the bridge stays inside 0.4 %.
foreach {arm from to} {RA IN1 SUMP  RB SUMP VREF  RC IN2 SUMN  RD SUMN OUT} {
  for {set i 0} {$i < 10} {incr i} {
    set top    [expr {$i == 0 ? $from : "${arm}_$i"}]
    set bottom [expr {$i == 9 ? $to : "${arm}_[expr {$i + 1}]"}]
    set note   [expr {$i == 0 ? "5 kOhm unit, 121 um2" : "unit as ${arm}0"}]
    res ${arm}$i $top $bottom VSS 2.85 42.6 $note
  }
}

# feedback capacitor and its twin
mim CF SUMN OUT 25 25 "1.3 pF, cancels A3 input capacitance against 25 kOhm"
mim CP SUMP VREF 25 25 "twin keeps the two inputs balanced"


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
# The IN1 and IN2 halves are mirrored about x = 0. Each arm is a column of
# its ten units, and SUMP and SUMN meet the op-amp inputs on the axis.

title -660 -110

# rails and ports
link -net VSS -660,830 660,830
port VSS -660,830
port VREF -660,-40
port IN1 -290,-40
port IN2 290,-40 -side right
port OUT 660,-40 -side right
port SUMP -70,730 -side right
port SUMN 70,730

# arms
foreach {arm x direction} {RA -180 {} RB -400 -up RC 180 -flip RD 400 {-up -flip}} {
  set units {}
  for {set i 0} {$i < 10} {incr i} {lappend units $arm$i}
  column $units $x 0 {*}$direction -side [expr {$x < 0 ? "right" : "left"}]
  terse {*}[lrange $units 1 end]
  link ${arm}0.B y=830
}
note RA0 15 -58 -width 22
note RB0 15 40 -side right -width 22
note RC0 -15 -58 -width 22
note RD0 -15 40 -side left -width 22
note {RA1 RA9} 60 300 -width 14
note {RB1 RB9} 110 -300 -width 14
note {RC1 RC9} -60 300 -width 14
note {RD1 RD9} -110 -300 -width 14

# IN1 half
link -290,-40 RA0.P
link RB9.M y=-40 x=-660
link RA9.M y=730
link -net SUMP -540,730 -70,730
link RB0.P y=730
at CP -540 345 2 1
link CP.M y=-40
link CP.P y=730
note CP -15 45 -side left -width 20

# IN2 half
link 290,-40 RC0.P
link RD9.M y=-40 x=660
link RC9.M y=730
link -net SUMN 540,730 70,730
link RD0.P y=730
at CF 540 345 2 0
link CF.P y=730
link CF.M y=-40
note CF 15 45 -side right -width 20

