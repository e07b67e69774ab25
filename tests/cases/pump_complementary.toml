# The joint ring and buffer with a pump of three complementary stages, the case that
# tests/test_switched.py holds the switched-stage model against.

[ring]
stage = "schmitt_p"
stages = 11

[ring.nmos]
w = 5
l = 1
fingers = 8

[ring.pmos]
w = 3.36
l = 0.5
fingers = 1

[ring.feedback]
w = 3.36
l = 0.5
fingers = 1

[buffer]
stage = "schmitt_p"
taper = 3

[buffer.nmos]
w = 5
l = 0.5
fingers = 108

[buffer.pmos]
w = 3.36
l = 0.5
fingers = 48

[buffer.feedback]
w = 3.36
l = 0.5
fingers = 48

[pump]
transfer = "complementary"
stages = 3
flying_pf = 8
hold_pf = 2

[pump.nmos]
w = 10
l = 0.5
fingers = 8

[pump.pmos]
w = 3.36
l = 2
fingers = 1

[pump.diode]
w = 10
l = 0.5
fingers = 8
