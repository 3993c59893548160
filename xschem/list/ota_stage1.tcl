# ---------------------------------------------------------------------------
# ota_stage1.tcl  folded-cascode first stage device list for schgen
# ---------------------------------------------------------------------------

cell ota_stage1 {VDD VSS INP INN S1 VBN VBNC VBLC VBP VBPC}

# tail, eight units
fet {MTC[7:0]} nfet_01v8 TAIL VBNC TX VSS 10 1 "unit cascode"
fet {MTL[7:0]} nfet_01v8 TX VBN VSS VSS 20 2 "unit 5 uA, Vdsat 0.06-0.09 V for A3 low input"

# input pair, four 150 um2 units a side, 20 uA
# INP sits on the S1 side so that OUT follows it through the inverting stage 2.
fet {MIN[3:0]} nfet_01v8_lvt F1 INN TAIL VSS 50 3 "600 um2 a side, 0.32 mV sigma, W/L 67 keeps V_GS low for A3"
fet {MIP[3:0]} nfet_01v8_lvt F2 INP TAIL VSS 50 3 "as MIN"

# PMOS sources, six units a side, 10 uA folds
fet {MPL1[5:0]} pfet_01v8 F1 VBP VDD VDD 24 6 "W/L 4, V_SG 1.32 V at ss_cold leaves the bank sink its V_DS"
fet {MPL2[5:0]} pfet_01v8 F2 VBP VDD VDD 24 6 "as MPL1, 864 um2 a side for gm_p/gm1 0.6"

# PMOS cascodes, two bank units a side for the 10 uA fold
fet {MPC1[1:0]} pfet_01v8_lvt D1 VBPC F1 VDD 20 0.5 "5 uA as in the bank, short for the folding pole"
fet {MPC2[1:0]} pfet_01v8_lvt S1 VBPC F2 VDD 20 0.5 "as MPC1"

# NMOS wide-swing cascode mirror load
# The load cascodes take VBLC, one load V_GS plus 0.1 V, so the load units
# keep 0.3 V of V_DS while S1 may sit at the stage-2 V_GS.
fet {MLC1[1:0]} nfet_01v8_lvt D1 VBLC Y1 VSS 10 1 "lvt keeps the cascode V_GS below the load's"
fet {MLC2[1:0]} nfet_01v8_lvt S1 VBLC Y2 VSS 10 1 "as MLC1"
fet {MLL1[1:0]} nfet_01v8 Y1 D1 VSS VSS 2 4 "L 4 for 1/f and offset, W 2 keeps the D1 mirror pole near 100 MHz"
fet {MLL2[1:0]} nfet_01v8 Y2 D1 VSS VSS 2 4 "as MLL1"
