Sizing core: device tables, ring model and ratio search
=======================================================

The sizing core turns device tables from ngspice into the sizes of the start-up chain.
This page covers its first half on SKY130 and SG13G2: the tables, the model of the ring
oscillator that runs on them, the search that chooses the ring's sizes, and how the model
holds against ngspice. The pump model, its acceptance and the pump sizes are in
doc/pump.rst. The joint sizing of ring, buffer and pump comes next.

Device tables
-------------

kumo_kick/tables.py runs one ngspice process per kit, corner and temperature. It loads
the models once and sweeps VGS from -0.30 to 0.80 V in 20 mV steps and VDS from 0 to
0.70 V in 10 mV steps, at source-to-body reverse biases from 0 to 0.6 V in 0.1 V steps,
for both device kinds at every table length. Each device is one finger at the kit's table
width (5 um NMOS and 3.36 um PMOS on SKY130, 2 um NMOS and 4 um PMOS on SG13G2), and a
wider device is a count of such fingers, as the netlists draw it. The tables hold the
drain current, gm, gds, gm/ID, and three capacitances from the models' operating point.
The gate and drain capacitances add the overlap and the drain junction to the models'
intrinsic values, and the third is the coupling between gate and drain. `make` builds
the tables at 27 C into build/tables/.

A Device interpolates the logarithm of the current, less the weak-inversion VDS factor
1 - exp(-VDS/Vt), trilinearly on the grid, so the current stays exact at VDS = 0 and
smooth in weak inversion. A reversed device swaps its drain and source. The table test
compares one entry per device and kit with a separate ngspice operating-point run, and
they agree within 0.001 %. A missing, garbled, truncated or incomplete table is an error.

Ring model
----------

kumo_kick/ring.py reads the stages of a rendered kick_ring netlist, merges the fingers of
each part, and merges a series stack of equal devices on one gate into one stacked
device. The stack's current is solved once on the table's own grid with its inner nodes
free, so the body effect of its upper devices is kept. kumo_kick/circuit.py solves the
node equations of a stage on the tables, for a batch of operating points at once, with a
damped Newton method and a pseudo-transient fallback where Newton cycles in a hysteresis
loop.

At each supply the model finds three things.

1. The ring's equilibrium, where a stage's output equals its input, and the stage's gain
   there. The ring starts when the gain exceeds 1/cos(pi/11), about 1.04, or where the
   slope is positive, which is the middle branch of a Schmitt stage's hysteresis.
2. The low and high levels of the ring nodes, as the outer two-cycle of the stage's
   transfer, iterated from 0 V.
3. The levels of ck, carried from the ring levels through b0, b1 and b2.

The minimum supply of a corner is the lowest VIN from which, up to 200 mV, the ring
starts and ck swings at least 0.90 of VIN. The model scans VIN from 30 to 400 mV in 5 mV
steps and refines the crossing six times, to about 0.1 mV. A corner where the ring never
passes has an infinite minimum supply.

The clock frequency, the swing at a given supply and the input current come from a
backward-Euler run of the whole cell on the same tables, with the ring bench's 1 pF on
each clock phase. It starts from alternate levels on the ring and runs five rising edges of
ck, and the last three periods give the frequency, the swing and the mean current. Each device's
capacitances are taken at half the supply, with the gate-drain coupling as an off-diagonal
term. A DC transfer cannot see a buffer that is too weak for its load and swings short at
a fast corner, and this run can, so the search holds the timed swing as well.

The corners of one design make their timed runs side by side, one round of each corner's
bisection at a time, and each run is solved as it would be alone. The refinement of the static
minimum supply judges in one batch all 63 supplies that its six halvings could try, and then
walks them. Each corner's device tables, with any stack solved on them, are built once per
process. With these the minimum supplies of the acceptance designs on both kits are the same as
before to the last digit.

Ratio search
------------

