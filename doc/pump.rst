Sizing core: pump model, its acceptance and the pump sizes
==========================================================

This page covers the second half of the sizing core: the Dickson pump kick_pump, the model
that predicts its output and first-pulse time from the tables, how that model holds against
ngspice, and the pump sizes that the model chooses with the ring model's clock. The
boost converter's external parts are in the datasheets, doc/datasheet_sky130.rst and
doc/datasheet_sg13g2.rst.

The pump
--------

kick_pump is an N-stage Dickson pump from VIN. Its transfer elements run from vin through the
pump nodes p1 to pN to vcp, and the flying capacitor of node pk hangs on ck for odd k and on
ckb for even k. Each flying capacitor is one square MIM capacitor, cap_mim_m3_1 on SKY130 and
cap_cmim on SG13G2, with its top plate on the pump node and its bottom plate on the clock, so
that the bottom plate's parasitic loads the buffer and not the pump node. The hold capacitor
belongs to kick_startup and is not part of the cell.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vin
     - supply
     - harvester input, the pump's first node
   * - vss
     - ground
     - substrate, the far side of each isolated p-well's junction
   * - ck, ckb
     - input
     - the two clock phases from kick_ring
   * - vcp
     - output
     - the hold node

The templates draw three transfer stages. nmos_isolated is a diode-connected lvt NMOS in an
isolated p-well with its body on its source, and the well's junction to the substrate drawn as
the kit's diode (sky130_fd_pr__model__parasitic__diode_ps2dn, or isolbox with its NWell ring
tied to the well). pmos_well is a diode-connected lvt PMOS with its n-well on its source, and
its n-well junction is not drawn. cross_coupled is a stage of a cross-coupled NMOS pair to the
stage input and a cross-coupled PMOS pair to its output, with a flying capacitor on each phase.
The NMOS pair sits in an isolated p-well on the stage input and the PMOS pair's n-well on the
stage output. complementary is the cross-coupled stage with an NMOS diode pair beside the PMOS
pair, each diode from a flying node to the stage output, in an isolated p-well on that output.

We compared the stages in ngspice at all five corners with
``python -m kumo_kick.transfer --kit sky130 sg13g2 --workers 4`` (now also ``make transfer``),
in doc/pump_transfer.rst. On SKY130 each corner runs on the clock that the joint ring and buffer
hold under the complementary pump in ngspice, from doc/chain_acceptance_sky130.csv, and on
SG13G2 on ideal clocks of 0.186 V. We take the stage whose lowest VCP over both test pumps and
all corners is highest, among those with the Dickson's flying capacitance, so the switched
stages run at half the capacitor value.

.. list-table::
   :header-rows: 1

   * - kit
     - stage
     - lowest VCP after 20 ms
     - the others
   * - SKY130
     - complementary, half the capacitance
     - 0.337 V, sf, 8 x 2 x 2.5 pF at 0.55 kHz
     - cross-coupled with half the capacitance 0.334 V, nmos_isolated 0.323 V, pmos_well 0.209 V, all at sf
   * - SG13G2
     - pmos_well
     - 0.508 V, ff, 8 x 5 pF at 2 kHz
     - nmos_isolated 0.201 V, cross-coupled with half the capacitance 0.218 V

On SG13G2 the NMOS diode leaks back tens of nA at 0.1 to 0.2 V, more than a 10 pF capacitor
moves at 5 kHz, so it is dead at tt, ff and fs. On SKY130 the loaded sf clock of 0.55 kHz is
too slow for every stage, and the four lie within 30 mV of each other there. Away from sf the
switched stages reach 0.45 to 1.55 V against 0.25 to 0.82 V for the diode stages, and the
complementary stage holds its output at fs on the larger pump, 1.26 V against 0.71 V for the
plain cross-coupled stage.
The stage equation below covers nmos_isolated and pmos_well. The switched stages,
cross_coupled and complementary, are modelled transistor by transistor, as the section on
switched stages describes.

The model
---------

kumo_kick/pump.py works on two tables. The device tables give the capacitance between the two
nodes of a transfer element. The transfer tables, built by ``kick tables`` beside the device
tables, give the current of one 10 um finger of each element from -0.7 to 0.7 V at each corner,
which covers its forward current and its reverse leakage with the body where the template ties
it. The junction of an isolated p-well to the substrate is a capacitance per area and per
perimeter in the kit descriptor, which tests/test_kits.py holds within 10 % of an ngspice AC
run of the kit's diode.

