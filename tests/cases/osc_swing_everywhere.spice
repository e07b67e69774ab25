* stand-in for kick_ring: a 2 kHz clock that swings 0.95 of VIN at every VIN
.subckt kick_ring vin vss ck ckb
BCK ck vss v = v(vin, vss) * (0.5 + 0.475 * sin(2 * pi * 2k * time))
BCKB ckb vss v = v(vin, vss) * (0.5 - 0.475 * sin(2 * pi * 2k * time))
.ends kick_ring
