* ---------------------------------------------------------------------------
* ina_probe.spice  amplifier top level with loop-gain probes
* ---------------------------------------------------------------------------
* Copy of the ina subcircuit for the stability bench, to be kept in step with
* spice/ina.spice (tests/ina_probe.test compares the two). Each op-amp output
* drives its own node (A1_OUT, A2_OUT, A3_OUT), joined to the net it drives in
* ina by a probe voltage source. The probe current source feeds the op-amp side.

.include ../spice/ota.spice

.subckt ina_probe VDD VSS INP INN VREF RANGE EN IBIAS OUT

* bias
xbias  VDD VSS EN ENB IBIAS VBN VBNC VBTC VBLC VBP VBPC VBP2 bias_bank

* gain stage
xa1    VDD VSS INP FB1 A1_OUT ENB VBN VBTC VBLC VBP VBPC VBP2 ota
xa2    VDD VSS INN FB2 A2_OUT ENB VBN VBTC VBLC VBP VBPC VBP2 ota
xgain  VDD VSS OUT1 OUT2 FB1 FB2 RANGE gain_select

* wire estimates, until the top level is drawn
cwo1   OUT1 VSS 100f  $ A1 to the string and the network
cwo2   OUT2 VSS 100f  $ A2 to the string and the network
cwf1   FB1  VSS 20f   $ string tap to A1's input
cwf2   FB2  VSS 20f   $ string tap to A2's input

* difference amplifier
xdiff  VSS OUT1 OUT2 VREF SUMP SUMN OUT diff_network
xa3    VDD VSS SUMP SUMN A3_OUT ENB VBN VBTC VBLC VBP VBPC VBP2 ota_a3

* loop probes
vprobe1 OUT1 A1_OUT dc 0 ac 0
iprobe1 VSS  A1_OUT dc 0 ac 0
vprobe2 OUT2 A2_OUT dc 0 ac 0
iprobe2 VSS  A2_OUT dc 0 ac 0
vprobe3 OUT  A3_OUT dc 0 ac 0
iprobe3 VSS  A3_OUT dc 0 ac 0

.ends ina_probe
