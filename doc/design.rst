kick_ring on SKY130
===================

kick_ring is the first cell of the start-up chain. It is an 11-stage ring oscillator
that runs directly from the harvester input and drives the two clock phases of the
pump. This page describes the circuit, its sizes, the ring sized together with its buffer
and the pump, the benches that judge it and the figures of its sign-off run.

Circuit
-------

Every ring stage is a P-side Schmitt stage. Two PMOS in series, pu and pd, pull the
output up, and one NMOS pulls it down. A feedback PMOS pf runs from the middle node of
the PMOS pair to vss and is gated by the output. While the output is low, pf holds the
middle node near ground, so pd sees a reversed gate-source voltage and leaks far less
into the output. At 200 mV every device works in weak inversion, and the ratio of lvt
PMOS to NMOS current on SKY130 moves by about 8000 times between sf and fs. The
Schmitt feedback is what keeps a full swing across that range.

The buffer is a chain of P-side Schmitt stages. b0 has the ring's sizes and takes ring
node n0. b1, a third of the output stages' size, drives b2, which drives ck. b3 drives ckb
from ck. The output stages carry the pumped charge, so they are the largest devices of the
cell, and b1 keeps the load on b0 small.

All PMOS sit in one n-well on vin. The NMOS bodies are on vss.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vin
     - supply
     - harvester input, 200 mV nominal
   * - vss
     - ground
     - substrate and return
   * - ck
     - output
     - clock phase to the pump
   * - ckb
     - output
     - opposite clock phase to the pump

Sizes
-----

The sizes live in designs/sky130.toml, which ``kick joint --kit sky130`` writes from the joint
search of the ring, its buffer and the pump (doc/joint_sky130.rst). Widths are per finger, in
microns.

.. list-table::
   :header-rows: 1

   * - device
     - ring and b0
     - b1
     - b2 and b3
   * - NMOS
     - 8 fingers of 5/1
     - 36 fingers of 5/0.5
     - 108 fingers of 5/0.5
   * - PMOS pu and pd, each
     - 1 finger of 3.36/0.5
     - 19 fingers of 3.36/0.5
     - 56 fingers of 3.36/0.5
   * - feedback PMOS pf
     - 1 finger of 3.36/0.5
     - 19 fingers of 3.36/0.5
     - 56 fingers of 3.36/0.5

Every PMOS is at least 3.36 um wide, eight times the width floor, so a PMOS cut to one
eighth still has a model. The design loader refuses a narrower one.

How the goals pull against each other
-------------------------------------

The ring sweep (doc/ring_sweep_sky130.rst, with 1 pF on each phase and the earlier buffer
of one untapered stage) shows three trades. The PMOS length sets the sf clock against fs. At
0.35 um and 0.4 um the ring is dead at fs, where the lvt PMOS leaks through every stage,
and at 0.45 um the sf clock rises from 0.55 kHz to 0.91 kHz, but none of the three
buffers tried with that ring keeps both sf and fs at 0.90. The buffer ratio sets the sf
swing against the fs swing. More buffer NMOS pulls ck and ckb down at fs but leaks
against the weak PMOS at sf, and its larger gate loads b0, whose rising edge is slowest
at sf. The buffer's drive costs input current at fs, which is 188 nA for the buffer that
the sweep chose against 157 nA for one two thirds its size.

The ring sweep chose the slower ring at 0.5 um because it was the only length in the sweep
that kept 0.90 of VIN at every corner with margin under 1 pF. The ratio search of the sizing
core found no faster ring in its grid that meets the pump probe's clock floors with a swing of
0.92 at every corner. The joint search below kept this ring and sized the buffer with the pump.

Buffer under the pump
---------------------

The pump is a heavy load on the buffer. Each flying capacitor passes the pumped charge on,
and the phase that drives it sources that charge through its pull-up while it is high and
sinks it through its pull-down while it is low. Under a copy of the earlier eight-stage
Dickson pump (designs/sky130_dickson.toml), the earlier buffer of 6 pull-up and 36 pull-down
fingers swung only 0.27 of VIN at sf on the extracted layout, against 0.94 with 1 pF.