Each pump node carries its flying capacitance C and a parasitic Cp, the well junction on it
and its share of the elements' capacitance. Adjacent nodes swing in opposite senses, so each
element's capacitance counts twice on a node that swings and once beside VIN or VCP. With the
eight-stage Dickson pump of designs/sky130_dickson.toml, C/(C+Cp) is 0.91 at sf on the inner
nodes.

The steady figures come from the stage equation. Each stage gains the clock swing times
C/(C+Cp), less the forward drop of its element and I/(f (C+Cp)). The element carries the
output current and what leaks back in the other half period within half a period, so its mean
current there is 2I plus the leakage. The leakage is integrated over that half period from
the reverse bias at the clock edge, which falls as the charge leaks. The drop left at the
clock edge is taken at the current that remains at the end of the conduction, which lies below
the mean once the charge moved exceeds a slope voltage on the two nodes' series capacitance.
From this equation come the open-circuit output, the output at a load current and the current
at which the output falls to the trip.

The charging of VCP from 0 V is stepped a half period at a time. At each clock edge every node
moves by the swing times C/(C+Cp). Within the half period the node charges move through the
transfer elements from the table, by backward Euler on 30 substeps that grow by 1.25 from the
edge. The first-pulse time is when VCP first reaches the trip, and the count of clock periods
that the charge takes through the stages is part of it.

The clock of each corner comes from the ring model of the base design's kick_ring, which the
section on the model against ngspice names, with the ring bench's 1 pF on each phase, not from
VIN. A pump loads the buffer far more than that at sf, so the model's clock is that of an
unloaded buffer until the buffer is modelled under the pump.

Switched stages
---------------

A switch whose gate is driven from the other phase has no two-terminal element that a transfer
table could hold, so kumo_kick/switched.py lays out every transistor of a cross_coupled or
complementary pump as the template draws it, on the device tables, with the flying capacitors
and the isolated p-wells' junctions. The nodal solver of the ring model steps them by backward
Euler, in the chain model together with the buffer (kumo_kick/chain.py), and on testbench
clocks in chain.ClockedPump. The open-circuit output is VCP settled with no load current and
1 pF on VCP, read as the mean of the last clock period against the mean ten periods earlier,
and a run that still moves by more than 5 mV there fails.

While a switch conducts, its body stays on the terminal that has stopped being its source, so
the body is forward biased by the switch's own drop. The device tables therefore run from a
forward bias of 0.3 V (VSB = -0.3 V) to a reverse bias of 0.6 V. Where the body is forward
biased the drain junction can carry more than the off channel, and the table floors that
negative drain current. A stack of the ring keeps the current of zero body bias on that side.

On testbench clocks of 0.19 V at 9.73 kHz at fs, with 12 pF on VCP, three complementary stages
of 2 x 8 pF (tests/cases/pump_complementary.toml) reached 0.45 and 0.52 V after 2.47 and
3.15 ms in ngspice and settled at 0.740 V. tests/test_switched.py holds the model to those
figures within 15 % and 10 mV, and checks that its transistors and connections are those of
the rendered template. The model gives 3.09 ms there.

The chosen stage
----------------

``kick joint --kit sky130`` chose three complementary stages of 2 x 5 pF, with NMOS switches of
8 x 10/0.5, PMOS switches of 1 x 3.36/2 and NMOS diodes of 8 x 10/0.5, and a 2 pF hold
capacitor, driven by the joint ring and a buffer of 56 pull-up and 108 pull-down fingers
(designs/sky130.toml and doc/joint_sky130.rst). The section on the buffer under the pump
in doc/design.rst gives its loaded clock, its times to 0.45 and 0.52 V from the chain model and
ngspice, its open-circuit output, its input current and the figure that binds at each corner.
designs/sky130.toml now holds these sizes. The earlier SKY130 chain, with the eight-stage Dickson
pump of NMOS diodes in isolated p-wells behind a buffer of 6 pull-up and 36 pull-down fingers, is
kept in designs/sky130_dickson.toml, on which the pump model's acceptance runs.

