* stand-in for kick_ring: the 2 kHz clock of osc_swing_everywhere.spice that stops at
* stall_at, at a trough of ck, and holds its levels from there, with ring node n0 in antiphase
.subckt kick_ring vin vss ck ckb
.param stall_at = 2.875m
BCK ck vss v = v(vin, vss) * (0.5 + 0.475 * sin(2 * pi * 2k * min(time, {stall_at})))
BCKB ckb vss v = v(vin, vss) * (0.5 - 0.475 * sin(2 * pi * 2k * min(time, {stall_at})))
BN0 n0 vss v = v(vin, vss) * (0.5 - 0.5 * sin(2 * pi * 2k * min(time, {stall_at})))
.ends kick_ring
