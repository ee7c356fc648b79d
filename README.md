# Cairn

Cairn is a library of clocked dynamic latches and flip-flops for IHP SG13G2. Every cell is double height (7.56 um) and stands in two 3.78 um rows of sg13g2_stdcell, beside the kit's own cells. The layout of each cell is generated from a stick description by the `cairn` tool, which places the devices, routes Metal1 and Metal2, and writes GDS and LEF.

## Cells

| Cell | Circuit | Pins | State |
| --- | --- | --- | --- |
| cairn_tspclath_1 | TSPC transparent-high latch with a weak PFET half latch on Y, two output inverters | D CLK Q | layout passes sign-off's drc, lvs, pex, lef, abutment and original checks; characterisation not yet done |

The other cells of the plan, and everything not yet met, are listed in `signoff/pending`.

## Folders

| Folder | Contents |
| --- | --- |
| `tool/` | `cairn` sources, CMake build and unit tests |
| `cells/` | stick descriptions (`NAME.sym`) and schematics (`NAME.spice`) |
| `lef/` | committed LEF, written by `cairn` and compared with the rebuilt copy |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | cell template notes and the design review table |

## Building

You need cmake, g++, Boost Graph, LEMON, KLayout, Magic, netgen, ngspice and the kit under `$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs the packages.

| Command | What it does |
| --- | --- |
| `make tool` | builds `build/tool/cairn` |
| `make test-tool` | builds and runs the tool's unit tests |
| `make layout` | places and routes every cell into `build/gds/` and `build/lef/` |
| `make lef` | copies the rebuilt LEF into `lef/` after a layout change |
| `make signoff` | runs sign-off |
| `make check` | the test command: every stage in order, then the pending list |

## Sign-off

The project needs the `signoff` command installed on the machine. `make signoff` runs `signoff run signoff/cairn.toml`, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The specification is the locked `signoff/cairn.limits.toml`, copied from the shared lock.

## Test command

```
make check
```
