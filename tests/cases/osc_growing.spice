* stand-in for kick_ring: a 2 kHz clock whose swing grows from 0.85 of VIN at 0 ms to 0.95
* of VIN at 20 ms, and ring node n0 in antiphase to ck from rail to rail
.subckt kick_ring vin vss ck ckb
BCK ck vss v = v(vin, vss) * (0.5 + 0.5 * (0.85 + 0.1 * time / 20m) * sin(2 * pi * 2k * time))
BCKB ckb vss v = v(vin, vss) * (0.5 - 0.5 * (0.85 + 0.1 * time / 20m) * sin(2 * pi * 2k * time))
BN0 n0 vss v = v(vin, vss) * (0.5 - 0.5 * sin(2 * pi * 2k * time))
.ends kick_ring
