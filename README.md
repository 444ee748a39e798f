# empix

empix sizes the analog readout channel of a pixel detector and carries it to a signed-off layout on open PDKs. The channel is a charge-sensitive amplifier followed by a CR-RC shaper, both built on cascoded inverter cores fed from the supply through a current-source header, so that the channel keeps working when the pixel counters move the shared digital supply.

The first block is the SKY130 channel, sized before the tool existed (`cells/sky130/channel.spice`) and drawn by Python that writes a Magic script (`empix/layout`). Its datasheet is `doc/channel_sky130.md`, and the review of its plan is `doc/design_review.rst`. The sizing tool has its gm/ID tables for both kits (`doc/tables.md`) and predicts every row of the SKY130 channel from them, in agreement with ngspice (`doc/agreement.md`). Particle swarm sizing, the netlist templates and the SG13G2 channel follow.

## Sign-off

empix needs the `signoff` command on the PATH, together with ngspice, Magic, Netgen, KLayout and the sky130A and ihp-sg13g2 PDKs under `$PDK_ROOT`. `signoff` judges the drawn cell (DRC, LVS, extraction), runs the benches in `benches/` on the extracted netlist at every corner of the locked specification in `signoff/frontend_sky130.limits.toml` and at the two crossed passive corners of `signoff/frontend_sky130.toml`, and plants the faults in `tests/faults/`. The project's own rows in that file add the start-up from zero and the reference pins' compliance, each at -40 C and 85 C and at 1.14 V and 1.26 V on every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, each with its reason.

## Set-up

Run the main job, which installs the Python package, draws the layout and runs the whole sign-off:

    make signoff

Run the tests, which build the gm/ID tables of both kits, draw and extract the layout and run the study benches:

    make test

`.ci/run` does both on a clean clone and then runs `make agree`, which compares the tool's predictions with ngspice. On a clean clone of commit 7d9bf96 it took 24 min 50 s on 8 cores, ended in SIGNOFF PASS with its eight planted faults caught, and then in AGREE PASS. The tables took 156.4 s (114.5 s for SKY130's 90 tables, 41.9 s for SG13G2's 18) and the 657 tests 785.1 s.

## The tool

The package installs the `empix` command. `empix tables KIT` builds the gm/ID tables of a kit into `build/tables/KIT/`, one ngspice run a table and one table a core, and `make tables` builds them for both kits. `empix lookup` reads a table from the shell, and `empix plots KIT` draws its charts. `empix predict KIT` reads the sizes from `cells/KIT/channel.spice`, solves the channel's bias and small-signal network from the tables and prints every row at tt, ss_hot and ff_cold beside the published chain. `empix agree KIT` compares those predicted figures with `signoff sim` runs of the benches charge, noise, supply and core on the schematic at tt, ss_hot and ff_cold, judges each difference against the tool's own tolerance, and writes the table to `build/KIT/agreement.md`; a miss passes only while it is listed on `signoff/pending` as `empix:agree:FIGURE`. `make predict` and `make agree` run the two steps for `KIT` (default sky130) once the tables are built. `empix --help` lists the steps, `doc/tables.md` describes the tables, their lookup and their checks, and `doc/agreement.md` describes the prediction and holds its last agreement table.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `cells/sky130/` | Channel netlist, the source of every size |
| `benches/` | Sign-off benches (charge, noise, supply, start-up, compliance; `--at full=1` selects the long forms of the first three) and the core bench for `empix agree` |
| `empix/` | The Python package: kit descriptions (`kits/`), gm/ID tables (`tables/`), chain equations (`chain/`), prediction and agreement, layout generator, study runner, command line |
| `signoff/` | Sign-off configuration, the crossings configuration for runs outside CI, the locked limits and the open items |
| `tests/` | Tests, study decks (`tests/cases/`) and planted faults (`tests/faults/`), among them the search for the channel's DC states (`tests/test_dc_states.py`) |
| `doc/` | Datasheet, design review, the tables' guide and the agreement of the prediction with ngspice |