Model against ngspice
---------------------

The cases vary the pump of a base design per kit, and the ring cases run its kick_ring. On
SKY130 the base is the earlier chain with the Dickson pump, designs/sky130_dickson.toml, which
no command rewrites, so that the acceptance stays on the pump that the model covers while
designs/sky130.toml takes the joint sizes. On SG13G2 it is the committed designs/sg13g2.toml.

``kick pump-accept --kit KIT`` runs kick_pump in ngspice from 0 V at all five corners, over
2 to 6 stages, 2 to 10 pF, 2 to 20 kHz, two transfer widths and two loads, each clocked by
ideal sources of 0.186 V, and four cases clocked by kick_ring at sf and fs. It writes the mean
VCP over the last clock period to doc/pump_acceptance_KIT.csv. tests/test_pump_acceptance.py
computes the model afresh and holds it within 15 % of every row. Every case loads VCP with
15 pF. The steady cases add a DC load, 1 nA on SKY130 and 50 nA on SG13G2, for 300 periods.

The SKY130 figures come from ``kick pump-accept --kit sky130 --workers 5``, 39 runs in 288 s,
held by the model at 30 substeps.

.. list-table::
   :header-rows: 1

   * - kind of case
     - cases
     - within 15 %
     - largest error
   * - charging, ideal clocks
     - 25
     - 25
     - -6.0 %, 6 x 2 pF at 20 kHz, sf
   * - steady with a load, ideal clocks
     - 10
     - 9
     - -26.2 %, 5 x 5 pF with 1 nA at fs, where VCP stays at 21 mV
   * - clocked by kick_ring
     - 4
     - 2
     - +233 %, the 8 x 5 pF pump of designs/sky130_dickson.toml at sf

The model reads a little low on the charging cases, by 0.1 to 6 %. Two misses stand in
signoff/pending. With 1 nA drawn at fs the SKY130 pump holds VCP at 21 mV, and the model gives
16 mV. kick_ring driving the Dickson pump of designs/sky130_dickson.toml at sf and fs falls
short because the pump loads the buffer, and ck swings far less than the ring model's unloaded
clock gives. The same ring driving a light pump of 4 x 1 pF agrees within 13.4 %. The loaded
buffer is the next step of the sizing core.

The SG13G2 figures come from ``kick pump-accept --kit sg13g2``, 39 runs, which resumed the
finished runs of earlier starts of the same command and ran the ring-clocked cases of the
committed pump anew after ``kick pump-size`` had chosen it.

.. list-table::
   :header-rows: 1

   * - kind of case
     - cases
     - within 15 %
     - largest error
   * - charging, ideal clocks
     - 25
     - 25
     - -2.3 %, 6 x 2 pF at 20 kHz, ss
   * - steady with a load, ideal clocks
     - 10
     - 10
     - -2.1 %, 5 x 5 pF with 1 nA at ff
   * - clocked by kick_ring
     - 4
     - 0
     - +214 %, the committed 6 x 8 pF pump at sf

On SG13G2 kick_ring's buffer sags under the pump at sf as on SKY130, and even the light pump
reads 24 % above ngspice there. At fs ngspice stops both ring-clocked runs with "Timestep too
small". A rerun at a ten times finer step ran for over 30 minutes before we stopped it, so these runs are recorded as
failed, and the check counts them as disagreements. All four cases stand in signoff/pending.
The steady cases first drew 50 nA, a load chosen for the NMOS diode. The PMOS pump cannot
supply it, ngspice took VCP to -0.5 to -1.1 V, and the model followed within 5 mV, but a
relative error means nothing there, so the steady cases draw 1 nA on both kits.

The stage equation against ngspice
----------------------------------

The steady cases with 1 nA drawn on SKY130 settle within their 300 periods, and there the
stage equation gives 0.215, 0.082, 0.333 and 0.376 V at tt, ss, ff and sf against ngspice's
0.216, 0.079, 0.341 and 0.387 V, within 4.3 %. At fs it gives 26 mV against 21 mV. The open
cases do not settle in ngspice at ss and fs, because without a load the last stages approach
the open-circuit output more and more slowly, so there the stage equation, which gives the
limit, reads up to 27 % above the figure after 300 periods. tests/test_pump_acceptance.py
holds the stage equation to ngspice at tt with 1 nA, where the budget figure comes from.

