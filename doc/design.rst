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
node n0. b1 drives b2, which drives ck, and b3 drives ckb from ck. The output stages carry
the pumped charge, so they are the largest devices of the cell, and b1 keeps the load on b0
small. b2 is larger than b3, because ck carries b3's gates as well as the pump.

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

The sizes live in designs/sky130.toml. The ring, b1 and the pump are those that the joint
search of the ring, its buffer and the pump chose (doc/joint_sky130.rst), and
``kick joint --kit sky130`` writes its own pick to designs/sky130_joint.toml. The output
stages b2 and b3 were then sized in ngspice, so that every clock cycle swings at least 0.90 of
VIN at fs while the input current at 400 mV rises by less than a tenth over the joint pick's
(section Output stages at fs). Widths are per finger, in microns.

.. list-table::
   :header-rows: 1

   * - device
     - ring and b0
     - b1
     - b2, driving ck
     - b3, driving ckb
   * - NMOS
     - 8 fingers of 5/1
     - 36 fingers of 5/0.5
     - 150 fingers of 5/0.5
     - 130 fingers of 5/0.5
   * - PMOS pu and pd, each
     - 1 finger of 3.36/0.5
     - 19 fingers of 3.36/0.5
     - 56 fingers of 3.36/0.5
     - 44 fingers of 3.36/0.5
   * - feedback PMOS pf
     - 1 finger of 3.36/0.5
     - 19 fingers of 3.36/0.5
     - 56 fingers of 3.36/0.5
     - 44 fingers of 3.36/0.5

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
(doc/joint_sky130.rst). It chose the ring and b1 of the table above, output stages of 108 NMOS
and 56 PMOS fingers each, and a pump of three stages of 2 x 5 pF. The pump's switches are
8 x 10/0.5 NMOS and 1 x 3.36/2 PMOS, its diodes 8 x 10/0.5 NMOS, and the hold capacitor is
2 pF. The output stages were then sized apart in ngspice (section Output stages at fs).

The table gives designs/sky130.toml at each corner at 200 mV. The model's figures and
ngspice's come from ``kick chain-accept --kit sky130``, which runs kick_ring driving kick_pump
for 20 ms with benches/pump.sp and reads ck over a late window of the charging, 6.6 to
13.2 ms. The open-circuit output, the input current and the figure that binds come from the
chain model as ``kick joint`` evaluates a candidate (kumo_kick.joint.evaluate_corner), run on
designs/sky130.toml, whose run ends at 15 ms.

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
     - 0.000 / -0.002 V
     - 3.83 / 3.43 ms
     - 4.99 / 4.59 ms
     - 0.719 V
     - 62 nA
     - open-circuit output
   * - ss
     - 1.41 / 1.25 kHz
     - 0.198 / 0.198 V
     - 0.000 / 0.000 V
     - 14.8 / 13.2 ms
     - not within 20 ms, VCP 0.511 V / 19.1 ms
     - 0.665 V
     - 12 nA
     - time to the trip
   * - ff
     - 24.5 / 20.3 kHz
     - 0.199 / 0.199 V
     - 0.000 / -0.001 V
     - 1.19 / 1.07 ms
     - 1.49 / 1.36 ms
     - 0.731 V
     - 348 nA
     - clock swing
   * - sf
     - 0.604 / 0.548 kHz
     - 0.186 / 0.188 V
     - 0.000 / 0.000 V
     - not within 20 ms / 19.4 ms
     - not within 20 ms, VCP 0.428 / 0.445 V
     - 0.521 V
     - 10 nA
     - time to the trip
   * - fs
     - 11.5 / 9.73 kHz
     - 0.197 / 0.198 V
     - 0.008 / 0.006 V
     - 5.50 / 4.12 ms
     - 6.97 / 5.35 ms
     - 0.682 V
     - 909 nA
     - open-circuit output

In ngspice VCP reaches 0.52 V within 15 ms at tt, ff and fs. At ss it takes 19.1 ms, and at
sf it ends at 0.445 V. The model's open-circuit output at sf, 0.521 V, is also below the
0.65 V that the detector's trip window needs. doc/joint_sky130.rst records three attempts at
those corners, all on the chain model and the joint search's pick.

