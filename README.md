# Cairn

Cairn is a library of clocked dynamic latches and flip-flops for IHP SG13G2. Every cell is double height (7.56 um) and stands in two 3.78 um rows of sg13g2_stdcell, beside the kit's own cells. The layout of each cell is generated from a stick description by the `cairn` tool, which places the devices, routes Metal1 and Metal2, and writes GDS and LEF.

## Quick start

On a fresh machine of this kind, with the kit in `$PDK_ROOT` and OpenROAD-flow-scripts in `$FLOW_HOME`, you type these two commands from the top folder of your clone.

| Command | What it does |
| --- | --- |
| `make` | builds the `cairn` tool and every cell's GDS and LEF |
| `make test` | runs every stage that CI runs, ending with sign-off and the pending list |

The packages that the build needs are installed by `.ci/run`, which then runs `make test` with a job for each core.

## Cells

| Cell | Stick | Circuit | Pins | Storage nodes | Sites | Area |
| --- | --- | --- | --- | --- | --- | --- |
| cairn_tspclath_1 | `cells/tspc_lath.sym` | TSPC transparent-high latch with a weak PFET half latch on Y, two output inverters | D CLK Q | Y, stage2 | 8 | 29.03 um² |
| cairn_tspclatl_1 | `cells/tspc_latl.sym` | TSPC transparent-low latch with a weak NFET half latch on Y, a stack of three minimum gates, two output inverters | D CLK Q | Y, stage2 | 9 | 32.66 um² |
| cairn_tspcdff_1 | `cells/tspc_dff.sym` | TSPC flip-flop clocked on CLK rising, with a weak PFET half latch on Y and one output inverter | D CLK Q | X, Y, stage3 | 10 | 36.29 um² |

Each cell passes sign-off's drc, lvs, pex, lef, abutment and original checks, its logic, liberty and arcs checks at the corners of its Liberty files, OpenROAD's pin-access and abutment fixtures, and the routed check of the block that uses it. The other cells of the plan, and everything not yet met, are listed in `signoff/pending`.

### Width of cairn_tspclath_1

The latch is eight sites wide, one more than the plan's aim. Its top half holds stage 1, the half latch and the output inverter that drives Q, from column 1. Its bottom half holds stage 2 and the first output inverter.

Block access sets the width. In seven sites, stage 1's D gate sits between the Metal1 of both storage nodes and the gate contacts of other nets, and OpenROAD finds no access point for D (`tests/cases/access/tspc_lath_seven_sites.sym`, a case of the pin-access and abutment fixtures). In eight sites D's bar sits in the bottom half, and the router carries D up column 3 on Metal2, clear of the storage nodes, where the block reaches it from Metal3. D, CLK and Q each cross the VDD rail on Metal2, and the LEF gives that Metal2 to the pin.

The top half starts at column 1, so that no pin or storage node needs Metal2 in column 0 or 7, where the router keeps them out. In the earlier drawing, with the Q inverter in column 0 and a storage node's Metal2 in column 7, two abutted latches put that storage Metal2 of one 0.28 um from Q's Metal2 of the next. There the abutment fixture and the unpadded block both left Metal2 spacing violations.

The half latch is one minimum-width PMOS, 0.3 um long. A longer gate would crowd the CLK gate contact in the next column (Gat.b). Its strength against the stage-1 pull-down is judged by the halflatch_ratio row once the half-latch bench exists.

Metal2 of other nets crosses the ends of the bars of CLK and Q, which `signoff/pending` lists. OpenROAD reaches both pins at every placement (`doc/pin_access/cairn_tspclath_1.md`).

A search from six sites up found no narrower latch (Searching a stick). At six sites no arrangement of the rows fits, and at seven sites none of the 112 candidates routes.

### Width of cairn_tspclatl_1

The transparent-low latch is the high latch's mirror, with clocked PMOS in both stages and an NMOS half latch that holds Y at 0 while stage2 is 1 (*Dynamic flip-flops and clocking domino*, section 5). Its top half holds stage 1, the half latch and the output inverter that drives Q. Its bottom half holds stage 2 and the first output inverter.

The half latch is three minimum-width NMOS gates, 0.3 um long, in series on uncontacted diffusion, in the schematic as in the stick. An NMOS of that size fights two PMOS in series, so the gates were stacked until a DC trial of the schematic's devices at tt, with Y at VDD/2, put the half latch's current under the halflatch_ratio row's limit. That trial is not kept in the project. The stage-1 PMOS fill their row (1.12 um) for the same reason. The ratio is judged once the half-latch bench exists (`signoff/pending`).

The top NMOS row then holds the NMOS of the output inverter and of stage 1 and the three gates of the half latch, which meet VSS three times. Its shortest order takes nine columns, so the cell is nine sites wide. `make search CELL=cairn_tspclatl_1` found the order of all four rows and the pin places (Searching a stick).

### Width of cairn_tspcdff_1

The flip-flop is the reference's TSPC flip-flop with a half latch on Y (*Dynamic flip-flops and clocking domino*, section 6). It is ten sites wide, the plan's aim. Its bottom half holds stage 1 and the precharged stage 2. Its top half holds the half latch, stage 3 and the output inverter that drives Q, which has the sizes of sg13g2_inv_1. Y and CLK cross the VDD rail on Metal2.

| Part | Devices (width in um) |
| --- | --- |
| stage 1 | PMOS D 0.96 and CLK 0.96 in series, NMOS D 0.56 |
| stage 2 | PMOS CLK 0.96, NMOS CLK 0.74 at Y over NMOS X 0.74 |
| half latch | PMOS 0.15 with a 0.3 um gate from VDD to Y, gated by stage3 |
| stage 3 | PMOS Y 0.96, NMOS CLK 0.42 at stage3 over NMOS Y 0.42 |
| output inverter | PMOS 1.12, NMOS 0.74 |

Stage 2 puts its clocked NFET next to Y, the reverse of the reference's order. With the X NFET next to Y, its drain falls at each rising edge that samples a 0 and pulls the floating X down through the gate overlap. In a sizing trial of the schematic at tt that drop was 0.42 to 0.75 of X's allowed droop in the state `high_d0_q0`, where the rule allows a quarter. With the clocked NFET next to Y, the node under it is already low whenever X is high.

While the flip-flop stores 0, stage 3's two NFETs both conduct at each rising edge until stage 2 pulls Y down (finding 15 of the design review). A strong stage-2 pull-down and narrow stage-3 NFETs keep that dip of stage3 small, so Q moves by at most 0.026 of VDD at the sharpest CLK slew at any corner, against the limit of 0.1 (Results). The sizing trials are not kept in the project.

