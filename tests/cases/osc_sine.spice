* stand-in for kick_ring: clock phases that start low and follow VIN, ck at the middle less the
* amplitude times a cosine of the frequency, both levels as shares of VIN, and ckb opposite
.subckt kick_ring vin vss ck ckb
.param middle = 0.5
.param amplitude = 0.475
.param frequency = 2k
BCK ck vss v = v(vin, vss) * ({middle} - {amplitude} * cos(2 * pi * {frequency} * time))
BCKB ckb vss v = v(vin, vss) * ({middle} + {amplitude} * cos(2 * pi * {frequency} * time))
.ends kick_ring
