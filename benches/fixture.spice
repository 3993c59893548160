* ---------------------------------------------------------------------------
* fixture.spice  ina in the bench harness
* ---------------------------------------------------------------------------

.include ../spice/ina.spice
.include harness.spice

xdut vdd 0 inp inn vref range ibias out ina
