kick_ring on SKY130
===================

kick_ring is the first cell of the start-up chain. It is an 11-stage ring oscillator
that runs directly from the harvester input and drives the two clock phases of the
Dickson pump. This page describes the circuit, its sizes, the bench that judges it and
the figures of its sign-off run.

Circuit
-------

Every ring stage is a P-side Schmitt stage. Two PMOS in series, pu and pd, pull the
output up, and one NMOS pulls it down. A feedback PMOS pf runs from the middle node of
the PMOS pair to vss and is gated by the output. While the output is low, pf holds the
middle node near ground, so pd sees a reversed gate-source voltage and leaks far less
into the output. At 200 mV every device works in weak inversion, and the ratio of lvt
PMOS to NMOS current on SKY130 moves by about 8000 times between sf and fs. The
feedback keeps the output low at fs, where the PMOS leaks most.

The buffer takes ring node n0 through a stage of ring size (b0) and two larger P-side
Schmitt stages, b1 driving ck and b2 driving ckb from ck. The buffer restores the
swing that the pump needs where a ring node falls short of a rail.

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

The sizes live in designs/sky130.toml, which the ring sweep first wrote (see
doc/ring_sweep_sky130.rst) and the ratio search of the sizing core may renew (see
doc/sizing.rst). Widths are per finger, in microns.

.. list-table::
   :header-rows: 1

   * - device
     - ring and b0
     - b1 and b2
   * - NMOS
     - 8 fingers of 5/1
     - 36 fingers of 5/0.5
   * - PMOS pu and pd, each
     - 1 finger of 3.36/0.5
     - 6 fingers of 3.36/0.5
   * - feedback PMOS pf
     - 1 finger of 3.36/0.5
     - 6 fingers of 3.36/0.5

Every PMOS is at least 3.36 um wide, eight times the width floor, so a PMOS cut to one
eighth still has a model. The design loader refuses a narrower one.

How the goals pull against each other
-------------------------------------

The ring sweep shows three trades. The PMOS length sets the sf clock against fs. At
0.35 um and 0.4 um the ring is dead at fs, where the lvt PMOS leaks through every stage,
and at 0.45 um the sf clock rises from 0.55 kHz to 0.91 kHz, but none of the three
buffers tried with that ring keeps both sf and fs at 0.90. The buffer ratio sets the sf
swing against the fs swing. More buffer NMOS pulls ck and ckb down at fs but leaks
against the weak PMOS at sf, and its larger gate loads b0, whose rising edge is slowest
at sf. The buffer's drive costs input current at fs, which is 188 nA for the chosen
buffer against 157 nA for one two thirds its size.

We chose the slower ring at 0.5 um because it is the only length in the sweep that
keeps 0.90 of VIN at every corner with margin. Its sf clock, 0.46 kHz after
extraction, is well below the 1.5 kHz at sf with which the pump probe of the tool notes
reached its first pulse in time. The ratio search of the sizing core looked for a faster
ring with full and P-side Schmitt buffers and found none in its grid that meets the pump
probe's clock floors with a swing of 0.92 at every corner, so these sizes stay. Sizing the
ring, its buffer and the pump together is the next step.

Buffer under the pump
---------------------

The pump is a heavy load on the buffer. Each flying capacitor passes the pumped charge on,
and the phase that drives it sources that charge through its pull-up while it is high. We
ran benches/osc_pump.sp, the osc bench with a copy of the committed pump, the hold
capacitor and the 10 pF gate on the clock, with ``signoff sim`` on the extracted layout. The
committed buffer then swings only 0.27 of VIN at sf, against 0.94 with 1 pF.

The chain model (kumo_kick/chain.py) runs one period of the ring node n0 from the ring model
and steps every buffer stage together with every pump node, so the clock levels are those
that the buffer holds while it sources the pumped charge. A Dickson pump's elements come
from its transfer tables. A switched pump's transistors join the buffer's circuit on the
device tables (doc/pump.rst, section on switched stages).

