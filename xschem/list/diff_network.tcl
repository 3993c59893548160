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
mim CF SUMN OUT 22 22 "1 pF, cancels A3 input capacitance against 25 kOhm"
mim CP SUMP VREF 22 22 "twin keeps the two inputs balanced"

# wire loads
wire CW0 SUMP 20f VSS
wire CW1 SUMN 20f VSS