The top PMOS row needs a diffusion break, because four of its nets each end an odd number of its devices. Its rows were found by routing every arrangement of the stick's devices lines at ten sites, with the pins at the stick's columns, in a scan that is not kept in the project. With the half latch in the top PMOS row, 952 arrangements placed and 14 routed. With it in the bottom PMOS row, 1152 placed and 1 routed. At nine sites none of the 168 and 228 arrangements that placed routed. Four of the 14 were judged by the steps of the search (Searching a stick). One failed the abutment fixture and two the pin-access screen, each with no access point for D, and the drawn one passed the abutment fixture, the screen and the pin-access fixture. At commit 7014af3, `make search CELL=cairn_tspcdff_1 FROM=10 TO=10 JOBS=6` kept the stick as drawn, its first of 22601 candidates at ten sites, where 952 of the 8000 arrangements of rows place. It took 15 min 27 s on 6 cores, most of it in the pin-access fixture. No search from an open stick was run for the flip-flop.

D is the weak pin. The storage obstructions of X and Y leave it one access point at every placement (`doc/pin_access/cairn_tspcdff_1.md`), where each latch pin has at least three. In a block run whose launch registers synthesis had mapped onto cairn_tspcdff_1, `detailed_route` could not clear a Metal2 spacing fault between the wire to D and the corner of that obstruction, which `signoff/pending` lists (`miss:block:tspcdff-d-wire-spacing`).

## Cell template

Every cell is drawn on one template, which `cairn` reads from the kit each time it runs, and `cairn template` prints it. Lengths are in um from the cell's lower left corner. Heights are those of the bottom half, and the top half mirrors them about the VDD rail. A layer's reach past the left or right edge is measured from the cell's side, which in the kit cell is the edge of its VSS tap Activ. The tool finds the kit cell's layers by the numbers in the kit's layer map, and rule names are those of the kit's rule table. `doc/template.md` shows you how to draw a stick on this template.

| Item | Value | Read from |
| --- | --- | --- |
| Site | CairnSite | named by cairn |
| Site width | 0.48 | kit cell LEF, CoreSite width |
| Site height | 7.56 | derived, twice the CoreSite height |
| Kit site | CoreSite | kit cell LEF |
| Kit site height | 3.78 | kit cell LEF |
| First column | 0.24 | derived, half the site width |
| Column pitch | 0.48 | derived, the site width |
| Rail width | 0.44 | kit cell LEF, VDD rail of sg13g2_inv_1 |
| Lower VSS rail centre | 0 | derived, the cell's lower edge |
| VDD rail centre | 3.78 | derived, the CoreSite height |
| Upper VSS rail centre | 7.56 | derived, the site height |
| NWell bottom edge | 1.75 | sg13g2_inv_1 in the kit GDS |
| NWell top edge | 5.81 | derived, the bottom edge mirrored about the VDD rail |
| NWell past the left edge | 0.24 | sg13g2_inv_1 in the kit GDS |
| NWell past the right edge | 0.24 | sg13g2_inv_1 in the kit GDS |
| pSD over the VSS tap, bottom edge | -0.18 | sg13g2_inv_1 in the kit GDS |
| pSD over the VSS tap, top edge | 0.18 | sg13g2_inv_1 in the kit GDS |
| pSD over the VSS tap, past the left edge | 0.07 | sg13g2_inv_1 in the kit GDS |
| pSD over the VSS tap, past the right edge | 0.07 | sg13g2_inv_1 in the kit GDS |
| pSD over the PMOS row, bottom edge | 1.76 | sg13g2_inv_1 in the kit GDS |
| pSD over the PMOS row, top edge | 3.6 | sg13g2_inv_1 in the kit GDS |
| pSD over the PMOS row, past the left edge | 0.07 | sg13g2_inv_1 in the kit GDS |
| pSD over the PMOS row, past the right edge | 0.07 | sg13g2_inv_1 in the kit GDS |
| ptap Activ, bottom edge | -0.15 | sg13g2_inv_1 in the kit GDS |
| ptap Activ, top edge | 0.15 | sg13g2_inv_1 in the kit GDS |
| ntap Activ, bottom edge | 3.63 | sg13g2_inv_1 in the kit GDS |
| ntap Activ, top edge | 3.93 | sg13g2_inv_1 in the kit GDS |
| Tap contact size | 0.16 | sg13g2_inv_1 in the kit GDS |
| NMOS row Activ, bottom edge | 0.59 | sg13g2_inv_1 in the kit GDS |
| NMOS row Activ, top edge | 1.33 | sg13g2_inv_1 in the kit GDS |
| PMOS row Activ, bottom edge | 2.075 | sg13g2_inv_1 in the kit GDS |
| PMOS row Activ, top edge | 3.195 | sg13g2_inv_1 in the kit GDS |
| Metal1 pitch | 0.42 | kit tech LEF |
| Metal1 tracks, bottom half | 0.84 1.26 1.68 2.1 2.52 2.94 | derived from the pitch, the rails and M1.a and M1.b |
| Metal1 tracks, top half | 4.62 5.04 5.46 5.88 6.3 6.72 | derived from the pitch, the rails and M1.a and M1.b |
| Gate-contact track, bottom half | 1.68 | derived from the tracks, the rows and Cnt.a, Cnt.d, Cnt.e and Gat.d |
| Gate-contact track, top half | 5.88 | derived, the bottom half's track mirrored about the VDD rail |
| Metal2 pitch | 0.48 | kit tech LEF |
| Metal2 offset | 0.24 | derived, the first column |
| Pin bar length | 1.12 | derived, two column pitches and M1.a |
| Pin bar width | 0.16 | kit rule table, M1.a |

A unit test fails when this table differs from the output of `cairn template`. After a kit update, you paste the new output here.

## Folders

| Folder | Contents |
| --- | --- |
| `tool/` | `cairn` sources, CMake build and unit tests |
| `cells/` | stick descriptions (`NAME.sym`) and schematics (`NAME.spice`) |
| `lef/` | committed LEF, written by `cairn` and compared with the rebuilt copy |
| `char/` | characteriser, recipes (`cells/`), the kit flip-flop's extraction and recipe (`kit/`), Verilog and datasheet writers, and their tests |
| `access/` | the pin-access and abutment fixtures and their tests |
| `lib/`, `verilog/` | committed Liberty files, storage reports and Verilog models, compared with the rebuilt copies |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | test inputs (`cases/`) and planted faults (`faults/`) |
| `block/` | the routed block, the Cairn fragment for flow designs, the gcd block's configuration and report, and the kit flip-flop's Liberty for the comparison (`kit/`) |
| `doc/` | cell template notes, the design review table, the datasheets (`datasheets/`) and the pin-access reports (`pin_access/`) |

## Building

