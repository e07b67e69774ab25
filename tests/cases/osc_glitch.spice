* stand-in for kick_ring: the clock of osc_swing_above.spice, with a 20 mV notch for 20 us just
* after each rising crossing of ring node n0 through VIN/2, so that n0 crosses VIN/2 twice on
* each rising edge without falling below VIN/4 between
.subckt kick_ring vin vss ck ckb
VCK ck vss sin(0.1 0.0905 2k)
VCKB ckb vss sin(0.1 0.0905 2k 0 0 180)
VN0 n0 notch sin(0.1 0.1 2k 0 0 180)
VNOTCH notch vss pulse(0 -0.02 255u 1n 1n 20u 500u)
.ends kick_ring