First-pulse time against ngspice
--------------------------------

We held the model's first-pulse time to the runs of doc/pump_transfer.rst that reached 0.5 V,
with the same ideal clocks and 15 pF on VCP, SKY130 nmos_isolated and SG13G2 pmos_well.
Over those 15 runs the model reaches 0.5 V 10 to 24 % later than ngspice, because its VCP
reads a few percent low where the charging curve is flat. The prediction is therefore on the
slow side.

The pump bench with kick_ring at ff on SKY130 (``kumo_kick.pump_bench.run`` at ff, on the chain
now in designs/sky130_dickson.toml) reached 0.5 V after 9.55 ms with ck at 20.35 kHz and
0.193 V of swing in its late window. The model with that clock gives 6.80 ms, 29 % early. The
late window shows the clock once VCP has come up, and early in the run the pump loads the
buffer more, so the bench's clock swings less there than the model is given. At tt the bench
reached 0.438 V after 19.8 ms against 0.530 V from the model with the bench's late clock of
6.30 kHz and 0.186 V.

Pump sizes
----------

``kick pump-size --kit KIT`` holds a grid of pumps of the base design's transfer stage to three
figures at every corner, on the model with the ring model's clock: the first pulse to 0.52 V,
the top of the detector's target trip, within 15 ms with the hold capacitor and the 10 pF gate
on VCP; an open-circuit output of at least 0.65 V; and flying and hold capacitors within
40000 um2, which leaves 10000 um2 of the 50000 um2 for the ring, the detector and their wiring.
It reports the detector's budget, a tenth of the modelled pump current at the trip, and per
corner the least clock at which the pump would meet its first pulse. Where a pump meets every
figure it is written to designs/KIT.toml, except on SKY130, whose design file holds the sizes of
the joint search. The pages doc/pump_size_sky130.rst and doc/pump_size_sg13g2.rst hold every
figure per corner.

.. list-table::
   :header-rows: 1

   * - kit
     - run
     - pump
     - slowest first pulse
     - detector budget
   * - SKY130
     - ``kick pump-size --kit sky130 --workers 3``, 884 s
     - none meets every figure; closest 12 x 5 pF, 2 pF hold, NMOS 8 x 10/0.5 um
     - never within 15 ms at ss, sf and fs
     - 0.010 nA at sf to 0.22 nA at ff
   * - SG13G2
     - ``kick pump-size --kit sg13g2 --workers 3``, 428 s
     - 6 x 8 pF, 2 pF hold, PMOS 16 x 10/0.5 um, written to designs/sg13g2.toml
     - 9.85 ms at ss
     - 0.079 nA at ss to 1.25 nA at ff

On SKY130 the clock of the ring and buffer of designs/sky130_dickson.toml, 0.60 kHz at sf, is
too slow. The closest pump would meet its first pulse at sf with 2.69 kHz, which is the
frequency bound that the ring search must take there for this pump. At ss and fs its NMOS
diodes are too weak to bring VCP to 0.52 V within 15 ms at any clock up to 64 times the ring's,
so the pump's stages or devices must change as well, which the joint sizing of ring, buffer and
pump takes up. The 8 x 5 pF pump of the tool notes' probe with a 5 pF hold capacitor stays in
designs/sky130_dickson.toml.

The SG13G2 sizes hold with the ring model's unloaded clock. kick_ring driving a pump there sags
at sf as on SKY130, so the first pulse with the real buffer is longer than these figures.

What this page does not cover
-----------------------------

- The stage equation and ``kick pump-size`` take the ring model's unloaded clock. The chain
  model, which carries the buffer under the pump's load, is on doc/design.rst and
  doc/joint_sky130.rst.
- The switched stages have no stage equation, so ``kick pump-size`` and ``kick pump-accept``
  cover the Dickson stages only. The chain acceptance holds the switched stages to ngspice.
- The PMOS n-well junction of pmos_well is not drawn, and the bottom-plate parasitic of the
  flying capacitors is not in the kits' schematic models. Both come with extraction.
- Tables at -20 C and 85 C are not built by `make`, so the pump is predicted at 27 C only.
