# ---------------------------------------------------------------------------
# ota_stage2_a3.tcl  second stage of A3, device list for schgen
# ---------------------------------------------------------------------------

cell ota_stage2_a3 {VDD VSS S1 OUT VBP2}

# common source, short units keep S1 light
fet {MN[3:0]} nfet_01v8 OUT S1 VSS VSS 5 0.5 "25 uA each, gm/ID 12"

# current source, 20 units of 5 uA
# No cascode, because A3 must reach 1.4 V from a 1.62 V supply.
fet {MP[19:0]} pfet_01v8 OUT VBP2 VDD VDD 10 1 "bank's stage-2 unit, Vdsat under 0.14 V"

# Miller branches, both to OUT
res RZ1 S1 Z1 VSS 1 20 "7.2k, as in ota_stage2"
mim CC1 Z1 OUT 39 39 "3 pF, 6 pF in all for the 6 pF ADC load at feedback 1/2"
res RZ2 S1 Z2 VSS 1 20 "as RZ1"
mim CC2 Z2 OUT 39 39 "as CC1"

# wire loads
wire CW0 OUT 20f VSS
