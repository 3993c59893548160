# ---------------------------------------------------------------------------
# ota_stage2.tcl  second stage and Miller network device list for schgen
# ---------------------------------------------------------------------------

cell ota_stage2 {VDD VSS S1 OUT VBP2 CX}

# common source, short units keep S1 light
fet {MN[3:0]} nfet_01v8 OUT S1 VSS VSS 5 0.5 "25 uA each, gm/ID 12"

# current source, 20 units of 5 uA
# The one mirror output without a cascode, because A3 must reach 1.4 V from
# a 1.62 V supply.
fet {MP[19:0]} pfet_01v8 OUT VBP2 VDD VDD 10 1 "bank's stage-2 unit, Vdsat under 0.14 V"

# Miller branches
res RZ1 S1 Z1 VSS 1 10 "3.6k, zero near 60 MHz adds phase at crossover"
mim CC1 Z1 OUT 32 32 "2 pF, sets GBW for the G = 100 bandwidth at ss_hot"
res RZ2 S1 Z2 VSS 1 10 "as RZ1"
mim CC2 Z2 CX 32 32 "as CC1, strapped per instance"

# wire loads
wire CW0 OUT 20f VSS
