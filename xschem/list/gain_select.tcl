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
fet MI1P pfet_01v8 RANGEB RANGE VDD VDD 2 0.15 "twice n for equal edges"
fet MI2N nfet_01v8 RANGEP RANGEB VSS VSS 1 0.15 "as MI1N"
fet MI2P pfet_01v8 RANGEP RANGEB VDD VDD 2 0.15 "as MI1P"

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
mim CL1 OUT1 FB1 22 22 "1 pF, cancels tap R against the pair gate"
mim CL2 OUT2 FB2 22 22 "as CL1"

# wire loads
wire CW0 FB1 20f VSS
wire CW1 FB2 20f VSS
wire CW2 N99 10f VSS
wire CW3 N101 10f VSS
wire CW4 N90 10f VSS
wire CW5 N110 10f VSS
