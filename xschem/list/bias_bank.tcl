# ---------------------------------------------------------------------------
# bias_bank.tcl  bias bank device list for schgen
# ---------------------------------------------------------------------------

cell bias_bank {VDD VSS IBIAS VBN VBNC VBLC VBP VBPC VBP2}

# res_high_po chain of 0.69/23 units, 11.4 kOhm each
proc chain {name units from to comment} {
  for {set i 0} {$i < $units} {incr i} {
    set top    [expr {$i == 0 ? $from : "${name}_$i"}]
    set bottom [expr {$i == $units - 1 ? $to : "${name}_[expr {$i + 1}]"}]
    res $name$i $top $bottom VSS 0.69 23 [expr {$i == 0 ? $comment : "unit as ${name}0"}]
  }
}

# NMOS reference, two units for 10 uA
# IBIAS itself sets VBNC and, through RN, VBN, so no PMOS current lies in the
# path of either and the bank has no zero-current state.
chain RI 1 IBIAS VBNC "pin isolation, filters pad noise off VBNC"
chain RN 2 VBNC VBN "23k, 0.23 V sets the lower-device V_DS"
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
chain RP 6 VBPC VBP "68k, 0.34 V"
fet MPL0 pfet_01v8 PX0 VBP VDD VDD 24 6 "op-amp source unit, VBP 0.3 V at ss_cold"

# NMOS sink for the stage-2 reference
fet MNC2 nfet_01v8 VBP2 VBNC NX2 VSS 10 1 "unit cascode"
fet MNL2 nfet_01v8 NX2 VBN VSS VSS 20 2 "unit"

# stage-2 PMOS reference, no cascode
fet MP2 pfet_01v8 VBP2 VBP2 VDD VDD 10 1 "stage-2 unit, low Vdsat for output swing"

# load-cascode line
# One load unit as a diode under RL gives VBLC a load V_GS plus 0.1 V, which
# tracks the load units over process and temperature.
fet MPC3 pfet_01v8_lvt VBLC VBPC PX3 VDD 20 0.5 "unit cascode"
fet MPL3 pfet_01v8 PX3 VBP VDD VDD 24 6 "unit 5 uA"
chain RL 2 VBLC LD "23k, 0.11 V above the diode"
fet MLD nfet_01v8 LD LD VSS VSS 2 4 "op-amp load unit"
