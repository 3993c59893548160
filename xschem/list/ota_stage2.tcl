# ---------------------------------------------------------------------------
# ota_stage2.tcl  second stage of A1 and A2, device list for schgen
# ---------------------------------------------------------------------------

cell ota_stage2 {VDD VSS ENB S1 OUT VBP2}

# common source, short units keep S1 light
fet {MN[3:0]} nfet_01v8 OUT S1 VSS VSS 5 0.5 "20 uA each, gm/ID 12"

# current source, 16 units of 5 uA
# The one mirror output without a cascode, so the output keeps its swing.
fet {MP[15:0]} pfet_01v8 OUT VBP2 VDD VDD 10 1 "bank's stage-2 unit, Vdsat under 0.14 V"

# shutdown clamp
# Holds the common source off while ENB is high, so OUT is undriven.
fet MK nfet_01v8 S1 ENB VSS VSS 1 0.5 "short drain, 1 fF on S1"

# Miller branch
res RZ S1 Z VSS 1 20 "7.0k, LHP zero below GBW at ss with low R, 1/gm2 is 1.1k"
mim CC Z OUT 32 32 "2.1 pF with 0.1 pF of drawn overlap, sets GBW at ss_hot"

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

title -380 -230

# rails
link -net VDD -380,-160 300,-160
link -net VSS -380,240 300,240
port VDD -380,-160
port VSS -380,240

# output stage column
at {MP[15:0]} 40 -90
at {MN[3:0]}  40 170
link {MP[15:0].S} y=-160
link {MP[15:0].D} {MN[3:0].D}
link {MN[3:0].S} y=240
port VBP2 -380,-90
link -380,-90 {MP[15:0].G}
port S1 -380,170
link -380,170 {MN[3:0].G}

# Miller branch, mirrored top to bottom so that S1 sits at its foot
at CC -160 30 2 1
at RZ -160 130 2 1
link CC.M 60,0
link CC.P RZ.M
label {CC.P dy=10} -net Z -side left
link RZ.P y=170
note CC -30 -5 -width 26
note RZ -30 -40 -width 26

# output
link -net OUT 60,0 300,0
port OUT 300,0 -side right

note {MP[15:0]}
note {MN[3:0]}

# shutdown clamp, beside the common source
at MK -280 340
label MK.D -net S1
label MK.S -net VSS
label MK.B -net VSS
port ENB -380,340
link -380,340 MK.G
note MK