At sf the ring runs at 0.6 kHz, so 15 ms hold only nine clock periods, and the buffer's PMOS
pull-up is at its weakest, so ck peaks at 0.186 V under the pump in the model. On ideal
clocks with the swing that the pick's buffer holds there, the chosen pump ends at 0.433 V
after 15 ms at 0.604 kHz, and it reaches 0.52 V after 12.9 ms on twice the frequency
(doc/joint_sky130.rst, third attempt). A ring with two or three pull-up fingers or a 0.5 um
pull-down runs at 0.9 to 1.8 kHz at sf, but the same change speeds the fs clock to 13 to
19 kHz. There the buffer's weak NMOS no longer pulls the flying capacitors low within a half
period, and ck's swing at fs stays between 0.13 and 0.87 of VIN on every one of the 440
candidates on a faster ring, with 790 to 1200 nA drawn there. At ss the clock swings fully
but runs at 1.4 kHz, and the pump alone ends at 0.492 V after 15 ms, so ss needs about twice
its clock too, which the same trade at fs prevents. Both corners stand in signoff/pending with
these figures.

The model holds ck's high level within 8.2 mV of ngspice in all 20 cases, at 200 mV for the
chosen sizes and two neighbours (the joint search's pick, and 2 x 8 pF a stage) and at 400 mV
for the chosen sizes. Its time to 0.52 V agrees within 15 % at tt and ff, and its final VCP at
sf within 5.4 %. It misses the rest. At fs it is 30 to 40 % late, because the ring model's fs
clock runs 18 % fast (11.5 against 9.73 kHz), which leaves less of each half period for the
charge to cross the switches after the buffer's slow falling edge. At ss the model ends at
0.511 to 0.516 V after 20 ms, where ngspice crosses 0.52 V after 18.3 to 19.1 ms. At 400 mV
the ring model runs 14 to 35 % fast, the time misses by up to 26 %, and ck's low level
misses by 11.1 and 12.7 mV at tt and ss. These misses are listed in signoff/pending.

At 400 mV the model's open-circuit output stays between 1.39 and 1.50 V, below the 1.8 V
rating of the devices on VCP. One microsecond after VCP crosses 0.52 V it has risen to 0.522
to 0.549 V, so a detector that turns VG on within 1 us of its trip holds VCP below 0.65 V
at every corner when the pulse starts. In ngspice VCP crosses 0.52 V after 25 us at ff to
226 us at sf.

The osc bench reads the least swing of any single cycle from the third cycle until VCP
reaches 0.52 V (section Osc bench). There the chain model is more pessimistic at fs than
ngspice. It gives a least swing of 0.858 of VIN (doc/fault_prediction_sky130.rst, clean
chain), where the osc bench on the extracted layout reads 0.921 (section Results). The joint
search held the swing over the late window, where the model gives 0.948 at fs. This miss
stands in signoff/pending.

Output stages at fs
-------------------

At fs the lvt NMOS is the weak device. A 5/0.5 um finger carries about 0.28 nA at 200 mV,
while a finger of the buffer's PMOS leaks about 7 nA. Each falling edge of ck and ckb is
therefore a slow discharge through the output stage's NMOS, which takes most of the half
period. The pump adds to it. While a phase falls, the pump's input switches recharge the
nodes on that phase's flying capacitors, and about 10 nA flows back into the phase during the
fall, most while VCP is still low. The lowest level of each cycle then rises to 15 to 30 mV
early in the charge. ck falls more slowly than ckb, because it also carries b3's gates.

More NMOS in both output stages helps little, because b3's larger gate slows ck by about as
much as its own NMOS speeds ckb. b2 therefore takes more NMOS than b3. A stronger b2 also
starts ck's rise later, since its PMOS must overcome the NMOS while b1 slowly pulls nt down,
which gives ck more of each period low and ckb less, so the two stages are set together. b1
keeps its 36 NMOS fingers, because a stronger b1 pull-down starts ck's rise earlier. A P-side
Schmitt stage leaks through pu or pf in either state, so each output PMOS finger costs about
7 nA at fs. b3 has 44 PMOS fingers, because ckb keeps its high level at sf with fewer than ck,
and the saving pays for the added NMOS at 200 mV.

Every added NMOS finger also adds gate charge and through-current in each clock period. At
400 mV the clock runs about 30 times faster than at 200 mV, and the input current there
already exceeds the 1000 nA of the input-current row (signoff/pending), so we give the output
stages no more NMOS than holds the fs swing with a little margin, and keep the input current
at 400 mV within a tenth of the joint pick's. The first table gives the sizes that we ran on
the schematic kick_ring. The swing and the current at 200 mV are the osc bench's. The current
at 400 mV is the mean over the first 0.5 ms of kick_ring driving kick_pump with only 2 pF on
VCP, after VIN steps from 0 V to 400 mV in 1 us, so that the pump has charged and the clock
runs at its own rate for most of the time. signoff does not run this mean, so we held it at
one point against the osc bench. At fs and 200 mV on the extracted layouts it gives 950 and
895 nA for the joint pick and designs/sky130.toml, where the osc bench reads 962 and 905 nA.

.. list-table::
   :header-rows: 1

   * - b2 NMOS
     - b3 NMOS
     - b3 PMOS
     - least cycle swing at fs
     - input current at fs, 200 mV
     - input current at 400 mV, tt, ss and ff
     - change against the joint pick
   * - 108
     - 108
     - 56
     - 0.841
     - 962 nA
     - 1485, 385 and 4924 nA
     - joint pick
   * - 140
     - 120
     - 48
     - 0.905
     - 926 nA
     - 1565, 406 and 5141 nA
     - +5.4, +5.7 and +4.4 %
   * - 150
     - 130
     - 44
     - 0.913
     - 905 nA
     - 1524, 412 and 5181 nA
     - +2.6, +7.2 and +5.2 %
   * - 160
     - 140
     - 44
     - 0.920
     - 909 nA
     - 1588, 418 and 5220 nA
     - +6.9, +8.6 and +6.0 %
   * - 160
     - 130
     - 44
     - 0.922
     - 907 nA
     - 1600, 414 and 5356 nA
     - +7.7, +7.6 and +8.8 %
   * - 170
     - 150
     - 44
     - 0.926
     - 912 nA
     - 1715, 428 and 5370 nA
     - +15.5, +11.4 and +9.1 %

designs/sky130.toml takes 150 and 130 NMOS fingers with 44 PMOS fingers in b3. Of the sizes
that hold the fs swing, it draws the least current at fs and at tt and 400 mV. The larger
stages gain less than 0.01 of VIN at fs, and 170 and 150 fingers raise the 400 mV current by
more than a tenth.

The second table gives both designs on their extracted layouts, with the osc bench at 200 mV
and 27 C, the mean current of the first table at 400 mV and at 85 C with 200 mV, and the ring
bench (ring alone, 1 pF on each phase) at 400 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - joint pick
     - designs/sky130.toml
     - change
   * - least cycle swing at tt, ss, ff, sf and fs
     - 0.986, 0.988, 0.978, 0.957 and 0.854
     - 0.990, 0.990, 0.985, 0.946 and 0.921
     -
   * - VCP after 20 ms at ss and sf
     - 0.515 and 0.442 V
     - 0.515 and 0.431 V
     - -0.2 and -2.4 %
   * - input current at fs
     - 962 nA
     - 905 nA
     - -5.9 %
   * - mean current at 400 mV, tt, ss and ff
     - 1419, 385 and 4651 nA
     - 1519, 409 and 4879 nA
     - +7.0, +6.4 and +4.9 %
   * - mean current at 85 C, tt, ss and ff
     - 903, 195 and 4484 nA
     - 869, 193 and 4229 nA
     - -3.8, -1.3 and -5.7 %
   * - ring bench at 400 mV, tt, ss and ff
     - 1256, 265 and 4456 nA
     - 1342, 284 and 4696 nA
     - +6.9, +7.5 and +5.4 %

The osc bench's own current at 400 mV, the figure that signoff/pending lists, is read over
its short reading of a few cycles after the start and rises by 1.1 to 5.1 % at tt, ss and ff.
At fs and 85 C designs/sky130.toml swings 0.647 of VIN against 0.441 for the joint pick, and
at sf and -20 C VCP ends at 0.039 V against 0.042 V, 9.4 % lower. Both stand in
signoff/pending.

Osc bench
---------

benches/osc.sp judges the clock under its real load. It steps vin from 0 to the corner's
supply, and ck and ckb drive a copy of kick_pump with the hold capacitor and the 10 pF gate
of the start-up switch on VCP, which starts from 0 V. signoff takes the copy from the pump's
schematic netlist through the include of signoff/startup_sky130.toml, because kick_pump has no
layout yet.

The swing grows while the pump charges, because the pump draws the most charge from the clock
while VCP is low. The highest and lowest levels over a window would therefore pair the best
high with the best low and hide the weak cycles. The bench reads each phase's peak-to-peak
swing over every single cycle instead, on the simulator's own points, and prints the least of
them over both phases as swing_frac, a share of VIN. A cycle runs from one rising crossing of
ring node n0 through half of VIN to the next. n0 cuts the cycles rather than ck, because under
the pump a phase can sag so far that it never crosses half of VIN. A crossing counts only once
n0 has fallen below a quarter of VIN since the last one, so that a slow edge of n0 that wavers
about half of VIN starts one cycle and not two. The reading starts at the
third crossing after the VIN ramp and ends where VCP first passes 0.52 V, which stops the run,
or at a cap of 20 ms, the limit on the first pulse. In the chain each pulse shares the hold
capacitor's charge with the gate, and the pump charges VCP again from about a sixth of the
trip, so the charge from 0 V covers every load that the clock meets there. A ring that stalls
leaves a tail longer than its longest cycle, and the swing over the last such length counts
as one more cycle. A run without a whole cycle to read prints a swing and a frequency of 0.

The bench also prints the clock frequency from n0's crossings over the cycles that it reads,
the mean input current over them, which includes what the pump draws through its first stage,
and the cycle count, the reading's start and stop and VCP at the stop. oscillates is 1 when
the swing is at least 0.90.

signoff gives a deck its VIN but not its corner, and the clock moves by a factor of 40
between corners, so the bench finds its own time step. A probe run at 0.5 us, at 200 mV,
measures the period of ring node n0 up to its third rising edge. The main run then steps at a
hundredth of that period, or at 1/440 of the sf period of 2.2 ms where the probe finds no
period. The cap and the steps follow VIN by the ring's period against VIN relative to 200 mV,
taken between a subthreshold slope of 36 mV and the milder 60 mV that the ring shows above
200 mV. The cap takes the slower of the two and the steps the faster. A dead ring prints a
swing of 0 and never voids the run. A VIN that is not above 0 V or a probe loop past its
count ends the bench without figures.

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
off by 0.02 of VIN, a clock or a time to a trip off by 5 %, and a final VCP off by 10 mV. Each
case in the file carries a hash of its schematic and its bench deck, so a changed design or a
changed bench calls for a new run. In the committed run every figure lies inside its
tolerance. It took 3789 s with three workers on a host busy with other runs, and it took the
runs of unchanged decks from the folders of an earlier run, in which the host stopped one
ngspice run when it ran out of memory. The closest are the ring bench's clock at sf and at ss,
both at 400 mV, 0.74 % and 0.41 % off the fine run, and the clock of the osc and pump benches
at fs, 0.35 % off. The osc
bench's swing at fs lies 0.0007 from its fine run. One chosen run of the osc bench took 46 to
118 s, and its fine runs 154 to 875 s.

CI time
-------

.ci/run must end within 60 minutes on a two-core machine. We ran it on a clean clone of
commit bf6be74 with an empty HOME, held to two cores of an 8-core host with taskset, and
stamped each line of its output with the seconds since the start. It passed in 1985 s, with
SIGNOFF OPEN and only pending rows failing. The osc bench's times are those of single ngspice
runs, from the files of each run folder, and signoff runs two of them side by side. The budget
column gives each stage about one and a half times what it took.

.. list-table::
   :header-rows: 1

   * - stage
     - seconds in the run
     - budget, seconds
   * - make: virtual environment, device tables, netlists and layout
     - 182
     - 270
   * - make test, whole, on two test processes
     - 368
     - 550
   * - signoff drc, lvs and pex
     - 7
     - 60
   * - osc bench at tt, ss, ff, sf and fs, 200 mV
     - 43, 81, 45, 86 and 66
     - 70, 120, 70, 130 and 100
   * - osc bench at tt, 120 mV
     - 148
     - 220
   * - mismatch run, 40 samples at tt, 37 to 91 s each
     - 2094
     - 3140
   * - signoff spec check, whole
     - 1341
     - 2010
   * - signoff faults, five entries
     - 89
     - 130
   * - whole run
     - 1985
     - 2980

The osc bench under the pump takes most of the run. It stops where VCP reaches 0.52 V, after
about 5 ms at tt, which sets the length of each mismatch sample. At ss and sf VCP does not reach 0.52 V, and the run goes on to its cap of 20 ms, and
at 120 mV the cap is 110 ms, so those runs take longer than at tt. The slowest tests were the
even ring that latches, 69 s, the ring acceptance on SG13G2, 64 s, and the comparison of our
bench-step run with ``signoff sim`` at fs, 58 s. The budgets of make, the tests, the drc, lvs
and pex groups, the spec check and the faults add up to about 50 minutes, which leaves about
10 minutes of CI's 60 for the detect, pulse and supply benches and the chain's faults.

Layout
------

The layout is drawn by kumo_kick/layout/ on our own laygo2 technology. Every stage is a
column with its PMOS row over a band of met2 tracks and its NMOS row, between a vin
n-tap rail and a vss p-tap rail. The ring is folded in the order 0, 10, 1, 9, and so on,
so that no ring wire spans more than two stages. All 11 ring stages are the same placement,
and each device row ends in a shorted dummy at both sides.

The output stages are too long for one tier beside the ring, so the cell has three tiers.
The ring and b0 sit in the bottom tier. b2 and b3 each take a tier of
their own above it, each beside one half of b1, and both output stages start at the same x.
b3 has fewer fingers than b2, so its rows end sooner. Every other tier is flipped, so that
neighbouring tiers share a rail. The nets between tiers run on met1 wires at the cell's
left edge, and the rails of each supply are joined on met2 at its right edge. vin and vss
are labelled on the met1 rails of the bottom tier, ck and ckb on met2.

Results
-------

Figures from ``signoff run signoff/startup_sky130.toml --only spec`` and its drc, lvs and pex
groups on the layout built from designs/sky130.toml, with the osc bench under the pump on the
extracted kick_ring. DRC found no violation, LVS matched 805 devices and 4 ports, and
extraction found 1118 fF of wiring. The cell is 162.4 by 37.0 um, 6010 um2. The swing is the
least over single cycles (section Osc bench). The input current is the mean over the cycles
that the bench reads and includes what the pump draws from VIN. At ss and sf VCP does not reach
0.52 V, so the bench reads to its cap of 20 ms.

.. list-table::
   :header-rows: 1

   * - corner
     - least cycle swing, share of VIN
     - clock, kHz
     - input current, nA
     - end of the reading
   * - tt
     - 0.990
     - 5.31
     - 51.4
     - 4.85 ms
   * - ss
     - 0.990
     - 1.04
     - 7.9
     - 20 ms, VCP 0.515 V
   * - ff
     - 0.985
     - 17.4
     - 331.3
     - 1.43 ms
   * - sf
     - 0.946
     - 0.460
     - 5.9
     - 20 ms, VCP 0.431 V
   * - fs
     - 0.921
     - 8.13
     - 905.0
     - 5.49 ms

fs binds, with 0.021 of VIN to spare, and sf follows at 0.046. At 120 mV and tt the least
cycle swings 0.933 of VIN at 1.05 kHz, which meets the stretch row. 39 of the 40 mismatch
samples at tt swing 0.989 to 0.992 of VIN, and the yield of 0.975 meets the osc_yield row.
Sample 2 reads 0.056. In that sample the ring starts with more than one pulse running round
it, at periods of 46 to 69 us, for the first 0.28 ms. The buffer passes that clock only in
part, so in the third cycle ckb stays near VIN and ck rises only to 0.11 V. The ring then
settles at its own period of 185 us and ck swings fully. This sample stands in
signoff/pending.

Outside the specification's count we also ran 40 samples at fs and at sf with
``signoff sim signoff/startup_sky130.toml osc --corner fs --samples 40`` and the same at sf.
At fs 35 samples swing 0.907 to 0.930 of VIN, and 5 swing 0.862 to 0.893, because ck's low
level stays at 24 to 26 mV through the first cycles while VCP is still low. All 40 draw 895 to
939 nA. At sf 39 swing 0.925 to 0.957, and sample 18 reads 0.894, because the weak PMOS
pull-up of b2 holds ck's high level at 0.179 to 0.183 V through the whole 20 ms under the
pump. Both stand in signoff/pending. The input current at fs, 905 nA over the reading, is
95 nA below the 1000 nA of the input-current row, which the supply bench will judge over the
whole start-up.