kumo_kick/search.py walks a grid of ring stages on each kit: the stage type (plain
inverter or P-side Schmitt), the width ratio by finger counts, both lengths, and on SG13G2
the NMOS stack. Each ring first gets a buffer of its own stage type three times its size
(twice on SG13G2). The search predicts every ring's minimum supply at the five corners,
and times the rings in order of their greatest minimum supply until four meet the clock
floors, the input current and the area. It then tries every buffer variant of those four
rings (plain, P-side and full Schmitt stages, three scales, three NMOS-to-PMOS ratios) and
keeps the candidate with the least greatest minimum supply that meets every constraint,
now with the timed swing too. The committed design file is rewritten only where the
chosen candidate beats it: where the committed ring misses a constraint and the chosen one
meets them all, or where both meet them and the chosen one's worst minimum supply is lower.

The constraints at 200 mV are these.

.. list-table::
   :header-rows: 1

   * - constraint
     - value
     - where it comes from
   * - clock floor, SKY130
     - 1.5 kHz at tt, ff, sf and fs, 2.8 kHz at ss
     - the pump probe of the tool notes, whose 8 x 5 pF pump reached 0.5 V in time with
       1.5 kHz at sf and 2.8 kHz at ss
   * - clock floor, SG13G2
     - 1.5 kHz at every corner
     - no SG13G2 pump probe exists, so the lowest SKY130 floor stands in
   * - model margin on the floors
     - 1.25 on SKY130, 1.4 on SG13G2
     - the model's clock runs fast against ngspice on the schematic (see below)
   * - timed swing of ck
     - at least 0.92 of VIN at every corner
     - the 0.90 row with 0.02 for the wiring that extraction adds
   * - input current
     - at most 500 nA at every corner
     - half of the 1000 nA row, the rest being left to the pump and the detector
   * - area
     - at most 5000 um2, estimated as 3 times the gate area
     - a tenth of the 50000 um2 row; the factor is that of the first kick_ring layout

These floors stand in for the pump model's per-corner bound, which replaces them in the
next step.

Results
-------

The figures in this section come from ``make search`` (doc/ring_search_sky130.rst and
doc/ring_search_sg13g2.rst, with every candidate's static minimum supplies in the CSV files
beside them). The grid and best-ring figures there are static minimum supplies, which rank the
candidates. The model figures of the chosen and the committed designs are the timed ones, and
their ngspice columns come from the bisections of ``make accept`` in
doc/ring_acceptance_sky130.csv and doc/ring_acceptance_sg13g2.csv.

On SKY130 no candidate meets every constraint, so designs/sky130.toml keeps the ring of the
first sweep. The ss floor, 3.5 kHz with the margin, stopped 39 of the 75 timed candidates.
Only two rings of the grid reach it (12 x 5/0.5 NMOS under a 3.36/0.4 PMOS pair, and
8 x 5/0.5 under two 3.36/0.45), and with every buffer variant tried they either swing short of
0.92 at sf or fs or exceed 500 nA at fs. The committed ring's model clock at ss is 1.41 kHz.
This is listed in signoff/pending as kick:miss:ring_clock_floor_sky130. The joint sizing of
ring, buffer and pump (doc/joint_sky130.rst) kept this ring and tapered its buffer.

.. list-table:: Committed SKY130 ring at 27 C, clock, swing and current at 200 mV
   :header-rows: 1

   * - corner
     - minimum supply, model, mV
     - minimum supply, ngspice, mV
     - clock, model, kHz
     - clock, ngspice, kHz
     - swing, model, share of VIN
     - input current, model, nA
   * - tt
     - 98.7
     - 97.5
     - 7.40
     - 6.30
     - 1.00
     - 45.1
   * - ss
     - 96.4
     - 95.0
     - 1.41
     - 1.25
     - 1.00
     - 6.17
   * - ff
     - 119.2
     - 120.0
     - 24.5
     - 20.3
     - 1.00
     - 315
   * - sf
     - 165.3
     - 165.0
     - 0.604
     - 0.547
     - 0.971
     - 3.81
   * - fs
     - 186.0
     - 182.5
     - 11.5
     - 9.69
     - 0.972
     - 910

The table is of the ring with the buffer of designs/sky130.toml (doc/design.rst, section
Sizes) and 1 pF on each phase, from doc/ring_acceptance_sky130.csv. At fs the ring and its
buffer need 182.5 mV in ngspice to swing 0.90 of VIN with 1 pF, 17.5 mV under the nominal
input.