The NMOS-diode Dickson was too weak at ss, sf and fs, so the pump now takes three
complementary stages, each a cross-coupled NMOS switch pair to the stage input, a small long
PMOS switch pair to its output and an NMOS diode pair beside the PMOS pair. The lvt NMOS is
strongest at sf, where the PMOS is weakest, so each corner keeps one strong path to the
output, and the small PMOS leaks little at fs, where the clock is fastest.
``kick joint --kit sky130`` ran 528 candidates over six rings, four buffers and 22 switched
pumps, first at sf and fs and then at all five corners for the eight that came closest
(doc/joint_sky130.rst). It chose the ring of the earlier joint design, output stages of 108
NMOS fingers of 5/0.5 and 56 fingers each of pu, pd and pf of 3.36/0.5 behind a taper stage
of a third their size, and a pump of three stages of 2 x 5 pF. The pump's switches are
8 x 10/0.5 NMOS and 1 x 3.36/2 PMOS, its diodes 8 x 10/0.5 NMOS, and the hold capacitor is
2 pF. These sizes are in designs/sky130_joint.toml.

The table gives the chosen sizes at each corner at 200 mV. The model's figures and ngspice's
come from ``kick chain-accept --kit sky130``, which runs kick_ring driving kick_pump for 20 ms
with benches/pump.sp and reads ck over the osc bench's window from 6.6 to 13.2 ms. The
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

On the extracted layout of the earlier joint sizes, a Dickson pump of 8 x 3 pF behind a
buffer of 48 pull-up fingers, benches/osc_pump.sp gave a swing of 0.963 of VIN at sf and
0.946 at fs, with 853 nA of input current at fs, in ``signoff sim`` with kick_pump as a cell
without layout. With the step that the bench now takes from its probed
clock, one run took the times below, each on one core of a host whose 8 cores were all
busy with other runs. The length stays six periods of the sf clock at every corner, so the
fast corners pay for their many periods.

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - seconds
     - 121
     - 44
     - 528
     - 167
     - 294
   * - swing, share of VIN
     - 0.991
     - 0.988
     - 0.993
     - 0.963
     - 0.945

The five corners take about 1150 s of processor time and the 40 mismatch samples at tt
about 4800 s, so the spec check with this bench would take about 50 minutes on two cores.
That does not fit the budget of the section below, so designs/sky130.toml and signoff's osc
bench stay as they are, and both items stand in signoff/pending.

Osc bench
---------

benches/osc.sp steps vin from 0 to the corner's supply and loads each clock phase with
1 pF, which stands for the pump's pumped charge and the bottom plates of its flying
capacitors. signoff gives a deck its VIN but not its corner, and the clock moves by a
factor of 40 between corners, so the bench finds its own time step. A probe run at a
coarse step, 0.5 us at 200 mV, stops at the third rising crossing of half of VIN on ck
and takes the clock period from its first and third crossings. The main run takes a
step of 1/400 of that period and stops at its sixth rising crossing. Crossings count
only once VIN has finished its 10 us ramp. The first three settle the ring, and the
figures are read over the three whole periods after them: the peak-to-peak swing of ck
as a share of VIN with meas MAX and MIN on the simulator's own points, the frequency
from the crossings that bound the window, and the mean input current with meas AVG.
oscillates is 1 when the swing is at least 0.90.

Both runs stop from the control script at their edges, so a corner pays for its own
six periods and not for the slowest corner's. The cap on both runs is ten periods of
the sf clock at 200 mV. A ring that gives no such edges before the cap, or swings less
than 0.1 of VIN, is read over the late half of its run with a frequency of 0, so a dead
ring prints a failing swing and never voids the run. The cap and the probe step follow
VIN by the ring's period against VIN relative to 200 mV, taken between a subthreshold
slope of 36 mV and the milder 60 mV that the ring shows above 200 mV. The cap takes the
slower of the two and the probe step the faster, so the 400 mV clock, 30 to 50 times
faster than at 200 mV, is sampled at least as finely as the 200 mV one. A VIN that is
not above 0 V, a transient that ngspice gives up, or a loop that passes its count of
edges ends the bench without figures, so the run fails instead of printing a number.

