# kumo-kick

kumo-kick sizes the cold-start chain of a harvester-powered boost converter. A ring
oscillator running from a 200 mV input clocks a Dickson charge pump, and a detector
releases a 0.5 V high-duty pulse onto the gate of the converter's start-up switch. The
tool builds device tables from ngspice, sizes the chain, writes netlists from Jinja2
templates and layouts from our own laygo2 technology, and hands over the views that a
chip team needs. It targets SKY130 and IHP SG13G2.

So far the ring oscillator kick_ring is built on SKY130, from its netlist to its layout
and sign-off, and its netlist on SG13G2. The Dickson pump kick_pump has its netlist on
both kits. The sizing core is built on both kits: device and transfer tables from ngspice,
a ring model and the ratio search that chooses the ring's sizes, and a pump model that
predicts the pump's output and first-pulse time and chooses its sizes. kumo_kick.boost
gives the boost converter's external parts, and the datasheet has its first sections.
The design is described in doc/design.rst, the ring half of the sizing core in
doc/sizing.rst and the pump half in doc/pump.rst.

## Set-up and use

Two commands do all the set-up on a fresh machine:

    make         # virtual environment in .venv, device tables, netlists and layouts into build/
    make test    # the unit tests, the bench tests, the ring and pump acceptance and the fault tests, one process per core

Other targets:

| target | what it does |
| --- | --- |
| make signoff | `signoff run` on each configuration in signoff/, whole |
| make search | the ring ratio search on both kits, which rewrites doc/ring_search_KIT.rst and, where it finds a better ring, designs/KIT.toml |
| make accept | the ngspice bisections that the ring model is held to, which rewrite doc/ring_acceptance_KIT.csv |
| make bench | the ring model against a brute-force ngspice bisection, timed, which rewrites doc/ring_benchmark.rst |
| make sweep | the first ring corner sweep, which rewrites doc/ring_sweep_sky130.rst |
| make transfer | the pump's transfer stages compared in ngspice, which rewrites doc/pump_transfer.rst |
| make pump-accept | the ngspice cases that the pump model is held to, which rewrite doc/pump_acceptance_KIT.csv |
| make joint | the ring, its buffer and the pump sized together on the chain model, which rewrite doc/joint_KIT.rst and the search's pick in designs/KIT_joint.toml |
| make fault-predict | the sizing faults predicted per corner on the chain model with the joint sizes, which rewrite doc/fault_prediction_KIT.rst |
| make chain-accept | kick_ring driving kick_pump in ngspice for the joint sizes and two neighbours, which rewrite doc/chain_acceptance_KIT.csv |
| make pump-size | the pump sizes on the pump model, which rewrite doc/pump_size_KIT.rst and, where a size meets every figure, the pump of designs/KIT.toml, except on SKY130, whose design file holds the joint sizes |
| make datasheet | the datasheet pages doc/datasheet_KIT.rst |
| make bench-steps | each bench with its own time step and with a ten times finer one at every corner, which rewrites doc/bench_steps_sky130.csv |

## Tools that the project needs

The machine must carry ngspice 45, Magic, Netgen, KLayout, the process kits sky130A and
ihp-sg13g2 under PDK_ROOT and the sign-off command `signoff`. The
project's sign-off is `signoff run signoff/startup_sky130.toml`. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on signoff/pending, which CI prints at the end of every run.

## Layout

Layouts are drawn with laygo2 on our own SKY130 technology in kumo_kick/layout/: the
device and tap templates, the grids, placement, routing, vias and pins. One step falls
back to klayout.db. laygo2's gdspy export writes its integer nanometre coordinates as
microns and puts pin text on layer 0/0, so kumo_kick/layout/gds.py reads the exported
file with klayout.db, scales it by 1/1000 and moves each port label onto its metal's
label layer.

## Repository

| folder | contents |
| --- | --- |
| kumo_kick/ | the package, with the Jinja2 templates and the layout technology |
| designs/ | chosen sizes per kit |
| benches/ | ngspice decks used by signoff and by the sweep |
| signoff/ | configurations, copies of the locked limits, the pending list |
| tests/ | pytest; tests/cases holds inputs that we write, tests/faults the planted patches |
| doc/ | design notes, review table and short reports |

Built files go to build/, which is not committed.
