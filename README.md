# beisize

beisize turns an RF front-end specification into device sizes on IHP SG13G2. Its proving block is a current-reuse 5.9 GHz LNA with an inter-stage LC image trap and Q enhancement, on sg13_lv_nmos at 1.2 V, with cap_cmim, rppd and spiral inductors that the project draws itself.

The first cell through the whole flow is the image trap: L1, an own symmetric octagonal spiral on TopMetal2 with TopMetal1 bridges, in parallel with C1, a cap_cmim, between the LNA's nodes t and x. Its notch sits at the 7.3 GHz image frequency.

| Port | Meaning |
|---|---|
| t | trap input, driven from the first stage through C2 |
| x | trap output, the gate of the second stage |
| vss | substrate tie under the spiral |

The LNA itself is sized by the optimiser, laid out whole with its pads by beisize/layout/lna.py, extracted by the project's own extraction and judged on that netlist (doc/lna.rst, doc/layout.rst). Its ports are rfin, rfout, vdd and vss, and it makes its own bias. Every figure of the LNA holds with vdd an ideal source. The block holds no decoupling of its own, so you decouple vdd to vss at its pad with negligible inductance.

The LNA is laid out from primitives of the project's own, each signed off as a cell at the LNA's sizes (doc/layout.rst): M1, M2 and Mb in their guard rings, C1, the Cbs array, Rb2, Rref and the shielded signal pad.

## Set-up

On a fresh machine with the tools listed below, you run the main job with

    make all

which installs the package, builds the device tables, prints the published case and the first cut of the trap, draws the primitive cells and runs `signoff run signoff/primitives.toml`, builds the trap cell's spiral model, schematic netlist, layout and own extraction, runs `signoff run signoff/trap.toml`, netlists, lays out and extracts the LNA and runs `signoff run signoff/lna.toml` and `signoff run signoff/lna_crossings.toml`. You run the tests with

    make check

CI (`.ci/run`) calls `make check`, prints signoff/pending, rebuilds the device tables and the published case, builds the primitive cells, the trap cell and the LNA's netlist, layout and extraction, runs the shield check on the LNA's layout (`make check-lna-layout`), holds the LNA's binding rows over its extraction with the feeds' inductance and the spirals' mutual inductance (`make check-feeds`), and runs `signoff run` on signoff/primitives.toml, signoff/trap.toml, signoff/lna.toml and signoff/lna_crossings.toml.

signoff/lna.toml judges the LNA at the three corners of its specification. signoff/lna_crossings.toml judges it against the same limits at those corners and at seven crossings of the specification's ranges (ss at -40 C with typical and with worst-case passives, ff at 85 C and 1.14 V, tt with worst-case and with best-case passives, ss at 85 C with best-case passives and ff at -40 C with worst-case passives). Both include signoff/lna.cell.toml, which names the cell, its benches and its own rows.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC and LVS on the kit's decks, the specification rows over corners, the planted faults |
| ngspice 45 | benches and the spiral model test |
| xschem 3.4 | schematics and their netlists |
| KLayout and its Python module | layout generation, the kit's DRC and LVS decks |
| Magic | wiring capacitance that signoff compares the own extraction with |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

signoff refuses inductors in an extracted netlist, so the LNA's extraction writes two netlists. signoff judges the one without the feed lines' inductance, and `beisize judge` holds the binding rows over the one with it, which the sizes are searched over (doc/extraction.rst).

The Python packages (numpy, scipy, optuna, scikit-rf, spicelib, jinja2, pytest, klayout) are all served by PyPI, so nothing stands in for any of them. The kit is read from `$PDK_ROOT/ihp-sg13g2` (default /opt/pdk).

## Flow

