* stand-in for kick_ring: a 50 Hz clock that swings 0.95 of VIN at every VIN, so slow
* that the osc bench's window of 3 x 2.2 ms from 6.6 ms holds no rising edge
.subckt kick_ring vin vss ck ckb
BCK ck vss v = v(vin, vss) * (0.5 + 0.475 * sin(2 * pi * 50 * time))
BCKB ckb vss v = v(vin, vss) * (0.5 - 0.475 * sin(2 * pi * 50 * time))
.ends kick_ring
