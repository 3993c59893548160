# ---------------------------------------------------------------------------
# ota_stage1.tcl  folded-cascode first stage device list for schgen
# ---------------------------------------------------------------------------

cell ota_stage1 {VDD VSS INP INN S1 VBN VBNC VBP VBPC}

# tail, eight units
fet {MTC[7:0]} nfet_01v8 TAIL VBNC TX VSS 10 1 "unit cascode"
fet {MTL[7:0]} nfet_01v8 TX VBN VSS VSS 20 2 "unit 5 uA, Vdsat under 0.09 V for A3 low input"

# input pair, four 100 um2 units a side, 20 uA
# INP sits on the S1 side so that OUT follows it through the inverting stage 2.
fet {MIN[3:0]} nfet_01v8_lvt F1 INN TAIL VSS 25 4 "5 uA a unit, gm/ID 20, 400 um2 a side, 0.39 mV sigma"
fet {MIP[3:0]} nfet_01v8_lvt F2 INP TAIL VSS 25 4 "as MIN"

# PMOS sources, five units a side, 5 uA folds
fet {MPL1[4:0]} pfet_01v8 F1 VBP VDD VDD 8 8 "unit, Vov 0.3 V keeps gm_p/gm_1 near 0.33"
fet {MPL2[4:0]} pfet_01v8 F2 VBP VDD VDD 8 8 "as MPL1"

# PMOS cascodes
fet MPC1 pfet_01v8_lvt D1 VBPC F1 VDD 20 0.5 "5 uA as in the bank, short for the folding pole"
fet MPC2 pfet_01v8_lvt S1 VBPC F2 VDD 20 0.5 "as MPC1"

# NMOS wide-swing cascode mirror load
fet MLC1 nfet_01v8_lvt D1 VBNC Y1 VSS 10 1 "lvt so the load keeps 0.25 V V_DS below"
fet MLC2 nfet_01v8_lvt S1 VBNC Y2 VSS 10 1 "as MLC1"
fet MLL1 nfet_01v8 Y1 D1 VSS VSS 2 2 "short L keeps the mirror pole above 60 MHz"
fet MLL2 nfet_01v8 Y2 D1 VSS VSS 2 2 "as MLL1"

# wire loads
wire CW0 TAIL 10f VSS
wire CW1 F1 15f VSS
wire CW2 F2 15f VSS
wire CW3 D1 10f VSS
wire CW4 S1 15f VSS