| Step | Command | Output |
|---|---|---|
| device tables | `beisize tables` | build/tables/*.npz |
| published case and first cut | `beisize trap --published` | printed figures |
| sizes | `beisize size trap` | design/trap_sizes.toml |
| schematic | `beisize netlist trap` | xschem/trap.sch |
| netlist | `make build/trap/trap.spice` (xschem) | build/trap/trap.spice |
| layout | `beisize layout trap` | build/trap/trap.gds, build/trap/trap.spirals.json |
| extraction | `beisize extract trap` | build/trap/trap_extracted.spice |
| spiral read-back | `beisize extract --read-back` | printed table of drawn against read spiral geometry |
| primitive schematics | `beisize netlist primitives` | build/primitives/CELL.spice and reference.spice, the benches' copy |
| primitive layouts | `beisize layout primitives [--cells ...]` (`make primitives` does both) | build/primitives/CELL.gds and CELL.json, the record with the gate resistance |
| primitive sign-off | `signoff run signoff/primitives.toml` | build/signoff/primitives/report.json |
| layout pictures | `make pictures` | doc/layout/CELL.png |
| pad shields, guard rings and spiral keep-outs | `beisize check-shield GDS [--cell TOP]`, rules in `beisize check-shield --help` | printed pads, rings, devices and spirals, exit 1 on any fault |
| sign-off | `signoff run signoff/trap.toml` | build/signoff/trap/report.json |
| LNA first cut | `beisize size lna` | design/lna_first_cut.toml |
| LNA sizes | `make optimise` (`beisize optimise lna`), outside CI | design/lna_sizes.toml and xschem/lna.sch |
| one element swept | `beisize sweep lna ELEMENT --from F --to F --steps N --corners A,B`, outside CI | printed table and build/sweep/sweep.csv |
| W2 sweep for the faults | `make sweep-w2`, outside CI and after every search | doc/sweep_w2.rst and build/sweep_w2/sweep.csv |
| LNA rendered anew | `make lna-rendered`, the build of every LNA size fault | xschem/lna.sch, build/lna/lna.spice, the layout and its extraction |
| optimiser benchmark | `make bench-optimiser`, outside CI | printed trials to the first candidate and best margin of each sampler |
| LNA schematic | `beisize netlist lna` | xschem/lna.sch |
| LNA netlist, layout and extraction | `make lna` (xschem, `beisize layout lna`, `beisize extract lna`) | build/lna/lna.spice, build/lna/lna.gds, build/lna/lna.spirals.json, build/lna/lna_extracted.spice and build/lna/lna_extracted_inductive.spice |
| LNA layout alone | `beisize layout lna` | build/lna/lna.gds and its record, with the block's size and each spiral pair's gap and coupling printed |
| LNA layout check | `make check-lna-layout` | `beisize check-shield` on build/lna/lna.gds |
| LNA rows with the feeds' and spirals' inductance | `make check-feeds` (`beisize judge lna --parasitics build/lna/lna_extracted_inductive.spice`) | each binding row's worst figure over the ten corners, exit 1 on a missed row |
| LNA sizes over the last extraction | `beisize optimise lna --parasitics build/lna/lna_extracted_inductive.spice ...`, outside CI | a sizes file whose every trial carried the extracted parasitics |
| two-tone IIP3 at one corner | `signoff sim signoff/lna.toml ip3 --corner typical --schematic` | printed iip3_dbm, gain_db and the slopes |
| trap from node y | `beisize trap --from-y design/lna_sizes.toml` | printed rejection of the trap alone at each corner |
| LNA sign-off | `signoff run signoff/lna.toml` | build/signoff/lna/report.json |
| S-parameters of each sp run | the sp bench's post script, at every `signoff run` and `signoff sim` | sp.s2p (Touchstone) in each run folder, such as build/signoff/lna/spec/sp/typical |
| LNA at the crossings | `signoff run signoff/lna_crossings.toml` | build/signoff/lna_crossings/report.json |

The specification is the locked file signoff/trap.limits.toml (and signoff/lna.limits.toml for the LNA). You never edit these copies. What is not met yet, or not built yet, stands in signoff/pending with its reason.

## Documents

| Page | Contents |
|---|---|
| doc/tables_and_trap.rst | the device tables, the trap's closed forms, the published case and the first cut |
| doc/trap.rst | the image trap cell, its sizes and sign-off results |
| doc/lna.rst | the LNA's first cut and optimised sizes, its benches, its bias and its results on the schematic |
| doc/optimiser.rst | the optuna search of the LNA sizes, how you rerun it, and the sampler benchmark |
| doc/spiral_geometry.rst | the spiral geometry that the generator draws, the model reads and the trace check measures |
| doc/spiral_model.rst | the lumped spiral model and its skin-effect ladder |
| doc/spirals.rst | the own extraction, what the kit's tools make of a spiral, and the trace check |
| doc/layout.rst | the layout primitives, their sign-off, the shield and guard-ring check, the feed-line inductances and the LNA's floorplan |
| doc/extraction.rst | the own extraction of the LNA's devices and parasitics, and the two netlists that it writes |
| doc/faults.rst | the LNA's planted faults, the rows they fail and the W2 sweep that aims them |
| doc/sweep_w2.rst | the W2 sweep record, generated by `make sweep-w2` |
| doc/design_review.rst | the design review findings, their fixes and the tests that cover them |