The chain model (kumo_kick/chain.py) runs one period of the ring node n0 from the ring model
and steps every buffer stage together with every pump node, so the clock levels are those
that the buffer holds while it moves the pumped charge. A Dickson pump's elements come
from its transfer tables. A switched pump's transistors join the buffer's circuit on the
device tables (doc/pump.rst, section on switched stages).

The NMOS-diode Dickson was too weak at ss, sf and fs, so the pump now takes three
complementary stages, each a cross-coupled NMOS switch pair to the stage input, a small long
PMOS switch pair to its output and an NMOS diode pair beside the PMOS pair. The lvt NMOS is
strongest at sf, where the PMOS is weakest, so each corner keeps one strong path to the
output, and the small PMOS leaks little at fs, where the clock is fastest.
``kick joint --kit sky130`` ran 528 candidates over six rings, four buffers and 22 switched
pumps, first at sf and fs and then at all five corners for the eight that came closest
(doc/joint_sky130.rst). It chose the sizes of the table above and a pump of three stages of
2 x 5 pF. The pump's switches are 8 x 10/0.5 NMOS and 1 x 3.36/2 PMOS, its diodes
8 x 10/0.5 NMOS, and the hold capacitor is 2 pF.

The table gives the chosen sizes at each corner at 200 mV. The model's figures and ngspice's
come from ``kick chain-accept --kit sky130``, which runs kick_ring driving kick_pump for 20 ms
with benches/pump.sp and reads ck over a late window of the charging, 6.6 to 13.2 ms. The
open-circuit output, the input current, the 400 mV figures and the figure that binds come
from the model in ``kick joint``, whose run ends at 15 ms.

.. list-table::
   :header-rows: 1

   * - corner
     - clock, model / ngspice
     - ck high, model / ngspice
     - ck low, model / ngspice
     - time to 0.45 V, model / ngspice
     - time to 0.52 V, model / ngspice
     - open circuit
     - input current
     - binds
   * - tt
     - 7.40 / 6.30 kHz
     - 0.199 / 0.199 V
     - 0.000 / -0.001 V
     - 3.89 / 3.48 ms
     - 5.05 / 4.65 ms
     - 0.719 V
     - 62 nA
     - open-circuit output
   * - ss
     - 1.41 / 1.25 kHz
     - 0.198 / 0.198 V
     - 0.000 / 0.000 V
     - 14.8 / 13.2 ms
     - not within 20 ms, VCP 0.512 V / 19.0 ms
     - 0.666 V
     - 12 nA
     - time to the trip
   * - ff
     - 24.5 / 20.3 kHz
     - 0.199 / 0.199 V
     - 0.001 / -0.001 V
     - 1.24 / 1.11 ms
     - 1.55 / 1.40 ms
     - 0.729 V
     - 358 nA
     - clock swing
   * - sf
     - 0.604 / 0.548 kHz
     - 0.189 / 0.191 V
     - 0.000 / 0.000 V
     - not within 20 ms / 18.5 ms
     - not within 20 ms, VCP 0.440 / 0.455 V
     - 0.529 V
     - 10 nA
     - time to the trip
   * - fs
     - 11.5 / 9.73 kHz
     - 0.198 / 0.198 V
     - 0.018 / 0.011 V
     - 7.72 / 5.41 ms
     - 9.76 / 7.00 ms
     - 0.660 V
     - 966 nA
     - clock swing

In ngspice VCP reaches 0.52 V within 15 ms at tt, ff and fs. At ss it takes 19.0 ms, and at
sf it ends at 0.455 V. The model's open-circuit output at sf, 0.529 V, is also below the
0.65 V that the detector's trip window needs. doc/joint_sky130.rst records three attempts at
those corners, all on the chain model.

