* stand-in for kick_ring: the 2 kHz clock of osc_sine.spice, whose source has no value past
* 0.3 ms, so that ngspice stops its transient there with "Timestep too small"
.subckt kick_ring vin vss ck ckb
BCK ck vss v = v(vin, vss) * (0.5 - 0.475 * cos(2 * pi * 2k * time)) + 1n * ln(0.3m - time)
BCKB ckb vss v = v(vin, vss) * (0.5 + 0.475 * cos(2 * pi * 2k * time))
.ends kick_ring
