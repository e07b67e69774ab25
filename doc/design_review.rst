Design review table
===================

The table keeps the findings of the plan's design review and of the second review of
the plan, in our own words, with the test or run that covers each. Where the part is
not built yet, the row names the entry of signoff/pending that stands for it until then.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - NMOS diode transfer devices on the substrate lose about 0.1 V per upper pump
       stage to body effect, and PMOS diodes with the well on the source leak
       backwards at ff and fs.
     - serious
     - The transfer stage is chosen per kit from ngspice at all five corners: on SKY130,
       on each corner's loaded clock, the complementary stage, whose NMOS switches and
       diodes sit in isolated p-wells, and on SG13G2 a PMOS with its well on its source,
       where the NMOS diode leaks back more than it pumps. The pump model's transfer
       tables carry the body tie and the reverse leakage, and the switched stages are
       modelled transistor by transistor on the device tables.
     - transfer-stage comparison in doc/pump_transfer.rst (every corner, with the upper
       and middle pump nodes); tests/test_pump_acceptance.py at every corner
   * - R2
     - A pump model clocked with the full VIN overestimates the output at sf and fs,
       where the ring nodes swing only 0.6 to 0.85 of VIN.
     - serious
     - The pump model takes the buffered clock amplitude of each corner.
     - tests/test_pump_acceptance.py, cases clocked by kick_ring at sf and fs; the committed
       pump there is listed as kick:miss:pump_ring_load_sky130, because the buffer is not
       modelled under the pump's load yet
   * - R3
     - A 1 nA detector budget equals the pump current at the trip at sf, so VCP stalls.
     - serious
     - The detector budget is a tenth of the modelled pump current at the trip.
     - pending: kick:benches:detect
   * - R4
     - A ring stage whose trip point sits far off centre settles short of the rail,
       and a plain buffer cannot restore 90 % of VIN.
     - serious
     - The minimum supply and the swing row are taken on the buffered clock. The
       ring model carries the ring's two-cycle levels through every buffer stage, and
       the ratio search covers the width ratio, both lengths, plain and P-side Schmitt
       ring stages and plain, P-side and full Schmitt buffers.
     - osc bench at five corners in ``signoff run``; tests/test_osc_bench.py;
       the ring acceptance against ngspice bisections, tests/test_ring_acceptance.py
   * - R5
     - On SG13G2 the ring may still oscillate with every PMOS cut to one eighth.
     - serious
     - The fault is predicted per kit and the design is never sized down for it. The
       ring model can run the cut sizes once the device tables hold the narrow width.
     - pending: kick:faults:osc_pmos_eighth
   * - R6
     - A 40 ms pulse bench at ff runs about 900 clock periods.
     - minor
     - The pulse bench stops at the second falling edge of PHI or at 40 ms.
     - pending: startup_sky130:spec:pulse_amplitude/schematic

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - The sf clock is about 20 times slower than tt, so a pump sized at tt misses
       the first pulse at sf.
     - serious
     - The ratio search holds a clock floor at every corner, taken from the pump probe
       until the pump model gives the per-corner bound, and reports the constraint
       that binds. On SKY130 no ring of its grid meets the floors with a swing that
       clears 0.92 at every corner, so the committed ring stays. The joint search of
       buffer and pump keeps that ring, and on the chain model its 0.60 kHz at sf binds
       the time to the trip there.
     - ring search report per kit; tests/test_search.py; doc/joint_sky130.rst;
       pending: kick:miss:ring_clock_floor_sky130, kick:miss:joint_first_pulse_sky130
   * - L2
     - A detector that never resets, or a one-shot that never ends, passes on the
       first pulse alone.
     - serious
     - The pulse bench measures the second pulse and prints 0 V where there is none.
     - pending: startup_sky130:spec:pulse_amplitude/schematic
   * - L3
     - A missing event makes a measure fail, which voids the run instead of failing
       a row.
     - serious
     - The osc bench cuts cycles at ring node n0 and reads each cycle's swing with
       vector arithmetic, using no measure that can fail. A run without a whole cycle
       prints a swing and a frequency of 0, and a ring that stalls reads its flat tail
       as one more cycle.
     - tests/test_osc_bench.py (a clock that stalls, a ring node that never crosses,
       an even ring that latches, a garbled VIN and a missing netlist)
   * - L4
     - On SG13G2 the one-eighth PMOS and tenfold capacitor faults may leave their
       rows met.
     - serious
     - Each sizing fault is predicted per kit before its entry lands.
     - pending: kick:faults:osc_pmos_eighth, kick:faults:flying_caps_tenth
   * - L5
     - The forward drop taken at the output current underestimates the pump loss.
     - serious
     - The drop is taken at about twice the output current for half a period, with the
       leakage of the other half added and the relaxation within the half period.
     - tests/test_pump.py (the drop at 2I against the hand calculation);
       tests/test_pump_acceptance.py (stage equation against ngspice with 1 nA drawn)
   * - L6
     - A PMOS cut to one eighth of a small width has no model and ends in a simulator
       error.
     - minor
     - Every ring and buffer PMOS is at least 3.36 um wide, which the design loader
       enforces.
     - tests/test_design.py (3.35 um fails, the committed design loads);
       tests/test_netlist.py
   * - L7
     - The crossings left out sf at -20 C and fs at 85 C.
     - minor
     - Both are crossed as well. fs at 85 C fails, with a least cycle swing of 0.647 of
       VIN, 9818 nA and VCP at 0.506 V after 20 ms in the osc bench on the extracted
       layout.
     - pending: kick:study:crossings, kick:miss:crossing_fs_85c_sky130
   * - L8
     - The planted pump-ratio fault was ambiguous.
     - minor
     - The fault doubles C/(C+Cp) inside the pump model.
     - [[fault]] pump_ratio_doubled in the SKY130 configuration; tests/test_faults.py on
       SG13G2
   * - L9
     - A dead corner gives NaN, and a maximum over a list with NaN depends on order.
     - minor
     - A dead corner has an infinite minimum supply. The search tests put a dead
       corner first and last, and the planted swap of min and max is caught.
     - tests/test_search.py; tests/test_fault_search.py; the search_min_max_swapped
       fault in ``signoff run``
   * - L10
     - A swing met on the ring alone could drop once the pump loads the clock.
     - minor
     - It does. Under a copy of the earlier Dickson pump, the earlier buffer swung 0.27 of
       VIN at sf on the extracted layout. signoff's osc bench loads the clock with a copy
       of kick_pump and reads the least swing of any single cycle from the third cycle
       through the pump's charge, where the extracted layout swings 0.946 of VIN at sf
       and 0.921 at fs. A swing that grows through a window no longer hides its weak
       first cycles. b2 and b3 take more NMOS than the joint pick, within a tenth more
       input current at 400 mV.
     - benches/osc.sp in ``signoff run``; tests/test_osc_bench.py (a growing clock);
       pending: kick:miss:chain_swing_early_fs_sky130
   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - At a slow sf clock the first pulse comes far later than 20 ms.
     - serious
     - Ring part: the sweep reports the slowest clock at each size and chooses the
       fastest one that keeps the swing. Pump part: the first-pulse bound per corner,
       now on the chain model with the loaded clock. With the joint sizes of three
       complementary stages VCP reaches 0.52 V in ngspice within 15 ms at tt, ff and
       fs, after 19.0 ms at ss, and not within 20 ms at sf.
     - ring sweep report (ring part); doc/joint_sky130.rst and
       doc/chain_acceptance_sky130.csv (pump part); pending:
       kick:miss:joint_first_pulse_sky130
   * - B2
     - Fixed detector budgets exceed the pump current at the trip when the clock is
       slow.
     - serious
     - The budget is computed per corner, with the detector's leakage counted.
     - budget figure per corner in doc/pump_size_sky130.rst and doc/pump_size_sg13g2.rst;
       pending: kick:benches:detect (the detector's own current)
   * - B3
     - The PMOS-diode pump has no gain at fs and ff.
     - serious
     - Same as R1.
     - doc/pump_transfer.rst, where pmos_well on SKY130 stays under 0.29 V at sf and fs
       on the loaded clock; tests/test_pump_acceptance.py at ff and fs
   * - B4
     - Taking the whole flying capacitance as the clock load makes the buffer ten
       times too large and its fs leakage breaks the input-current row.
     - minor
     - The chain model takes the pump itself as the load, and the joint search bounds
       the input current at every corner. designs/sky130.toml draws 909 nA at fs on the
       model and 905 nA in the extracted osc bench over its reading.
     - doc/joint_sky130.rst; benches/osc.sp in ``signoff run``
   * - B5
     - The benches at all five corners may not fit CI's 60 minutes on two cores.
     - serious
     - Bench lengths are counted in periods of the slowest corner or end at an event,
       and one extracted run of the osc bench under the pump is timed at every corner.
       It stops where VCP reaches 0.52 V, after about 5 ms at tt, so that its 40 mismatch
       samples fit.
     - doc/design.rst, sections Osc bench and CI time; doc/bench_steps_sky130.csv
   * - B6
     - cap_cmim on SG13G2 is about 1.5 fF/um2, so the capacitors take a third more
       area than on SKY130.
     - minor
     - The area budget is per kit. The pump model takes each capacitor's area at its
       kit's density.
     - tests/test_pump.py (capacitor area at 2 and 1.5 fF/um2); pump sizes held to
       40000 um2 of capacitors per kit; pending: kick:layout:sg13g2,
       startup_sg13g2:spec:area

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - An incomplete discharge of PHI in a short pulse still gives an edge at half
       amplitude, so every row passes while the start-up switch never turns off.
     - serious
     - The pulse bench counts a falling edge of PHI only once PHI is below 50 mV.
     - pending: kick:miss:review_phi_below_50mv
   * - S2
     - Above 200 mV input the pump can outrun the pulse, so the detector never resets
       and PHI climbs towards the pump's open-circuit output.
     - serious
     - The datasheet states a maximum VIN, and the pulse bench runs there at all five
       corners. A clamp on VCP is one remedy if it fails.
     - pending: kick:miss:review_vin_maximum
   * - S3
     - The crossings run only the shortest bench, so pulses are never tested away
       from 27 C.
     - serious
     - The pulse bench runs on the whole chain at every crossing.
     - pending: kick:miss:review_crossings_pulse
   * - S4
     - One amplitude figure for two pulses can hide a first pulse above 0.65 V.
     - serious
     - The pulse bench prints as its amplitude the pulse farthest from 0.525 V, the
       middle of the limits, tested with a high and a low pulse in both orders.
     - pending: kick:miss:review_amplitude_extreme

Review of the detector and chain plan
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - An ideal pulse source hides the pumped charge that a CMOS buffer sources
       through its PMOS, so the clock sags under the pump at sf.
     - serious
     - The chain model steps every buffer stage with every pump node, and the joint
       search sizes the buffer's output stages and a taper stage with the pump. The
       clock's high level agrees with ngspice within 7.9 mV in all 20 cases.
     - doc/chain_acceptance_sky130.csv; tests/test_chain_acceptance.py; pending:
       kick:miss:chain_switched_sky130, kick:miss:chain_swing_early_fs_sky130
   * - C3
     - With few stages the open-circuit output at ss and fs sits close to the trip.
     - serious
     - The joint search holds the open-circuit output with the loaded clock to 0.65 V
       at every corner. With the joint sizes of three complementary stages it is 0.666
       and 0.660 V at ss and fs, and 0.529 V at sf, where the slow clock binds.
     - doc/joint_sky130.rst; pending: kick:miss:joint_first_pulse_sky130


Review of the pump-stage plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - P1
     - At 400 mV a cross-coupled stage has no diode drop, so three stages reach about
       1.6 V open circuit, near the 1.8 V rating of the 01v8 devices, and its low output
       resistance lets VCP run past the trip before the detector acts.
     - serious
     - The joint search holds the open-circuit output at 400 mV below 1.8 V at every
       corner, and VCP one assumed detector delay of 1 us after it crosses 0.52 V at
       400 mV below 0.65 V. The detector must then decide within that delay. The chain
       acceptance runs the chosen design at 400 mV at every corner.
     - doc/joint_sky130.rst from ``kick joint --kit sky130``, the chosen_400mv rows of
       doc/chain_acceptance_sky130.csv from ``kick chain-accept --kit sky130``, and the
       limit cases in tests/test_joint.py
   * - P2
     - Bench steps and caps set in 200 mV terms sample a 400 mV clock about once a
       period, a linearized grid reads a short overshoot low, and a chain stuck high at
       400 mV would run the whole cap on the extracted netlist.
     - serious
     - Every bench takes its time step from the clock period that a probe run measures
       at its own corner and VIN, and the osc bench also counts its length in its own
       clock's edges. The cap and the probe step follow VIN by the ring's period against
       VIN. Peaks, levels and crossings are read with meas or between neighbouring points
       of the simulator's own run, never from a linearized grid.
     - doc/bench_steps_sky130.csv from ``make bench-steps``, read by
       tests/test_bench_steps.py, with the osc bench at 400 mV at every corner; the
       pulse bench's 400 mV runs join it when that bench is written
   * - P3
     - A tenfold cut of the flying capacitors, or an eighth of the PMOS width, may leave a
       cross-coupled chain working at every corner where the clean chain works, so the
       fault would fail only where the design already fails.
     - serious
     - Each sizing fault is predicted on the chain model at every corner with the joint
       sizes, and counts only at a corner where the clean chain meets the row and the
       faulted one fails it. A fault without such a corner is listed in signoff/pending.
     - doc/fault_prediction_sky130.rst from ``kick fault-predict --kit sky130``, and
       tests/test_fault_prediction.py
   * - P4
     - A looser tolerance or a coarser step in the pump bench and the osc bench under
       the pump, which the chain acceptance and the joint search are held to, would shift
       the time to the trip at sf without anyone seeing it.
     - serious
     - Both benches keep ngspice's absolute current tolerance of 1 pA and are held to a
       run with a ten times finer step at every corner, within 1 % on the time to the
       trip and 3 mV on the final VCP.
     - doc/bench_steps_sky130.csv from ``make bench-steps``, read by
       tests/test_bench_steps.py
