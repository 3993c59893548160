* ---------------------------------------------------------------------------
* ota.spice  two-stage Miller op-amp, folded first stage
* ---------------------------------------------------------------------------
* Hand-written. A1 and A2 take ota_stage2, A3 takes ota_stage2_a3, which has
* more source current and twice the Miller capacitance for the ADC load.

.subckt ota VDD VSS INP INN OUT ENB VBN VBTC VBLC VBP VBPC VBP2
xstage1 VDD VSS INP INN S1 VBN VBTC VBLC VBP VBPC ota_stage1
xstage2 VDD VSS ENB S1 OUT VBP2 ota_stage2
cw1     S1  VSS 30f    $ wire estimate between the stages, until the top level is drawn
.ends ota

.subckt ota_a3 VDD VSS INP INN OUT ENB VBN VBTC VBLC VBP VBPC VBP2
xstage1 VDD VSS INP INN S1 VBN VBTC VBLC VBP VBPC ota_stage1
xstage2 VDD VSS ENB S1 OUT VBP2 ota_stage2_a3
cw1     S1  VSS 30f    $ wire estimate between the stages, until the top level is drawn
.ends ota_a3
