# ---------------------------------------------------------------------------
# bias_bank.tcl  bias bank device list for schgen
# ---------------------------------------------------------------------------

cell bias_bank {VDD VSS IBIAS VBN VBNC VBP VBPC VBP2}

# NMOS reference, two units for 10 uA
# IBIAS itself sets VBNC and, through RN, VBN, so no PMOS current lies in the
# path of either and the bank has no zero-current state.
res RI IBIAS VBNC VSS 1 28 "10k pin isolation, filters pad noise off VBNC"
res RN VBNC VBN VSS 1 55 "20k, 0.2 V sets lower-device V_DS and load headroom"
fet {MNC0[1:0]} nfet_01v8 VBN VBNC NX0 VSS 10 1 "unit cascode, same as every NMOS cascode unit"
fet {MNL0[1:0]} nfet_01v8 NX0 VBN VSS VSS 20 2 "unit 5 uA, Vdsat 0.06-0.09 V for tail headroom"

# NMOS sink for the PMOS reference
fet MNC1 nfet_01v8 VBP VBNC NX1 VSS 10 1 "unit cascode"
fet MNL1 nfet_01v8 NX1 VBN VSS VSS 20 2 "unit"

# PMOS wide-swing reference
# The cascode is the diode here and RP drops VBP below VBPC. This trims the
# large V_SG difference between the lvt cascode and the pfet_01v8 unit down to
# about 0.4 V of V_SD on the unit.
fet MPC0 pfet_01v8_lvt VBPC VBPC PX0 VDD 20 0.5 "same cascode as the op-amp, gate well above ground"
res RP VBPC VBP VSS 1 190 "70k, 0.35 V"
fet MPL0 pfet_01v8 PX0 VBP VDD VDD 8 8 "unit 5 uA, Vov 0.3 V, 64 um2 for matching"

# NMOS sink for the stage-2 reference
fet MNC2 nfet_01v8 VBP2 VBNC NX2 VSS 10 1 "unit cascode"
fet MNL2 nfet_01v8 NX2 VBN VSS VSS 20 2 "unit"

# stage-2 PMOS reference, no cascode
fet MP2 pfet_01v8 VBP2 VBP2 VDD VDD 10 1 "stage-2 unit, low Vdsat for output swing"

# wire loads
wire CW0 VBN 20f VSS
wire CW1 VBNC 20f VSS
wire CW2 VBP 20f VSS
wire CW3 VBPC 20f VSS
wire CW4 VBP2 20f VSS