At sf the ring runs at 0.6 kHz, so 15 ms hold only nine clock periods, and the buffer's PMOS
pull-up is at its weakest, so ck peaks at 0.189 V under the pump. The chosen pump alone on
that clock ends at 0.433 V after 15 ms, and it reaches 0.52 V after 12.9 ms on twice the
frequency. A ring with two or three pull-up fingers or a 0.5 um pull-down runs at 0.9 to
1.8 kHz at sf, but the same change speeds the fs clock to 13 to 19 kHz. There the buffer's
weak NMOS no longer pulls the flying capacitors low within a half period, and ck's swing at
fs stays between 0.13 and 0.87 of VIN on every one of the 440 candidates on a faster ring,
with 790 to 1200 nA drawn there. At ss the clock swings fully but runs at 1.4 kHz, and the pump alone ends at
0.492 V after 15 ms, so ss needs about twice its clock too, which the same trade at fs
prevents. Both corners stand in signoff/pending with these figures.

The model holds ck's high level within 7.9 mV of ngspice in all 20 cases, at 200 mV for the
chosen sizes and two neighbours (the buffer of 48 pull-up fingers, and 2 x 8 pF a stage) and
at 400 mV for the chosen sizes. Its time to 0.52 V agrees within 15 % at tt and ff, and its
final VCP at sf within 4.7 %. It misses the rest. At fs it is 34 to 47 % late, because the
ring model's fs clock runs 18 % fast, which leaves less of each half period for the charge
to cross the switches after the buffer's slow falling edge. With ngspice's 9.73 kHz clock
put into the model, the chosen sizes reach 0.52 V after 8.01 ms against 7.00 ms. At ss the
model ends at 0.511 to 0.516 V after 20 ms, where ngspice crosses 0.52 V after 18.2 to
19.2 ms. At 400 mV the ring model runs 13 to 35 % fast and the time misses by up to 26 %.
These misses are listed in signoff/pending.

At 400 mV the model's open-circuit output stays between 1.39 and 1.50 V, below the 1.8 V
rating of the devices on VCP. One microsecond after VCP crosses 0.52 V it has risen to 0.522
to 0.549 V, so a detector that turns VG on within 1 us of its trip holds VCP below 0.65 V
at every corner when the pulse starts. In ngspice VCP crosses 0.52 V after 26 us at ff to 226 us at sf.

The osc bench reads the clock earlier, from 2.2 to 6.6 ms, where the pump draws more charge
(section Osc bench). There the chain model is more pessimistic at fs than ngspice. It gives a
swing of 0.861 of VIN (doc/fault_prediction_sky130.rst, clean chain), where the osc bench on
the extracted layout reads 0.910 (doc/bench_steps_sky130.csv). The joint search held the swing
over the late window, where the model gives 0.900 at fs. This miss stands in signoff/pending.

Osc bench
---------

