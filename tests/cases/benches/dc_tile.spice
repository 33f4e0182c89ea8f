* Stand-in for rl_tile: row 0's columns follow a log law with a knee at each end, set by tests/dc_bench.test
.func tile_law(current) {tile_level - tile_slope * (log10(current / 1n) +
+ (low_ratio - 1) * min(log10(current / low_knee), 0) +
+ (high_ratio - 1) * max(log10(current / high_knee), 0))}

.subckt rl_tile VDD VSS IBIAS SEL0 SEL1 SEL2 SEL3 COL0 COL1 COL2 COL3
+ PD_R0C0 PD_R0C1 PD_R0C2 PD_R0C3 PD_R1C0 PD_R1C1 PD_R1C2 PD_R1C3
+ PD_R2C0 PD_R2C1 PD_R2C2 PD_R2C3 PD_R3C0 PD_R3C1 PD_R3C2 PD_R3C3
Vr0c0 PD_R0C0 VSS 0
Vr0c1 PD_R0C1 VSS 0
Vr0c2 PD_R0C2 VSS 0
Vr0c3 PD_R0C3 VSS 0
Vr1c0 PD_R1C0 VSS 0
Vr1c1 PD_R1C1 VSS 0
Vr1c2 PD_R1C2 VSS 0
Vr1c3 PD_R1C3 VSS 0
Vr2c0 PD_R2C0 VSS 0
Vr2c1 PD_R2C1 VSS 0
Vr2c2 PD_R2C2 VSS 0
Vr2c3 PD_R2C3 VSS 0
Vr3c0 PD_R3C0 VSS 0
Vr3c1 PD_R3C1 VSS 0
Vr3c2 PD_R3C2 VSS 0
Vr3c3 PD_R3C3 VSS 0
Rbias IBIAS VSS 1meg
Bcol0 COL0 VSS V = tile_law(-i(vr0c0))
Bcol1 COL1 VSS V = tile_law(-i(vr0c1))
Bcol2 COL2 VSS V = tile_law(-i(vr0c2))
Bcol3 COL3 VSS V = tile_law(-i(vr0c3))
.ends rl_tile
