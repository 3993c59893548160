* ---------------------------------------------------------------------------
* ina.spice  budge-proof three-op-amp instrumentation amplifier
* ---------------------------------------------------------------------------
* Hand-written top level.

.include ota.spice

.subckt ina VDD VSS INP INN VREF RANGE EN IBIAS OUT

* bias
xbias  VDD VSS EN ENB IBIAS VBN VBNC VBTC VBLC VBP VBPC VBP2 bias_bank

* gain stage
xa1    VDD VSS INP FB1 OUT1 ENB VBN VBTC VBLC VBP VBPC VBP2 ota
xa2    VDD VSS INN FB2 OUT2 ENB VBN VBTC VBLC VBP VBPC VBP2 ota
xgain  VDD VSS OUT1 OUT2 FB1 FB2 RANGE gain_select

* wire estimates, until the top level is drawn
cwo1   OUT1 VSS 100f  $ A1 to the string and the network
cwo2   OUT2 VSS 100f  $ A2 to the string and the network
cwf1   FB1  VSS 20f   $ string tap to A1's input
cwf2   FB2  VSS 20f   $ string tap to A2's input

* difference amplifier
xdiff  VSS OUT1 OUT2 VREF SUMP SUMN OUT diff_network
xa3    VDD VSS SUMP SUMN OUT ENB VBN VBTC VBLC VBP VBPC VBP2 ota_a3

.ends ina