benches/osc.sp judges the clock under its real load. It steps vin from 0 to the corner's
supply, and ck and ckb drive a copy of kick_pump with the hold capacitor and the 10 pF gate
of the start-up switch on VCP, which starts from 0 V. signoff takes the copy from the pump's
schematic netlist through the include of signoff/startup_sky130.toml, because kick_pump has no
layout yet. The bench prints the peak-to-peak swing of ck as a share of VIN (meas MAX and MIN
on the simulator's own points), the clock frequency from the rising crossings of the swing's
middle, and the mean input current, which includes what the pump draws through its first
stage. oscillates is 1 when the swing is at least 0.90.

The window has to lie inside the pump's charging, so the run is counted in periods of the
slowest corner, sf, whose clock under the pump is 0.46 kHz after extraction. The bench lets
the ring start for one such period of 2.2 ms and reads the next two, from 2.2 to 6.6 ms at
200 mV. That is early in the charge, where the pump draws the most and the clock sags the
most. At fs ck's low level still falls from 18.8 mV in the first half of the window to
16.1 mV in the second, so a window of one period would read 0.897 there instead of 0.911.
Both figures are from single runs of the bench with ngspice on an extraction of the layout
before its output tiers were aligned. On the committed layout the full window reads 0.910,
with ck's low level at 16.1 mV (doc/bench_steps_sky130.csv).

signoff gives a deck its VIN but not its corner, and the clock moves by a factor of 40
between corners, so the bench finds its own time step. A probe run at 0.5 us, at 200 mV,
measures the period of ring node n0 up to its third rising edge. n0 is probed rather than
ck, because under the pump ck can sag so far that it never crosses half of VIN. The main run
then steps at a hundredth of that period, or at 1/440 of the sf period where the probe finds
no period. The lengths and steps follow VIN by the ring's period against VIN relative to
200 mV, taken between a subthreshold slope of 36 mV and the milder 60 mV that the ring shows
above 200 mV. The lengths take the slower of the two and the steps the faster. A dead ring
prints a swing under 0.1 of VIN and a frequency of 0, and never voids the run. A VIN that
is not above 0 V or a probe loop past its count ends the bench without figures.

benches/ring.sp is the ring alone with 1 pF on each phase. The ring sweep, the ratio search's
acceptance bisections and the ring model's benchmark run it. It stops at the sixth rising
edge of ck, reads the three whole periods after the first three, and caps its run at ten
periods of the sf clock, so a corner pays for its own six periods. The probe step is finer
than the SKY130 ring needs. Probes of 1 to 5 us stopped the SG13G2 ring with Timestep too
small at the inner node of a Schmitt stage, and 0.5 us runs it at every corner but ff,
where ngspice stops it at any step we tried. That miss is listed in signoff/pending.

The pump bench, benches/pump.sp, takes its step the same way as the osc bench, from n0,
with 100 points per period. It also prints the first crossing of a lower trip, 0.45 V, and
its VCP is the mean over the last period of the probed clock.

``make bench-steps`` runs each of the three benches with its own settings and with a step
ten times finer on the same netlist at every corner, the ring bench on the extracted
kick_ring with ten settling edges in its fine run, the osc bench on the extracted kick_ring
with the schematic kick_pump as signoff runs it, and the pump bench on the schematics. It
writes the figures of both to doc/bench_steps_sky130.csv. tests/test_bench_steps.py holds
every figure of the chosen settings to the fine run: the swing within 0.005 of VIN, the clock
and the times to both trips within 1 %, the input current within 2 %, and VCP and the clock
levels within 3 mV. Each tolerance is at most half of the error that it must catch: a swing
off by 0.02 of VIN, a clock or a time to a trip off by 5 %, and a final VCP off by 10 mV. In
the committed run, which took 1317 s with six workers, every figure lies inside its
tolerance. The closest are the time to 0.45 V at fs, 0.73 % off the fine run, the input
current of the ring bench at tt and 400 mV, 0.71 % off, and the ring bench's clock at sf and
400 mV, 0.66 % off. The osc bench's swing at fs lies 0.0011 from its fine run. One chosen run
of the osc bench took 44 to 164 s, and its fine runs 86 to 767 s, on a host busy with other
runs.

CI time
-------

.ci/run must end within 60 minutes on a two-core machine. We ran it on a clean clone of
commit 7ea528a with an empty HOME, held to two cores of an 8-core host with taskset, and
stamped each line of its output with the seconds since the start. It passed in 1985 s.
pytest wrote a JUnit report for the test times, which we asked for through PYTEST_ADDOPTS
from outside .ci/run. A test file's time is the sum of its tests on the one test process
that ran the file, and two such processes run side by side, so the files add up to more
than the wall time of make test. The osc bench's times are those of single ngspice runs,
from the files of each run folder, and signoff runs two of them side by side. The budget
column gives each stage about one and a half times what it took.

.. list-table::
   :header-rows: 1

   * - stage
     - seconds in the run
     - budget, seconds
   * - make: virtual environment, device tables, netlists and layout
     - 180
     - 270
   * - make test, whole, on two test processes
     - 480
     - 720
   * - tests/test_osc_bench.py
     - 360
     - 540
   * - tests/test_ring_acceptance.py
     - 136
     - 200
   * - tests/test_pump_bench.py
     - 105
     - 160
   * - tests/test_osc_signoff.py
     - 71
     - 110
   * - the other test files together
     - 260
     - 390
   * - signoff drc, lvs and pex
     - 8
     - 60
   * - osc bench at tt, ss, ff, sf and fs, 200 mV
     - 71, 51, 149, 75 and 63
     - 110, 80, 220, 110 and 100
   * - osc bench at tt, 120 mV
     - 50
     - 80
   * - mismatch run, 40 samples at tt, 39 to 71 s each
     - 1977
     - 2970
   * - signoff spec check, whole
     - 1238
     - 1860
   * - signoff faults, five entries
     - 86
     - 130
   * - whole run
     - 1985
     - 2980

The osc bench under the pump takes most of the run. Its 40 mismatch samples at tt cost
about 50 s each, against about 5 s with the earlier bench of 1 pF a phase, because the pump
adds its charging to the run and the tapered buffer has 656 fingers where the earlier one
had 119. Of that test file's 360 s, 270 s went to the dead even ring, which runs to the
bench's cap. It now takes the earlier design's buffer and ran in 46 s alone. The budgets
add up to about 50 minutes, which leaves about 10 minutes of CI's 60 for the detect, pulse
and supply benches and the chain's faults.

A second run in the same way at commit fecae44, after the output tiers were aligned, passed
in 2446 s. make took 174 s, the tests 407 s, signoff's spec check 1771 s and its faults 92 s.
The mismatch samples took 51 to 113 s each, 3001 s in all, against 1977 s in the first run on
the same host and the same two cores, so the spec check's time moves by about a third from
run to run. In that run the mismatch samples went 31 s past their budget, and every other
stage and the whole run stayed within theirs.

Layout
------

The layout is drawn by kumo_kick/layout/ on our own laygo2 technology. Every stage is a
column with its PMOS row over a band of met2 tracks and its NMOS row, between a vin
n-tap rail and a vss p-tap rail. The ring is folded in the order 0, 10, 1, 9, and so on,
so that no ring wire spans more than two stages. All 11 ring stages are the same placement,
and each device row ends in a shorted dummy at both sides.

The output stages are too long for one tier beside the ring, so the cell has three tiers.
The ring and b0 sit in the bottom tier. b2 and b3 each take a tier of
their own above it, each beside one half of b1, so the two clock phases see the same
placement, the same wiring and the same neighbours. Every other tier is flipped, so that
neighbouring tiers share a rail. The nets between tiers run on met1 wires at the cell's
left edge, and the rails of each supply are joined on met2 at its right edge. vin and vss
are labelled on the met1 rails of the bottom tier, ck and ckb on met2.

Results
-------

Figures from ``signoff run signoff/startup_sky130.toml --only spec`` and its drc, lvs and pex
groups on the layout built from designs/sky130.toml, with the osc bench under the pump on the
extracted kick_ring. DRC found no violation, LVS matched 777 devices and 4 ports, and
extraction found 1106 fF of wiring. The cell is 162.4 by 37.0 um, 6010 um2. The input current
includes what the pump draws from VIN over the window.

.. list-table::
   :header-rows: 1

   * - corner
     - swing, share of VIN
     - clock, kHz
     - input current, nA
   * - tt
     - 0.998
     - 5.31
     - 48.8
   * - ss
     - 0.989
     - 1.04
     - 9.1
   * - ff
     - 0.999
     - 17.4
     - 322.8
   * - sf
     - 0.959
     - 0.462
     - 6.4
   * - fs
     - 0.910
     - 8.13
     - 962.8

All 40 mismatch samples at tt oscillate, with swings from 0.996 to 1.000. At 120 mV and tt
the swing is 0.943 of VIN at 1.05 kHz, which meets the stretch row. fs binds, with 0.010 of
VIN to spare. There ck's low level stays 16 mV above ground at the end of the window and
19 mV above it in its first half (section Osc bench). The input current at fs, 963 nA over the window, is close
to the 1000 nA of the input-current row, which the supply bench will judge over the whole
start-up.
