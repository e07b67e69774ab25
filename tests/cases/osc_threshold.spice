* stand-in for kick_ring: a clock that swings 0.95 of VIN above the threshold and 0.5 of
* VIN below it, with a period of 0.371 s x VIN x exp(-VIN / 40 mV), 0.5 ms at 200 mV
.subckt kick_ring vin vss ck ckb
.param threshold = 0.123
BCK ck vss v = v(vin, vss) * (0.5 + (0.25 + 0.225 * u(v(vin, vss) - {threshold})) * sin(2 * pi * time / (0.371 * max(v(vin, vss), 1m) * exp(-v(vin, vss) / 0.04))))
BCKB ckb vss v = v(vin, vss) * (0.5 - (0.25 + 0.225 * u(v(vin, vss) - {threshold})) * sin(2 * pi * time / (0.371 * max(v(vin, vss), 1m) * exp(-v(vin, vss) / 0.04))))
.ends kick_ring