You need cmake, g++, Boost Graph, LEMON, KLayout, Magic, netgen, ngspice, Icarus Verilog, Python 3.11 and the kit under `$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs the packages. You run every command from the top folder of your clone.

| Command | What it does |
| --- | --- |
| `make` | builds the tool and every cell's GDS and LEF |
| `make cells lvs drc pex` | rebuilds every cell from its stick and runs the abutment fixture, then runs sign-off's lvs and drc checks and `signoff extract` |
| `make test` | the test command: every stage in order with its wall time, then the pending list |

`make` runs `make layout`, which writes `build/tool/cairn`, the site in `build/lef/cairn_site.lef`, and for each stick `cells/STICK.sym` the files `build/gds/CELL.gds` and `build/lef/CELL.lef`, named after the stick's `cell` line. The goals below also run alone.

| Command | What it does |
| --- | --- |
| `make tool` | builds `build/tool/cairn` |
| `make test-tool` | builds and runs the tool's unit tests |
| `make layout` | rebuilds every cell from its stick |
| `make cells` | rebuilds every cell, checks its pin-access report and runs the abutment fixture (Pin access and abutment) |
| `make fixtures` | runs the pin-access fixture of every cell whose report is out of date |
| `make search CELL=NAME` | searches a stick's row orders, pin places and widths, and writes the first that passes both fixtures into the stick (Searching a stick) |
| `make lvs` | runs `signoff run signoff/cairn.toml --only lvs` |
| `make drc` | runs `signoff run signoff/cairn.toml --only drc` |
| `make pex` | runs `signoff extract signoff/cairn.toml`, which writes `build/extracted/CELL.spice` |
| `make lef` | rebuilds every cell and copies its LEF into `lef/` after a layout change |
| `make block` | the routed block, timed by OpenSTA (Routed block) |
| `make gcd FLOP=cairn_tspcdff_1` | the platform's gcd with every register the flip-flop named, timed and compared with its kit build (The gcd block) |
| `make kit-lib` | the kit's sg13g2_dfrbpq_1 extracted and characterised by Cairn, for the gcd comparison (The kit flip-flop in Cairn's flow) |
| `make signoff` | runs the whole sign-off |
| `make clean` | removes `build/` |

The plan's `make upset` comes with the upset study, which is on the pending list. `make lib` and its companions are described under Characterisation.

## Running cairn

After `make`, you put `cairn` on your PATH and run it on a stick.

```
export PATH=$PWD/build/tool:$PATH
cairn place cells/tspc_lath.sym -o build/tspc_lath.grid
cairn route build/tspc_lath.grid --layers Metal1,Metal2 -o build/gds/cairn_tspclath_1.gds --lef build/lef/cairn_tspclath_1.lef
cairn template
```

| Command | What it does |
| --- | --- |
| `cairn place STICK.sym -o CELL.grid` | places the stick and writes the fixed geometry and the terminals of each net. It orders each open row first, and prints the order it chose |
| `cairn trails STICK.sym` | prints the Euler trails of each row with a devices line, one line each, as `trail ROW INDEX COLUMN...` |
| `cairn route CELL.grid --layers Metal1,Metal2 -o CELL.gds` | routes the cell and writes its GDS, and its LEF beside the GDS or where `--lef CELL.lef` says |
| `cairn site -o SITE.lef` | writes the site LEF |
| `cairn template` | prints the cell template table |

Every command takes `--kit DIR` for the kit's `ihp-sg13g2` folder, which is `$PDK_ROOT/ihp-sg13g2` unless you give it. `cairn route` takes `--passes N` for its most rip-up passes, 60 unless you give it. `cairn trails` takes `--limit N` for the most trails that it finds per group of a devices line. `doc/template.md` describes devices lines and open rows. A command writes its files under temporary names in their own folders and renames them into place only when all are written, so a failure leaves no new or partial file. A path that cannot be written stops the command with the path and the reason.

## Pin access and abutment

OpenROAD judges whether a block can reach and route every cell, on two fixtures built on the ihp-sg13g2 platform's technology LEF, its tracks (`make_tracks.tcl`) and its routing layers, Metal2 to Metal5. `access/fixtures.py` builds each one as an OpenROAD database and runs the platform's own router steps on it.

| Fixture | What it holds | Fails when |
| --- | --- | --- |
| pin access | the cell at each of the 7 x phases of the 0.42 um Metal2 tracks, the 8 y phases of the 0.48 um Metal1 tracks and the 4 orientations R0, MY, MX and R180, 224 instances, with OpenROAD's `pin_access` | any pin of any instance has no access point |
| abutment | the cell beside itself in every pairing of R0 and MY and their MX forms, and between sg13g2_inv_1 and sg13g2_dlhq_1 in both of its rows, every signal pin wired to its own Metal3 I/O pin, routed by `global_route` and `detailed_route` | the router leaves a violation, a net that the routed shapes do not join to both its pins, or a pin with no access |

| Command | What it does |
| --- | --- |
| `make fixtures` | runs the pin-access fixture for every cell whose LEF or OpenROAD differs from what `doc/pin_access/CELL.md` names, and writes that report |
| `make cells` | rebuilds every cell, fails when a pin-access report names another LEF SHA-256 or another OpenROAD version or did not pass, and runs the abutment fixture of every cell in `build/abutment/CELL/` |
| `make test-access` | runs the fixtures' tests on hand-worked test macros and on the seven-site latch |

The pin-access report gives, for each pin, the placements at which it has an access point, its least count of access points and the placement where that count is least, and its count at every placement. `pin_access` stops at a pin with no access point after naming every such pin, so the fixture runs it again without those pins and reports them as having none. `make fixtures` and the abutment fixture run OpenROAD with `JOBS` threads.

| Fixture | Cell | Result | Run |
| --- | --- | --- | --- |
| pin access | cairn_tspclath_1 | D, CLK and Q each reached at all 224 placements, with at least 3 access points | `make fixtures` on the layout of commit b8a10a5, `doc/pin_access/cairn_tspclath_1.md` |
| pin access | cairn_tspclatl_1 | D, CLK and Q each reached at all 224 placements, with at least 3 access points | `make fixtures` on the layout of commit b8a10a5, `doc/pin_access/cairn_tspclatl_1.md` |
| pin access | cairn_tspcdff_1 | D, CLK and Q each reached at all 224 placements, D with exactly 1 access point at each, CLK and Q with at least 3 | `access/fixtures.py pin-access` as `make fixtures` runs it, on the layout of commit 9889ad3, `doc/pin_access/cairn_tspcdff_1.md` |
| abutment | cairn_tspclath_1 | 152 nets routed, no violation left, every pin reached | `.ci/run` on commit d535f02 pinned to 2 cores, 26 s |
| abutment | cairn_tspclatl_1 | 152 nets routed, no violation left, every pin reached | `.ci/run` on commit d535f02 pinned to 2 cores, 24 s |
| abutment | cairn_tspcdff_1 | 152 nets routed, no violation left, every pin reached | `.ci/run` on commit 7014af3 pinned to 2 cores |
| both | the seven-site stick of `tests/cases/access/` | D has no access point at the one placement that the pin-access test tries, nor in the abutment fixture, so both fail | `make test-access` |

`pin_access` judges an access via against the pin's own cell only, so only the abutment fixture sees a neighbour. `detailed_route` judges the shapes that it routes, and not the fixed metal of two abutted cells against each other, which sign-off's abutment check judges. The tool no longer counts landings of its own. A pin that OpenROAD cannot reach fails the fixtures, and nothing in `cairn` passes a cell on pin access.

## Searching a stick

You give a row's devices on a `devices` line and leave its order to the tool (`doc/template.md`, Open rows). `cairn place` takes the first order that passes its own checks, but it does not route. `make search` finds an order that routes and that OpenROAD can reach, and writes it into the stick as row lines, so that `make cells` and every later build use fixed columns.

```
make search CELL=cairn_tspclatl_1
```

| Variable | Meaning | Default |
| --- | --- | --- |
| `CELL` | the cell, found by the `cell` line of a stick in `cells/` | none |
| `FROM` | the least width tried, in sites | the least that holds every row |
| `TO` | the greatest width tried | two sites over `FROM` |
| `LIMIT` | the candidates judged before the search stops | 200 |
| `JOBS` | candidates placed and routed at once, and OpenROAD's threads | 2 |

`access/search.py` tries widths from the least upward. At each width it takes the Euler trails of every row with a devices line from `cairn trails`, in their order, and every start column of each. An arrangement that `cairn place` rejects is counted with the placer's reason and is not a candidate. Each arrangement that places is then tried with the stick's own pin places first and then with each pin moved to every column where its net has a gate or a contact, its track left to the placer. Every such stick that places is a candidate, and candidates are judged in this order. At the stick's own width, the stick as drawn comes first when every searched row has a row line, so a search keeps a drawing that passes and leaves its file as it is.

| Step | A candidate fails when |
| --- | --- |
| `cairn route` | the router leaves a net unrouted |
| abutment fixture, with `detailed_route` stopped after 10 iterations | the fixture fails |
| pin-access screen, every orientation at x phases 1, 3 and 5 and y phases 2 and 5 | a pin has no access point at one of these 24 placements |
| pin-access fixture | a pin has no access point at one of the 224 placements |

The first candidate that passes every step is written back to the stick, with its width, its pin places and its row lines under their devices lines, and its pin-access report goes to `doc/pin_access/CELL.md`. The search stops and fails after `LIMIT` candidates, or when no width up to `TO` holds one that passes. Either way it prints and writes `build/search/CELL/search.md`, which lists every candidate with its width, trails, start columns, pin places and the reason it failed, and counts the arrangements that the placer rejected by reason.

A search rewrites the stick, so you commit it and rebuild the views as after any layout change. A stick whose row line is not an order of its devices line fails `cairn place`.

The two searches below ran at commit 8f9f5ce, each on a copy of its stick in `tests/cases/access/`, as `python3 access/search.py --stick COPY --work FOLDER --limit 600 --jobs 3 --threads 3`, with `--least 6 --most 8` for the high latch. They ran side by side, each pinned to 3 cores of this 8-core machine with `taskset`. That commit's LEF had no Via1 cuts yet (`doc/template.md`, The abstract). With them, both latches pass both fixtures (`make fixtures` and `make cells` at commit b8a10a5), and at commit 38671bd `make search` on each committed stick keeps it as drawn, its first candidate.

| Latch | Stick | Widths tried | Candidates | Kept | Wall time |
| --- | --- | --- | --- | --- | --- |
| cairn_tspclatl_1 | `tspc_latl_open.sym` | 9 | 42 | the 42nd, 9 sites, now `cells/tspc_latl.sym` | 473 s |
| cairn_tspclath_1 | `tspc_lath_open.sym` | 6 to 8 | 159 | the 159th, 8 sites | 464 s |

For the low latch, 76 of the 2560 arrangements of rows at nine sites place. Of the 42 candidates, 39 left a net unrouted, 2 failed the abutment fixture with no access point for D, and the last passed all four steps.

For the high latch, whose stick case puts the bottom NMOS row in one group, no arrangement places at six sites, and all 112 candidates at seven sites left a net unrouted. At eight sites the 47th candidate passed all four steps. It is no narrower than the drawn latch, so `cells/tspc_lath.sym` keeps its rows.

## Characterisation

`make lib` characterises every cell that has a recipe in `char/cells/` on the netlist that `signoff extract` writes from the cell's GDS. It runs ngspice with the kit's models, one thread per run and one run folder per task under `build/char/`, and shares the cores that `JOBS` gives it.

| Command | What it does |
| --- | --- |
| `make lib` | rebuilds the cells, extracts them, takes each area from the LEF just built, and writes `build/lib/cairn_mos_tt.lib`, `cairn_mos_ss.lib` and `cairn_mos_ff.lib`, the report `build/lib/CELL.storage.md` and the Verilog model `build/verilog/CELL.v` |
| `make lib CORNERS="mos_tt mos_ss"` | the same at the corners named. The Verilog model takes its delays from mos_tt, so it is rebuilt only when mos_tt is named |
| `make check-lib` | simulates a CLK to Q delay, a hold entry and the leakage of every state of each cell in the committed tt Liberty again, each latch's CLK to Q in the ff Liberty at its largest CLK slew, and the flip-flop's high pulse width in the ss Liberty, in decks written apart from the characteriser. It then tries each cell's setup and hold where OpenSTA reads them between the constraint slews, at tt, ss and ff (Setup and hold between the slews) |
| `make views` | copies the built Liberty files, storage reports and Verilog into `lib/` and `verilog/` |
| `make datasheets` | writes `doc/datasheets/CELL.md` from the committed Liberty files, a latch beside the kit's latch and a flip-flop beside the kit's flip-flops |

A corner `mos_NAME` is the specification's corner NAME, with its supply and temperature. Sign-off reads the committed copies in `lib/` and `verilog/`, and its rebuilt check compares them with the ones that CI builds.

### The recipe

A recipe gives the cell's function, its storage nodes with the stage that reads each, and its states. A latch's function names its enable, data and output pins. You write the enable as Liberty does, `enable = "CLK"` for a latch transparent while CLK is 1 and `enable = "!CLK"` for one transparent while CLK is 0. A flip-flop's function has `kind = "flip_flop"` and names its clock, its active edge (`edge = "rising"`), its data and its output, and a recipe that names no edge fails. A state names its pin levels, the input walk that reaches it from a DC operating point, and the level of each internal net. The hold states of cairn_tspclath_1 are the reference's cases a, b and c (*Dynamic flip-flops and clocking domino*, section 5), case c after D has fallen, and that state after D rises again. Those of cairn_tspclatl_1 are the same cases with every level turned over, under the same names, so that the CLK slew sweep walks the same cases on both latches. The states of cairn_tspcdff_1 are the four pin levels with CLK at 0 and the rows of the reference's table with CLK at 1 (section 6). Its `[[sweep]]` entries name the walks of the CLK slew sweep, each a list of states one input edge apart: storing 0, storing 1, D falling after a 1 is taken and D rising after a 0 is taken.

At each corner the characteriser first walks every state from a DC operating point and checks that its storage nodes and Q end where the recipe says. The voltages that the walk leaves on every net, including what a clock edge couples onto a floating node, are the `.ic` values from which every later copy of the cell starts. The arcs and the CLK slew sweep walk again at each slew, because what an edge leaves on a floating node depends on its slew. Several copies share one deck, each with its own load, slew or offset.

### What each figure is

| Figure | How it is found |
| --- | --- |
| Allowed droop of a storage node | the move of the node toward the other rail that moves its reader's output by 10% of VDD, from the reader's DC transfer with CLK at the level that makes the latch transparent |
| Delay and transition | input 50% to output 50%, and output 20% to 80%, with a straight input ramp lasting slew / 0.6, at the kit's 7 slews and 7 loads, in steps of at most 5 ps. Before each slew the start state is walked again from a DC operating point with every edge at the sharpest slew, and again with the measured pin's edges at that slew where its walk moves that pin, and the slower start is given |
| Setup, hold and CLK pulse width | bisections of D against the CLK edge that closes the latch or clocks the flip-flop, on the kit's 7 slews of each pin, and of the CLK pulse, on 3 slews. For cairn_tspclath_1 that is CLK falling and a high pulse, given as the min_pulse_width rise_constraint, and for cairn_tspclatl_1 CLK rising and a low pulse, given as its fall_constraint. A latch's other pulse writes nothing, so no width is given for it, as in the kit's latch. cairn_tspcdff_1 is timed against CLK rising, and both of its pulses are given, since a short high pulse leaves stage3 half written and a short low pulse leaves Y or X short of the level that the next rising edge samples. Each of the flip-flop's trials starts with Q at the other level than the one that it must store, so that the edge writes a new value. A trial passes only if, 0.5 ns after its own last edge, Q is within 10% of VDD of its rail and every storage node is within a quarter of its allowed droop of the rail that it should hold, with 1 fF on Q. A node pushed past its own rail has lost nothing. The first entry is searched from -0.6 to 1.4 ns, and every other one about the entries beside it, each to 5 ps |
| CLK to Q of the flip-flop | at each edge of Q, the slowest over the recipe's states with CLK at 0, D at the new level and Q at the old one, each walked both ways |
| CLK max_transition | the walks of cases a, b and c, or the flip-flop's `[[sweep]]` walks, at the kit's slews on CLK, at every corner of the specification, refined by bisection after the first failure. Each walk first walks to its first state from a DC operating point with its CLK edges at the slew swept, and every walk steps at most 5 ps. A slew fails if a stored level is lost, if a storage node ends more than a quarter of its allowed droop off its rail, or if Q moves by more than 0.1 of VDD at an edge where it must hold. The least over the corners clips every CLK table |
| Pin capacitance | charge from the pin's source over the swing, at the sharpest slew |
| Internal energy | the mean of the energy from VDD and the energy into VSS, less the current standing at the end of the window and half of C V² of the load |
| Leakage | the power that the cell draws from VDD in the state, with a source holding each storage node at its level, over the second half of 1 ns started at the recipe's levels. It sums the power from VDD, from each input at 1 and from each source that holds a node at 1, since in use the clock recharges such a node from VDD. A node held at 0 adds nothing, because what flows into it has come from VDD. Where states share pin levels, the greatest is given |

The report `lib/CELL.storage.md` gives the allowed droop of each node at each corner and the slew sweep's result.

Sign-off's arcs check simulates every figure again but three, which the configuration marks as defined otherwise (`models.differs`). Sign-off would accept a hold or a CLK pulse at which Q is right although a storage node is left half written, and it takes leakage from a DC operating point at which a floating node has drifted to where its leakages balance. `make check-lib` simulates a hold entry of each cell, the flip-flop's high pulse at ss and every state's leakage again instead. Without the marks, sign-off's arcs check on commit 4215169 failed the hold of D falling at ff, where the table gives 68.13 ps and Q was right without push-out at -37.12 ps, and the leakage of `!CLK&!D&Q` at tt, ss and ff, which its DC operating point read as 3415 pW at tt. With the Liberty files of commit 9889ad3, before the pulse was marked, it failed the high pulse of cairn_tspcdff_1 at ss and the sharpest CLK slew, where the table gives 198.0 ps and Q was right at 138.6 ps. After a 138.6 ps pulse that writes 1, stage3 floats at 0.442 V, over three times the quarter of its allowed droop (`make check-lib`).

### Setup and hold between the slews

OpenSTA reads a setup or hold between the points of a table by straight lines. Setup bends sharply at small slews, so the characteriser searches setup and hold at each of the kit's 7 slews of its delay tables, on D and on CLK, with CLK's clipped at its max_transition. The pulse widths keep 3 slews of CLK.

The characteriser then tries each table halfway between its slews, at the middle of every span along either pin and at the centre of every cell. The trial takes the mean of the entries that OpenSTA reads there and 5% or 2 ps more, whichever is greater, the shortfall that the requirements allow. Where that trial fails, the characteriser searches the least passing value at that point and raises each of those entries by its difference from the mean. A raised entry asks a few picoseconds more than the cell needs at its own slews.

Setup and hold trials step at most 10 ps. A storage node's end level moves by about 1 mV for each picosecond of setup or hold, and steps of up to 100 ps moved a limit by as much as 10 ps.

`make check-lib` tries what OpenSTA interpolates, with the characteriser's own trial and rule, in `char/tests/simulation_constraints.py`. For each cell at tt, ss and ff, and for setup and hold of each D edge, it reads the committed table at D and CLK slews of 0.0966 ns, and a quarter and three quarters of the way across each cell on the table's diagonal, where the characteriser tries no point. It adds 5% or 2 ps, whichever is greater, and the trial must pass there.

### Results

The datasheets in `doc/datasheets/` set each latch beside sg13g2_dlhq_1, and cairn_tspcdff_1 beside sg13g2_dfrbpq_1 and sg13g2_dfrbp_1, at tt, ss and ff. The flip-flop's page gives sg13g2_dfrbpq_1 twice, from the kit's Liberty and from Cairn's characterisation of its extraction (The kit flip-flop in Cairn's flow), which is the like-for-like column. Beside that column at tt, the flip-flop takes 0.74 of the area, 0.94 and 0.88 of the CLK to Q delay for Q rising and falling, and 0.54 of the CLK energy, with a CLK pin 1.9 times as large. Its hold is positive, where the kit's is negative, because D must wait after CLK rises until stage 2 has pulled Y down (*Dynamic flip-flops and clocking domino*, section 6).

The counts below are from `.ci/run` on a fresh clone of commit 2582169, pinned to 2 cores with `taskset`, for all three cells, which made the same Liberty files as the committed ones.

| Corner | ngspice runs | Copy-nanoseconds |
| --- | --- | --- |
| tt | 405 | 21314 |
| ss | 424 | 22172 |
| ff | 407 | 21013 |
| ff_hot | 32 | 1281 |
| fs, sf, each | 28 | 1032 |

The characterisation stage took 1497 s of wall time on those 2 cores, of which the characteriser took 1495 s, and `make check-lib` took 104 s more.

The CLK slew sweep failed at no slew of the kit's index at any corner for either latch, so each latch's CLK max_transition is the index's last slew. The flip-flop's sweep fails first at ff_hot, where Q moves more than 0.1 of VDD at the rising edge of the storing-0 walk at 0.4364 ns, so its CLK max_transition is 0.4267 ns (`lib/cairn_tspcdff_1.storage.md`). In the storing-0 walk, whose start is reached through CLK edges of the same slew, Q moves furthest at ff_hot, by 0.026 of VDD at the sharpest slew and 0.094 at the CLK max_transition, with 1 fF on Q, against the limit of 0.1.

The sign-off run in CI judged liberty and arcs items of every cell at tt, ss and ff only, and logic items at all six corners. `make check-lib` on the committed Liberty files gave these.

| Figure | Liberty | Second simulation |
| --- | --- | --- |
| cairn_tspclath_1, CLK rising to Q at 0.25 ns and 0.05 pF, Q rising | 0.4124 ns | 0.4123 ns |
| cairn_tspclath_1, CLK rising to Q at 0.25 ns and 0.05 pF, Q falling | 0.3540 ns | 0.3511 ns |
| cairn_tspclatl_1, CLK falling to Q at 0.25 ns and 0.05 pF, Q rising | 0.3785 ns | 0.3785 ns |
| cairn_tspclatl_1, CLK falling to Q at 0.25 ns and 0.05 pF, Q falling | 0.3892 ns | 0.3899 ns |
| cairn_tspcdff_1, CLK rising to Q at 0.05 ns and 0.05 pF, Q rising | 0.2709 ns | 0.2712 ns |
| cairn_tspcdff_1, CLK rising to Q at 0.05 ns and 0.05 pF, Q falling | 0.2431 ns | 0.2424 ns |
| cairn_tspclath_1, hold of D falling after CLK falling, D at 0.0186 ns, CLK at 1.263 ns | 11.73 ps | passes at 11.73 ps, fails 12 ps short |
| cairn_tspclatl_1, hold of D rising after CLK rising, D at 0.0186 ns, CLK at 1.263 ns | 61.39 ps | passes at 61.39 ps, fails 12 ps short |
| cairn_tspcdff_1, hold of D rising after CLK rising, D at 0.0186 ns, CLK at 0.0966 ns | 88.59 ps | passes at 88.59 ps from both stored values, fails 12 ps short with 1 stored |
| cairn_tspcdff_1 at ss, high CLK pulse at 0.0186 ns | 198.02 ps | leaves stage3 0.1345 V off 0 after writing 1, over the quarter of 0.1275 V, and fails 12 ps short |
| cairn_tspclath_1 at ff, CLK rising to Q at 2.5074 ns, 1 fF and 23.4 fF, Q falling | 105.5 and 149.9 ps | 105.5 and 149.9 ps after sharp CLK edges, 102.2 and 146.6 ps after CLK edges of 2.5074 ns |
| cairn_tspclatl_1 at ff, CLK falling to Q at 2.5074 ns, 1 fF and 23.4 fF, Q rising | -25.9 and 23.0 ps | -27.5 and 21.4 ps after sharp CLK edges, -28.2 and 20.8 ps after CLK edges of 2.5074 ns |
| cairn_tspclath_1, leakage of the six `when`s | 149.6 to 217.1 pW | 1.000 times the Liberty figure in each |
| cairn_tspclatl_1, leakage of the six `when`s | 202.0 to 304.0 pW | 0.998 to 1.000 times the Liberty figure |
| cairn_tspcdff_1, leakage of the eight `when`s | 156.2 to 240.1 pW | 1.000 to 1.002 times the Liberty figure |

The CLK to Q entry of the flip-flop lies between the index points of its table, 0.0186 and 0.0966 ns of slew and 0.039 and 0.0648 pF of load. The high pulse at ss fails by a few millivolts, which `signoff/pending` lists as a miss (`miss:char:ss-high-pulse`), with what was found of its cause.

The characteriser holds every storage node at its level with a source while it reads leakage, and counts the current of a source that holds a node at 1 as drawn from VDD, because the clock recharges that node from VDD. The second simulation holds only the nodes that float in each state, from an operating point, and sums the same sources. Before commit ea0cef2 the characteriser left the floating nodes free in its transient. Part of a node's leakage then flowed through its capacitance to CLK, D or VDD and back into that source, so it counted too little for a node floating at 0 and too much for one floating at 1. The low latch's `CLK&!D&!Q` read 157.7 pW that way, where 244.0 pW is drawn, and the second simulation failed it.

## Routed block

`block/` holds `cairn_block`, a small design that places every Cairn cell among the kit's cells in an OpenROAD-flow-scripts run on the ihp-sg13g2 platform. Kit flip-flops launch eight bits on the rising edge of `clk`, kit logic mixes them, and eight cairn_tspclath_1 pass them while `clk` is high. Four of those feed cairn_tspclatl_1, which pass them while `clk` is low, so that each pair takes its bit on the falling edge. The sum of the latched bits and the launched bits is captured on the rising edge, its low four bits by cairn_tspcdff_1, instantiated by name, and its high four by kit flip-flops. The clock period is 5 ns. The configuration names sg13g2_dfrbpq_1 as the flip-flop for the registers that synthesis infers, because synthesis would otherwise map them all onto cairn_tspcdff_1, the smaller cell.

| File | What it is |
| --- | --- |
| `block/cairn_block.v` | the design, which instantiates the Cairn cells by name |
| `block/cairn_block.sdc` | the clock and the port delays, 20% of the period each |
| `block/config.mk` | cairn_block's configuration, which includes `block/cairn.mk` and names sg13g2_dfrbpq_1 for the registers that synthesis infers |
| `block/cairn.mk` | the fragment that brings Cairn into a flow design (Cairn in your design) |
| `block/pdn.tcl` | the block's own power grid |
| `block/post_pdn.tcl` | cairn_block's steps after the power grid, which run the two files below |
| `block/after_pdn.tcl` | the CairnSite rows, cut under the stripes, and the rail check |
| `block/abutted.tcl` | six pairs of Cairn cells fixed abutted |
| `block/after_place.tcl` | the Metal2 clearance check, after detailed placement and after clock tree synthesis |
| `block/checks.tcl` | the two checks, which `block/check.tcl` also runs on a database file |
| `block/timing.tcl` | OpenSTA at tt, ss and ff, the power at tt, the core area and the registers' area |
| `block/gcd.mk`, `block/after_synth.tcl`, `block/liberty.py`, `block/gcd_report.py` | the gcd block's configuration, its register check, the Liberty helper that lists flip-flops, and the comparison report's writer (The gcd block) |

| Command | What it does |
| --- | --- |
| `make block` | runs the flow from clean, with both checks, and times the routed block |
| `make test-block` | runs the tests of the checks, the timing report, the Liberty helper and the comparison report, on small databases and files that the tests build |

The flow writes under `build/block/`, and the timing report and the paths behind it under `build/block/timing/`. `JOBS` sets the flow's cores. Sign-off's routed check judges the final database and GDS, `build/block/results/ihp-sg13g2/cairn_block/base/6_final.odb` and `6_final.gds`, through `[routed]` in `signoff/cairn.toml`. The flow's own LVS step is not used.

### Power grid and placement

The floorplanner makes the CairnSite rows before the CoreSite rows, and followpin rails drawn from them would put VDD on edges that must be VSS. So `block/pdn.tcl` sets the CairnSite rows aside while pdngen draws the Metal1 rails from the CoreSite rows, with a ring and TopMetal1 and TopMetal2 stripes of the platform's sizes. `block/after_pdn.tcl` then makes the CairnSite rows again, cut wherever a row would reach under a TopMetal1 stripe widened by the Metal2 spacing. A Cairn cell crosses the VDD rail on Metal2, and the via stacks from the rails to each stripe carry Metal2 pads, so no Cairn cell may stand under a stripe. Kit cells still use the CoreSite rows there.

| Check | Runs | Fails when |
| --- | --- | --- |
| rail check | after the power grid | the Metal1 rails do not alternate VSS and VDD one CoreSite row height apart, miss a row edge or part of one, or disagree with a row: a CoreSite row in R0 wants VSS below and VDD above, in MX the other way round, and a CairnSite row wants VSS at both edges and VDD in the middle |
| Metal2 clearance check | after detailed placement and after clock tree synthesis | any Metal2 of a Cairn cell, pin or obstruction, touches a power shape on Metal2 or comes nearer to it than the kit's Metal2 spacing table asks for their widths and run, or the block holds no Cairn cell |

The block places its cells with no padding, as a user's block would, so Cairn cells abut each other and kit cells. `block/abutted.tcl` fixes six abutted pairs in the lowest CairnSite rows of orientation R0, so that every run routes abutted Cairn cells. They are cairn_tspclath_1 R0 beside R0 and R0 beside MY, cairn_tspclatl_1 R0 beside MY, cairn_tspcdff_1 R0 beside MY, cairn_tspclath_1 MY beside cairn_tspclatl_1 R0, and cairn_tspcdff_1 MY beside cairn_tspclath_1 R0.

Either check stops the flow with its faults listed. To run one on a database yourself, type `CAIRN_CHECK=rails CAIRN_DB=FILE openroad -no_init -exit block/check.tcl` (or `CAIRN_CHECK=metal2`).

### Timing

`block/timing.tcl` reads the kit's Liberty and Cairn's Liberty of each corner and the SPEF that the flow extracts. It judges setup at tt and ss and hold at tt, ss and ff, after `check_setup` finds every register clocked and every endpoint constrained. A negative slack fails the command, unless `signoff/pending` holds the row `timing:DESIGN:CORNER:CHECK` for it, as `timing:gcd:ss:setup`. Then the command prints the check as open and goes on. A row whose check passes fails the command, so that no row outlives its fault. `block/timing.md` is the committed report, a copy of `build/block/timing/timing.md`, and it names the run that made it.

In `.ci/run` on a fresh clone of commit 2582169 pinned to 2 cores, the routed block stage took 163 s. The flow reports 18% utilisation (cell area over core area). The routed block gave the slacks of `block/timing.md`.

## Cairn in your design

You take Cairn into an OpenROAD-flow-scripts design on ihp-sg13g2 by naming the flip-flop that synthesis may use and adding one include line at the end of its `config.mk`. Run `make` in your Cairn clone first, because the fragment takes the cells' GDS from its `build/gds/`.

Every Cairn cell is dynamic and holds its level on floating nodes, so its CLK must keep toggling. A clock that stops, or that you gate as you might gate the kit's static cells, loses the stored level. The minimum clock frequency is not computed yet (`cairn:spec:fmin` in `signoff/pending`).

```
export CAIRN_FLOP = cairn_tspcdff_1
include /path/to/cairn/block/cairn.mk
```

| The fragment sets | To |
| --- | --- |
| `ADDITIONAL_SITES` | CairnSite |
| `ADDITIONAL_LEFS`, `ADDITIONAL_GDS` | the site LEF and each cell's LEF and GDS |
| `ADDITIONAL_LIBS`, `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS`, `ADDITIONAL_FAST_LIBS` | `lib/cairn_mos_tt.lib`, `cairn_mos_ss.lib` and `cairn_mos_ff.lib` |
| `DONT_USE_CELLS` | every flip-flop of the kit's typical Liberty and of `lib/cairn_mos_tt.lib` but `CAIRN_FLOP`, added to the platform's list |
| `PDN_TCL`, `POST_PDN_TCL` | `block/pdn.tcl`, `block/after_pdn.tcl` |
| `POST_DETAIL_PLACE_TCL`, `POST_CTS_TCL` | `block/after_place.tcl` |

Yosys maps every register of one type to one cell, so the fragment stops the flow when `CAIRN_FLOP` is unset or names no flip-flop. If your design has its own steps after the power grid, set `POST_PDN_TCL` after the include line to a script that sources `block/after_pdn.tcl` first, as `block/post_pdn.tcl` does. The Metal2 clearance check fails a block that holds no Cairn cell.

## The gcd block

The second block is the gcd that OpenROAD-flow-scripts ships for ihp-sg13g2, which no one here wrote. `block/gcd.mk` reads its Verilog, its constraints and its `config.mk` from `$FLOW_HOME/designs` and copies none of them. That gives 20% core utilisation, a place density of 0.88 and a 2.8 ns clock. All of gcd's registers are rising-edge flip-flops, so each build names one flip-flop, and the fragment marks every other flip-flop, the kit's and Cairn's, don't-use.

| Command | What it does |
| --- | --- |
| `make gcd FLOP=cairn_tspcdff_1` | builds gcd from clean in `build/gcd/` with every register cairn_tspcdff_1, checks the registers after synthesis, then times and powers the routed block |
| `make gcd FLOP=sg13g2_dfrbpq_1` | the same flow and settings in `build/gcd_kit/`, timed and powered once with the kit's Liberty and once with sg13g2_dfrbpq_1 characterised by Cairn (The kit flip-flop in Cairn's flow). It runs outside CI |
| `make gcd-timing FLOP=NAME` | times and powers the last build of that flip-flop again without rebuilding it, and `CHARACTERISED=PREFIX` takes `PREFIX_mos_tt.lib` and its companions in place of `block/kit/` |
| `make gcd-report` | writes `block/gcd.md` from the three timing reports |
| `make signoff-gcd` | runs `signoff run signoff/cairn.toml -D block=gcd --only routed` |

The register check after synthesis names the cell of every register of the synthesised netlist, in the log and in `build/gcd/reports/ihp-sg13g2/gcd/base/registers.txt`. It stops the flow when a register is another cell or when no register is the flip-flop named. You can run it on a netlist with `CAIRN_CHECK=registers CAIRN_NETLIST=FILE CAIRN_TOP=MODULE CAIRN_FLOP=CELL openroad -no_init -exit block/check.tcl`.

`block/timing.tcl` reports the power that OpenSTA gives at tt with an input activity of 0.1 per clock period on every input but the clock, the core area and the total LEF area of the registers. For the kit build's second timing, the flow writes copies of the kit's Liberty without sg13g2_dfrbpq_1 under `build/gcd_kit/liberty/`, because OpenSTA takes a cell from the first library that defines it and its power from a later one. The timing fails when a cell is defined twice at one corner, or at none. The kit build holds no Cairn cell, so it runs without the Metal2 clearance check.

### Comparison

`block/gcd.md` sets the three timings side by side and names the run behind each column.

The figures below are from `block/gcd.md`, whose runs were `make gcd FLOP=cairn_tspcdff_1` and `make gcd FLOP=sg13g2_dfrbpq_1` at the commits that it names. Each ratio is the Cairn build over the kit build timed with the Cairn-characterised Liberty, the like-for-like column.

| Figure | Ratio |
| --- | --- |
| Register area, 35 registers | 0.74 |
| Core area | 0.90 |
| Worst setup slack at tt | 1.09 |
| Worst setup slack at ss, both negative | 0.86 |
| Power at tt | 0.88 |
| Power of the registers at tt | 0.40 |

Both builds miss setup at ss by about 1 ns, because the flow repairs the logic at tt alone, and `signoff/pending` keeps that open as `timing:gcd:ss:setup`. Against the kit's own Liberty the Cairn build's power at tt is 0.70 of the kit build's. OpenSTA adds the kit Liberty's unconditional CLK power group to its six conditional ones, so that column overstates the kit flip-flop's clock power.

### The kit flip-flop in Cairn's flow

The like-for-like column times the kit build with sg13g2_dfrbpq_1 characterised by Cairn's own characteriser on its Magic extraction (finding 25 of the design review). You build it with `make kit-lib`, outside CI. `char/kit/extract.tcl` extracts the cell from the kit's GDS with the Magic settings that `signoff extract` uses for Cairn's cells, and `char/kit/netlist.py` gives the netlist the kit schematic's port order and net names. The characteriser then runs `char/kit/sg13g2_dfrbpq_1.toml` at tt, ss and ff, and the goal writes `block/kit/sg13g2_dfrbpq_1_mos_tt.lib`, `_mos_ss.lib` and `_mos_ff.lib`. These files are not library views, and neither `lib/` nor sign-off reads them. The datasheet of cairn_tspcdff_1 and the gcd comparison do.

RESET_B is tied to VDD in every deck, so the files give it a capacitance and no arcs. The storage nodes are the two nets of each loop, net6 and net4 in the master and net5 and net2 in the slave. The recipe gives `sweep = false`, so CLK's tables reach the last slew of the kit's index. The Liberty's leakage states name no RESET_B.

At commit bb205d3, on 4 workers of this 8-core machine while other runs used its other cores, `make kit-lib` took 796 s, in 378 ngspice runs of 22412 copy-nanoseconds. Most of it went to the setup and hold tables, whose CLK slews reach 2.5074 ns.

| Figure at tt | Cairn's characterisation | Kit's Liberty |
| --- | --- | --- |
| CLK to Q, Q rising, 0.0186 ns and 0.001 pF | 0.1347 ns | 0.1563 ns |
| setup of D rising, D and CLK at 0.0186 ns | 0.1148 ns | 0.1125 ns |
| hold of D falling, D and CLK at 0.0186 ns | -0.0844 ns | -0.0342 ns |

Cairn's hold trial passes while the cell stores the right level at the end of its deck, however late Q settles. At the kit's own hold figures the same simulation stores the right level with CLK to Q 10 to 19% late, which suggests that the kit's hold bounds the push-out of CLK to Q. Cairn's bounds none. `signoff/pending` lists that as a miss of the characteriser (`miss:char:hold-push-out`). The extraction, with `pre_layout=0` on each device as in Cairn's netlists, is 1 to 14% faster from CLK to Q than the kit's Liberty.

## Sign-off

The project needs the `signoff` command installed on the machine. `make signoff` runs `signoff run signoff/cairn.toml`, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. `make lvs` and `make drc` run one check each, and a passing run of one check ends in `SIGNOFF PARTIAL`. The specification is the locked `signoff/cairn.limits.toml`, copied from the shared lock.

`signoff/cairn.toml` names the routed block by its folder under `build/`, through the `[vars]` entry `block`, which is `block` unless you give another. `make signoff-gcd` runs `signoff run signoff/cairn.toml -D block=gcd --only routed`, which judges the gcd block. The configuration's name carries the folder, so the library's run reports as cairn-block and the gcd run as cairn-gcd, each in its own folder under `build/signoff/`. The routed check asks for every cell of the library in the block, and gcd holds no latch, so `signoff/pending` lists its two latch items as `tool:` rows. There the register check after synthesis and the routed check of cairn_block stand in.

## CI and budgets

`.ci/run` installs the packages, then runs `make test` with a job for each core of the machine, and prints each stage's wall time. The plan's budgets hold for a machine of 2 cores. The figures below are the stage times of `.ci/run` on a fresh clone of commit 2582169, with all three cells and both blocks, pinned to 2 cores of this 8-core machine with `taskset`, beside the plan's rows. For its first 20 minutes a characterisation ran on the other cores. The pin-access fixture ran apart from CI.

| Plan's row | Budget | Run on 2 cores |
| --- | --- | --- |
| install, tool build, unit and Python tests | 3.5 min | 96 s |
| ten cells: layout, the abutment fixture and the pin-access reports' LEF check | 5 min | 64 s for three cells |
| characterisation of ten cells at three corners, with the second simulations | 25 min | 1601 s for three cells |
| routed block | 4 min | 163 s |
| gcd with cairn_tspcdff_1 | 12 min | 486 s |
| sign-off, whole, with its fault runs | 15 min | 196 s, and 29 s for the gcd block's routed check |
| pin-access fixture, one cell (`make fixtures`, outside CI) | twice the kit flip-flop's CPU time, about 9 min on 2 cores | 35 min 0 s for cairn_tspcdff_1, pinned to 2 cores, on the layout of commit 9889ad3 |
| CI, whole | 60 min on 2 cores | 43 min 55 s |

Two rows are over. Ten cells at the mean cost of these three would take about 89 minutes of characterisation, most of it in the setup and hold tables on 7 slews of each pin and their midpoints (Setup and hold between the slews). The pin-access fixture of the flip-flop, whose D has one access point at each placement, takes about four times its row. Both stay open in `signoff/pending` under `plan:budget:`. The upset study is not built yet, so its row is not measured.

## Test command

```
make test
```
