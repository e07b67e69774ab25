# Loader test input: the SG13G2 ring probe of the tool notes (Simulation), an inverter ring of
# 24/0.5 um PMOS over nine 2/10 um NMOS in series, with an inverter buffer.

[ring]
stage = "inverter"
stages = 11

[ring.nmos]
w = 2
l = 10
fingers = 1
stack = 9

[ring.pmos]
w = 4
l = 0.5
fingers = 6

[buffer]
stage = "inverter"

[buffer.nmos]
w = 2
l = 10
fingers = 2
stack = 9

[buffer.pmos]
w = 4
l = 0.5
fingers = 12
