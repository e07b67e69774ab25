* stand-in for kick_ring: the clock of osc_swing_above.spice with ring node n0 swinging
* below VIN/2, so that n0 never crosses it
.subckt kick_ring vin vss ck ckb
VCK ck vss sin(0.1 0.0905 2k)
VCKB ckb vss sin(0.1 0.0905 2k 0 0 180)
VN0 n0 vss sin(0.05 0.04 2k 0 0 180)
.ends kick_ring