On SG13G2 the search chose an 11-stage P-side Schmitt ring of six 4/0.5 um PMOS fingers per
device over a stack of nine 2/2 um NMOS, with a P-side Schmitt buffer of twice its PMOS width
and the same NMOS stack. Its worst minimum supply is 129.6 mV at sf, against 132.3 mV for the
probe ring that the file held before, which misses the area constraint with its 2/10 um
stacks (9216 um2 estimated). The search rewrote designs/sg13g2.toml. Among the candidates with a
lower static minimum supply, 15 missed the area and 9 the ss floor of 2.1 kHz.

.. list-table:: Chosen SG13G2 ring at 27 C, clock, swing and current at 200 mV
   :header-rows: 1

   * - corner
     - minimum supply, model, mV
     - minimum supply, ngspice, mV
     - clock, model, kHz
     - clock, ngspice, kHz
     - swing, model, share of VIN
     - input current, model, nA
   * - tt
     - 82.8
     - 82.5
     - 11.6
     - 10.8
     - 1.02
     - 22.4
   * - ss
     - 78.3
     - 80.0
     - 2.96
     - 2.89
     - 1.02
     - 5.48
   * - ff
     - 83.9
     - 87.5
     - 37.8
     - 33
     - 1.01
     - 81.6
   * - sf
     - 130
     - 130.0
     - 9.87
     - 9.3
     - 0.976
     - 23.8
   * - fs
     - 81.3
     - 82.5
     - 9.16
     - 8.66
     - 1.02
     - 16.6

Model against ngspice
---------------------

``make accept`` runs an ngspice bisection of the minimum supply on the ring bench for the
committed design of each kit and for two others whose ring has its width ratio doubled and
halved, at every corner, from 40 to 200 mV in six steps (2.5 mV), and writes the figures to
doc/ring_acceptance_sky130.csv and doc/ring_acceptance_sg13g2.csv. Each run lasts six
estimated clock periods with a margin, never a fixed time. The bench's probe takes 660 points
in such a period and its main run a thousand in each probed period, so both steps follow the
estimate at every VIN. A run that ngspice stops with "Timestep too small" is repeated once
with both steps ten times finer. The committed files come from the earlier form of the
bisection, whose runs read a fixed window of the ring bench at a thousandth of an estimated
period per step. The acceptance test (tests/test_ring_acceptance.py) computes the model's
minimum supply again from the tables, holds it within 20 mV of the committed figure at every
corner of every design, prints the largest gap per corner, and fails where the file does not
hold the designs that the design files now give. ``kick accept --kit KIT --check`` makes the
same comparison with no ngspice run, and ``--only`` and ``--corner`` limit it to some designs
and corners.

.. list-table:: Largest gap per corner, model less ngspice, from the acceptance test
   :header-rows: 1

   * - corner
     - SKY130
     - SG13G2
   * - tt
     - +2.1 mV (ratio doubled)
     - -1.5 mV (ratio halved)
   * - ss
     - -1.5 mV (ratio doubled)
     - -3.5 mV (ratio doubled)
   * - ff
     - +2.4 mV (ratio doubled)
     - -3.6 mV (committed)
   * - sf
     - +4.7 mV (ratio doubled)
     - -2.2 mV (ratio doubled)
   * - fs
     - +15.6 mV (ratio doubled)
     - +2.1 mV (ratio doubled)

The SKY130 figures are from ``kick accept --kit sky130`` on the buffer of designs/sky130.toml,
125 ngspice runs in 4071 s with two workers on a host busy with other runs. Every gap lies
within the 20 mV tolerance. A timed run of the model ends without a clock once ring node n0
has risen fifteen times with fewer than five rising edges of ck, or at the ring bench's cap,
and the bisection takes such a run as short of the swing.

In the first ``kick accept`` run on SKY130, the model's static minimum supply alone missed by
25 mV on the ring with its ratio doubled at sf, where the buffer is too weak for the faster ring
and ngspice saw a swing of 0.84 at 200 mV. The timed swing in the model brought that corner
within 16 mV.

