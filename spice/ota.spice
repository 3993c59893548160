* ---------------------------------------------------------------------------
* ota.spice  two-stage Miller op-amp, folded first stage
* ---------------------------------------------------------------------------
* Hand-written. ota_stage2 holds two equal Miller branches from S1. The first
* ends on OUT. The second ends on CX, which ota straps back to S1 (inert) and
* ota_a3 straps to OUT, doubling the Miller capacitance for the amplifier that
* drives the ADC load.

.subckt ota VDD VSS INP INN OUT VBN VBNC VBP VBPC VBP2
xstage1 VDD VSS INP INN S1 VBN VBNC VBP VBPC ota_stage1
xstage2 VDD VSS S1 OUT VBP2 S1 ota_stage2
.ends ota

.subckt ota_a3 VDD VSS INP INN OUT VBN VBNC VBP VBPC VBP2
xstage1 VDD VSS INP INN S1 VBN VBNC VBP VBPC ota_stage1
xstage2 VDD VSS S1 OUT VBP2 OUT ota_stage2
.ends ota_a3
