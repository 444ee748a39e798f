# empix

empix sizes the analog readout channel of a pixel detector and carries it to a signed-off layout on open PDKs. The channel is a charge-sensitive amplifier followed by a CR-RC shaper, both built on cascoded inverter cores fed from the supply through a current-source header, so that the channel keeps working when the pixel counters move the shared digital supply.

The first block is the SKY130 channel, sized before the tool existed (`cells/sky130/channel.spice`) and drawn by Python that writes a Magic script (`empix/layout`). Its datasheet is `doc/channel_sky130.md`, and the review of its plan is `doc/design_review.rst`. The sizing tool has its gm/ID tables for both kits (`doc/tables.md`) and predicts every row of the SKY130 channel from them, in agreement with ngspice (`doc/agreement.md`). Particle swarm sizing, the netlist templates and the SG13G2 channel follow.

## Sign-off

empix needs the `signoff` command on the PATH, together with ngspice, Magic, Netgen, KLayout and the sky130A and ihp-sg13g2 PDKs under `$PDK_ROOT`. `signoff` judges the drawn cell (DRC, LVS, extraction), runs the benches in `benches/` on the extracted netlist at every corner of the locked specification in `signoff/frontend_sky130.limits.toml` and at the two crossed passive corners of `signoff/frontend_sky130.toml`, and plants the faults in `tests/faults/`. The project's own rows in that file add the start-up from zero and the reference pins' compliance, each at -40 C and 85 C and at 1.14 V and 1.26 V on every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, each with its reason.

## Set-up

Run the main job, which installs the Python package, draws the layout and runs the whole sign-off:

    make signoff

Run the tests, which build the gm/ID tables that they read for both kits, draw and extract the layout and run the study benches:

    make test

`.ci/run` does both on a clean clone and then runs `make agree`, which compares the tool's predictions with ngspice on the schematic, on the extracted netlist and over 30 mismatch samples. It prints each part's wall, user and system time as the part ends. On a clean clone of commit 91e2821 under `taskset -c 0,1` (2 cores as `nproc` counts them) it took 26 min 25 s and 44.1 core-minutes of user and system time, ended in SIGNOFF PASS with its nine planted faults caught, and then in AGREE PASS:

| Part | Wall | Core-minutes | Budget | b747158 |
| --- | --- | --- | --- | --- |
| Tables (38 SKY130, 10 SG13G2) | 298 s | 9.7 | 8 | 299 s, 9.7 |
| Layout and extraction | 3 s | under 0.1 | | 3 s, under 0.1 |
| Tests (785) | 645 s | 16.3 | 30 | 504 s, 13.7 (691 tests) |
| Sign-off: DRC, LVS, extraction | 7 s | | | 7 s |
| Sign-off: specification | 299 s | | | 310 s |
| Sign-off: planted faults | 112 s | | | 104 s (8 faults) |
| Sign-off in all | 419 s | 12.7 | 25 | 420 s, 12.9 |
| Agreement | 214 s | 5.2 | 4 | 49 s, 1.0 (schematic only) |
| Whole run | 26 min 25 s | 44.1 | 100 | 21 min 24 s, 37.5 |

The tables and the agreement miss their lines, which are listed as `empix:ci:tables` and `empix:ci:agree`. The run of f695ea2 an hour earlier, with the same code, took 30 min 1 s and 50.0 core-minutes on a slower machine (the same tables took 352 s). The budget is the architecture's for both kits with their OTAs. For SKY130 alone the run must end within 30 minutes and 50 core-minutes, and `doc/ci.md` says how the parts were brought within it.

## The tool

The package installs the `empix` command. `empix tables KIT` builds the gm/ID tables of a kit into `build/tables/KIT/`, one ngspice run a table and one table a core, `make tables` builds them for both kits, and `make ci-tables` builds only the set that CI and the tests read (`empix tables KIT --ci`). `empix lookup` reads a table from the shell, and `empix plots KIT` draws its charts. `empix predict KIT` reads the sizes from `cells/KIT/channel.spice`, solves the channel's bias and small-signal network from the tables and prints every row at tt, ss_hot and ff_cold, on the schematic and beside it with the layout's parasitics, next to the published chain. `empix parasitics KIT` writes those parasitics (`cells/KIT/parasitics.toml`) from the layout's extraction, and `--study` runs the benches with one class of extracted capacitance taken out at a time (`doc/parasitics.md`). `empix agree KIT` compares the predicted figures with `signoff sim` runs of the benches charge, noise, supply and core on the schematic and on the extracted netlist at tt, ss_hot and ff_cold, the predicted spread with 30 mismatch samples at tt, and the area estimate with the LEF abstract. It judges each difference against the tool's own tolerance, checks that every row of the specification is compared or listed, and writes the table to `build/KIT/agreement.md`; a miss passes only while it is listed on `signoff/pending` as `empix:agree:FIGURE` or `empix:agree:FIGURE:NETLIST`. `make predict` and `make agree` run the two steps for `KIT` (default sky130) once the tables are built. `empix --help` lists the steps, `doc/tables.md` describes the tables, their lookup and their checks, and `doc/agreement.md` describes the prediction and holds its last agreement table. `python3 -m empix.mismatch KIT` predicts the sigma of the mismatch rows from the kit's mismatch models and the chain's sensitivities, which `empix predict` and `empix agree` use, as `doc/mismatch.md` describes.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `cells/sky130/` | Channel netlist, the source of every size |
| `benches/` | Sign-off benches (charge, noise, supply, start-up, compliance; `--at full=1` selects the long forms of the first three) and the core bench for `empix agree` |
| `empix/` | The Python package: kit descriptions (`kits/`), gm/ID tables (`tables/`), chain equations (`chain/`), prediction and agreement, layout generator, study runner, command line |
| `signoff/` | Sign-off configuration, the crossings configuration for runs outside CI, the locked limits and the open items |
| `tests/` | Tests, study decks (`tests/cases/`) and planted faults (`tests/faults/`), among them the search for the channel's DC states (`tests/test_dc_states.py`) |
| `doc/` | Datasheet, design review, the tables' guide, the parasitic model (`doc/parasitics.md`), the agreement of the prediction with ngspice, and how CI fits two cores (`doc/ci.md`) |