The minimum supply moves little with the ring's width ratio, so a ratio error of 2 in the
model moves it by only 20 to 30 mV. Two planted faults test the comparison on the committed
design. Each is a patch applied to a copy of the package, by the fault group of ``signoff run``
on SKY130 and by tests/test_faults.py on SG13G2, which has no sign-off configuration yet. The
test checks each SG13G2 copy at sf alone, the one corner where the first fault is caught and
the corner where the second moves the model most.

.. list-table:: Planted ratio faults, largest gap on the committed design
   :header-rows: 1

   * - fault
     - SKY130
     - SG13G2
   * - ring stages' PMOS doubled in the model (ring_stage_ratio_doubled)
     - +35.0 mV at sf, caught
     - -26.1 mV at sf, caught
   * - every PMOS doubled in the model, buffer too (ring_ratio_doubled)
     - +30.0 mV at fs, caught
     - -9.2 mV at sf, not caught

Both are caught on SKY130, with little room. On SG13G2 the buffer's doubled PMOS offsets the
ring's, and the second fault stays within the tolerance on all three designs, with its largest
gap at sf on the committed design. This is listed in signoff/pending as
kick:miss:ring_ratio_fault_sg13g2, and its test is kept as an expected failure.

The frequency and input current that signoff does not re-simulate are compared at one point
per kit, the committed design at tt and 200 mV, with the bisection's first run. The model's
clock runs fast, 7.40 kHz against 6.30 kHz on SKY130 and 11.6 kHz against 10.8 kHz on SG13G2.
Its input current agrees within a few percent, 45.1 nA against 44.1 nA on SKY130 and 22.4 nA
against 21.9 nA on SG13G2. The test holds the clock within 1.3 times and the current within
1.25 times, which fails a factor of 2 either way or a current of the wrong sign. Over every
corner and design of the acceptance files the model's clock is 1.10 to 1.21 times the ngspice
clock on SKY130 and 0.99 to 1.15 times on SG13G2, inside the search's margins of 1.25 and 1.4,
and the model's current is 0.97 to 1.05 times the ngspice current.

Benchmark
---------

``make bench`` times the ring model and a brute-force ngspice bisection over the same three
designs and five corners in one run, each in a pool of workers, and writes
doc/ring_benchmark.rst with the command that made it. The bisection takes no period hint from
the model, so at every corner its first run at 200 mV starts from a period of 2.2 ms.

We ran ``make bench``, which ran ``kick bench --kit sky130 sg13g2 --workers 6`` on 6 cores.
On SKY130 the model took 116 s and the bisection 2243 s in 122 ngspice runs, 2 of them reruns,
so the bisection took 19 times as long. The largest disagreement was +15.6 mV at sf on the ring
with its ratio doubled (model 0.2313 V, ngspice 0.2156 V).

We stopped the run during SG13G2, so it wrote no page, and doc/ring_benchmark.rst is not
committed. The first period is far too long for the SG13G2 clock of 2.5 to 33 kHz, and at its
coarse step ngspice stopped with "Timestep too small" in 13 of the 15 first runs. The five
reruns at the finer step that finished took 22 to 36 minutes each, on a host whose every core
was busy. The SG13G2 benchmark stays open in signoff/pending as kick:miss:ring_benchmark_sg13g2.

Since then the model runs a design's corners side by side and builds each corner's tables once
(see Ring model above). We timed the model again with
``kick bench --kit sky130 sg13g2 --workers 2 --model-only``, which times the model as the
benchmark does and runs no bisection. It ran on 2 cores of an 8-core host shared with other
work, whose load average was 6.1 when the run started and 6.5 when it ended. The model took
31.5 s on SKY130 and 48.7 s on SG13G2. We did not run the bisection again. Against its 2243 s
on SKY130 from the earlier run, the bisection takes 71 times as long as the model. The two runs
differ in workers and host load, so this ratio is a rough figure.

What this page does not cover
-----------------------------

- Tables at -20 C and 85 C are not built by `make`. `kick tables --temperature` builds
  them for the crossings study.
- The model predicts no sizing fault yet. The one-eighth PMOS fault needs tables at the
  narrow width, which come with the fault entries.
- SG13G2 has no layout yet, so its ring is held only on the schematic.
