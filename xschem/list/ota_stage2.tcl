# ---------------------------------------------------------------------------
# ota_stage2.tcl  second stage of A1 and A2, device list for schgen
# ---------------------------------------------------------------------------

cell ota_stage2 {VDD VSS S1 OUT VBP2}

# common source, short units keep S1 light
fet {MN[3:0]} nfet_01v8 OUT S1 VSS VSS 5 0.5 "20 uA each, gm/ID 12"

# current source, 16 units of 5 uA
# The one mirror output without a cascode, so the output keeps its swing.
fet {MP[15:0]} pfet_01v8 OUT VBP2 VDD VDD 10 1 "bank's stage-2 unit, Vdsat under 0.14 V"

# Miller branch
res RZ S1 Z VSS 1 13 "4.7k, LHP zero near 20 MHz, 1/gm2 is 1.1k"
mim CC Z OUT 33 33 "2.2 pF, sets GBW for the G = 100 bandwidth at ss_hot"

# wire loads
wire CW0 OUT 20f VSS
