* stand-in for kick_ring: a 50 Hz clock that swings 0.95 of VIN at every VIN, so slow that
* the ring bench's cap at 200 mV, 13.2 ms, holds no rising edge after the one at the VIN ramp
.subckt kick_ring vin vss ck ckb
BCK ck vss v = v(vin, vss) * (0.5 + 0.475 * sin(2 * pi * 50 * time))
BCKB ckb vss v = v(vin, vss) * (0.5 - 0.475 * sin(2 * pi * 50 * time))
.ends kick_ring
