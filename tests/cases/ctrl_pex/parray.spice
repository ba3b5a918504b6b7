* parray, a small stand-in with its own wiring
.subckt parray GF0 GF1 GC0 VIN VOUT
Cw0 GF0 VSS 2f
Cw1 GF1 VSS 3f
Cw2 GC0 VSS 4f
.ends