The probe step is finer than the SKY130 ring needs. Probes of 1 to 5 us stopped the
SG13G2 ring with Timestep too small at the inner node of a Schmitt stage, and 0.5 us
runs it at every corner but ff, where ngspice stops it at any step we tried. That miss
is listed in signoff/pending.

The bench with the pump as its load, benches/osc_pump.sp, and the pump bench,
benches/pump.sp, take their step the same way, from ring node n0, which crosses half of
VIN even where ck sags under the pump. Their probe also steps at 0.5 us at 200 mV. Their
length stays counted in periods of the sf clock, because their window has to lie inside
the pump's charging. They take 100 points per period. The pump bench also prints the first
crossing of a lower trip, 0.45 V, and its VCP is the mean over the last period of the
probed clock.

``make bench-steps`` runs each of the three benches with its own settings and with a
step ten times finer on the same netlist at every corner, the osc bench on the
extracted kick_ring and with ten settling edges in its fine run, and writes the figures
of both to doc/bench_steps_sky130.csv. tests/test_bench_steps.py holds every figure of
the chosen settings to the fine run: the swing within 0.005 of VIN, the clock and the
times to both trips within 1 %, the input current within 2 %, and VCP and the clock levels
within 3 mV. Each tolerance is at most half of the error that it must catch: a swing off
by 0.02 of VIN, a clock or a time to a trip off by 5 %, and a final VCP off by 10 mV. The
benches with the pump run on the complementary joint sizes. In the committed run every
figure lies inside its tolerance. The closest are the clock at sf and 400 mV, 0.81 % off
the fine run, the time to 0.45 V at fs, 0.73 % off, and the input current under the pump
at tt, 0.68 % off. The fine runs took 55 s to 71 minutes each, the osc bench under the pump
at ff the longest, on a host busy with other runs.

CI time
-------

.ci/run must end within 60 minutes on a two-core machine. We ran it on a clean clone of
commit c4db764 with an empty HOME, held to two cores of an 8-core host with taskset, and
stamped each line of its output with the seconds since the start. It passed in 531 s.
pytest wrote a JUnit report for the test times, which we asked for through PYTEST_ADDOPTS
from outside .ci/run. A test file's time is the sum of its
tests on the one test process that ran the file, and two such processes run side by
side, so the files add up to more than the wall time of make test. The osc bench's
times are those of single ngspice runs, from the files of each run folder, and signoff
runs two of them side by side. The budget column gives each stage about twice what it
took.

.. list-table::
   :header-rows: 1

   * - stage
     - seconds in the run
     - budget, seconds
   * - make: virtual environment, device tables, netlists and layout
     - 121
     - 240
   * - make test, whole, on two test processes
     - 228
     - 480
   * - tests/test_ring_acceptance.py
     - 106
     - 180
   * - tests/test_osc_bench.py
     - 83
     - 150
   * - tests/test_pump_acceptance.py
     - 50
     - 90
   * - tests/test_faults.py
     - 43
     - 90
   * - tests/test_pump_bench.py
     - 40
     - 80
   * - tests/test_bisect.py
     - 32
     - 60
   * - the other test files together
     - 89
     - 150
   * - signoff drc, lvs and pex
     - 6
     - 60
   * - osc bench at tt, 200 mV
     - 5
     - 15
   * - osc bench at ss, 200 mV
     - 12
     - 30
   * - osc bench at ff, 200 mV
     - 4
     - 15
   * - osc bench at sf, 200 mV
     - 13
     - 30
   * - osc bench at fs, 200 mV
     - 5
     - 15
   * - osc bench at tt, 120 mV
     - 5
     - 15
   * - mismatch run, 40 samples at tt
     - 196
     - 360
   * - signoff spec check, whole
     - 124
     - 300
   * - signoff faults, four entries
     - 58
     - 180
   * - whole run
     - 531
     - 1260

