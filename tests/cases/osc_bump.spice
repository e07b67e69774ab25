* stand-in for kick_ring: the clock of osc_swing_above.spice with 0.02 V more on ck for 50 us
* about the sine's peak at bump_at
.subckt kick_ring vin vss ck ckb
.param bump_at = 3.125m
VCK ck bump sin(0.1 0.0905 2k)
VBUMP bump vss pwl(0 0 {bump_at - 26u} 0 {bump_at - 25u} 0.02 {bump_at + 25u} 0.02 {bump_at + 26u} 0)
VCKB ckb vss sin(0.1 0.0905 2k 0 0 180)
.ends kick_ring
