* ctrl_group, a small stand-in with its own wiring
.subckt ctrl_group CLK RST_N UPQ LOAD PAT[0] PAT[1] GATE_N[0] GATE_N[1] VDD VSS
Cw0 CLK VSS 4f
Cw1 RST_N VSS 10f
Cw2 UPQ VSS 3f
Cw3 LOAD VSS 15f
Cw4 PAT[0] VSS 2f
Cw5 PAT[1] VSS 2f
Cw6 GATE_N[0] VSS 1f
Cw7 GATE_N[1] VSS 1f
.ends
