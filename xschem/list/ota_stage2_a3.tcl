# ---------------------------------------------------------------------------
# ota_stage2_a3.tcl  second stage of A3, device list for schgen
# ---------------------------------------------------------------------------

cell ota_stage2_a3 {VDD VSS ENB S1 OUT VBP2}

# common source, short units keep S1 light
fet {MN[3:0]} nfet_01v8 OUT S1 VSS VSS 5 0.5 "25 uA each, gm/ID 12"

# current source, 20 units of 5 uA
# No cascode, because A3 must reach 1.4 V from a 1.62 V supply.
fet {MP[19:0]} pfet_01v8 OUT VBP2 VDD VDD 10 1 "bank's stage-2 unit, Vdsat under 0.14 V"

# shutdown clamp
# Holds the common source off while ENB is high, so OUT is undriven.
fet MK nfet_01v8 S1 ENB VSS VSS 1 0.5 "short drain, 1 fF on S1"

# Miller branches, both to OUT
res RZ1 S1 Z1 VSS 1 24 "8.0k, nulling resistor of each Miller branch"
mim CC1 Z1 OUT 39 39 "3 pF, 6 pF in all for the 6 pF ADC load at feedback 1/2"
res RZ2 S1 Z2 VSS 1 24 "as RZ1"
mim CC2 Z2 OUT 39 39 "as CC1"

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

title -560 -230

# rails
link -net VDD -560,-160 300,-160
link -net VSS -560,240 300,240
port VDD -560,-160
port VSS -560,240

# output stage column
at {MP[19:0]} 40 -90
at {MN[3:0]}  40 170
link {MP[19:0].S} y=-160
link {MP[19:0].D} {MN[3:0].D}
link {MN[3:0].S} y=240
port VBP2 -560,-90
link -560,-90 {MP[19:0].G}
port S1 -560,170
link -560,170 {MN[3:0].G}

# Miller branches, mirrored top to bottom so that S1 sits at their feet
at CC1 -340 30 2 1
at RZ1 -340 130 2 1
at CC2 -160 30 2 1
at RZ2 -160 130 2 1
link CC1.M CC2.M 60,0
link CC1.P RZ1.M
link CC2.P RZ2.M
label {CC1.P dy=10} -net Z1 -side left
label {CC2.P dy=10} -net Z2 -side left
link RZ1.P y=170
link RZ2.P y=170
note CC1 -30 -5 -width 31
note RZ1 -30 -40 -width 26
note CC2 -30 -5
note RZ2 -30 -40

# output
link -net OUT 60,0 300,0
port OUT 300,0 -side right

note {MP[19:0]}
note {MN[3:0]}

# shutdown clamp, beside the common source
at MK -280 340
label MK.D -net S1
label MK.S -net VSS
label MK.B -net VSS
port ENB -380,340
link -380,340 MK.G
note MK