The budgets add up to 21 minutes. Earlier CI hosts ran the same steps up to 1.8 times
slower than this one, so we keep today's stages within 30 minutes, and the other 30
minutes of CI's 60 are held for the benches still to come: the detect, pulse and supply
benches at five corners, the 400 mV row, the osc bench under the pump with its mismatch
samples, and the chain's faults. The osc bench under the pump does not fit that share yet
(see Buffer under the pump).

A run in the same way at commit bb97cdf, with the switched pump stages, took 780 s. make took
155 s, of which the device tables took 114 s, now with ten body biases. The tests took 380 s,
signoff's spec check 154 s and its faults, now five entries, 86 s. That run failed only in
the bench-step test, whose file was renewed afterwards. One file went past its budget. The
SG13G2 chain in tests/test_pump_bench.py now runs to its end instead of stopping early, and
took 131 s of the file's 200 s, so it now runs one sf period, 51 s on one core.

On the same host, held to two cores in the same way, the steps of .ci/run took 2349 s at
commit a24e8c8, before these changes: make 129 s, the tests 996 s in one process, and
signoff 1224 s, of which the spec check took 1012 s and the faults 211 s. Four changes
make the difference. The osc bench runs its own corner's six periods with a step from its
probed clock, instead of 13.2 ms at 0.5 us at every corner. The ring model runs a design's
corners side by side and builds each corner's tables once, and the pump model steps its
nodes on plain lists. Together with SG13G2 fault tests that run the patched model at sf
alone, where the fault bites or its miss is measured, that took the three test files that
run the two models (the faults and the ring and pump acceptance) from 649 s to 199 s. The
tests run in one process per core.

Layout
------

The layout is drawn by kumo_kick/layout/ on our own laygo2 technology. Every stage is a
column with its PMOS row over a band of met2 tracks and its NMOS row, between a vin
n-tap rail and a vss p-tap rail. The ring is folded in the order 0, 10, 1, 9, and so on,
so that no ring wire spans more than two stages, and the buffer sits left of stage 0.
All 11 ring stages are the same placement, and each device row ends in a shorted dummy
at both sides. vin and vss are labelled on the met1 rails, ck and ckb on met2.

Results
-------

Figures from ``signoff run signoff/startup_sky130.toml`` on the layout built from the
committed design file, with the earlier osc bench of 13.2 ms at a 0.5 us step. The run in
.ci/run at commit c4db764, with the bench that probes its own step, gave the same swings to
the two decimals shown: 1.017, 1.013, 1.009, 0.935 and 0.985 at tt, ss, ff, sf and fs, 40
of 40 samples oscillating, and 0.967 at 120 mV. DRC found no violation, LVS matched 240 devices and 4 ports, and
extraction found 425 fF of wiring. The cell is 190.2 by 12.4 um, 2360 um2.

.. list-table::
   :header-rows: 1

   * - corner
     - swing, share of VIN
     - clock, kHz
     - input current, nA
   * - tt
     - 1.02
     - 5.30
     - 13.4
   * - ss
     - 1.01
     - 1.03
     - 2.1
   * - ff
     - 1.01
     - 17.4
     - 76.9
   * - sf
     - 0.94
     - 0.46
     - 1.3
   * - fs
     - 0.99
     - 8.11
     - 186.4

All 40 mismatch samples at tt oscillate, with swings from 1.015 to 1.019. At 120 mV and
tt the swing is 0.97 of VIN at 1.05 kHz, which meets the stretch row. A swing a little
above 1 means that ck overshoots the rails on its edges.
