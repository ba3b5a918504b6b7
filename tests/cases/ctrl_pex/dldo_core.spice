* dldo_core, a small stand-in with its own wiring
.subckt dldo_core VIN VOUT VDD VSS CLK_REG UP GF0 GF1 GC0
Cw0 CLK_REG VSS 12f
Cw1 UP VSS 6f
Cw2 GF0 VSS 5f
.ends
