# Cell template and stick descriptions

You draw a Cairn cell as a stick description, `cells/CIRCUIT.sym`, and `cairn` turns it into GDS and LEF. This note tells you what the tool draws around your devices and how to write the stick. The numbers of the template are in the README's Cell template table, which `cairn template` prints.

## The template

| Item | As drawn |
| --- | --- |
| Site | `CairnSite`, one site column wide and two kit rows high, in `lef/cairn_site.lef` |
| Halves | the top half is the bottom half mirrored about the VDD rail |
| Device rows | NMOS and PMOS Activ where sg13g2_inv_1 has them, NMOS growing up from the row's lower edge and PMOS down from its upper edge |
| Wells and taps | the kit cell's NWell, pSD and tap strips, with a tap contact on every column |
| Metal1 tracks | on the Metal1 pitch, less the tracks that would crowd a rail |
| Gate contacts | on the one track between the NMOS and PMOS rows of each half |
| Metal2 | vertical, on the site columns |

## Writing a stick

```
cell cairn_tspclath_1
sites 7
pin D input column 2 track 10
storage Y stage2
row top-nmos  output_b  stage2:0.55  VSS  D:0.56  CLK:0.56  Y  .
```

| Line | Meaning |
| --- | --- |
| `cell NAME` | the cell's name, which names its GDS, LEF and schematic |
| `sites N` | the width in sites |
| `pin NET DIRECTION column C [track T]` | a signal pin, `input`, `output` or `inout`, near column C, and on Metal1 track T (0 at the bottom) if you give one |
| `storage NET...` | the cell's dynamic storage nodes, which are never pins |
| `row NAME COLUMN...` | the columns of `bottom-nmos`, `bottom-pmos`, `top-pmos` or `top-nmos`, from the left |
| `devices NAME DEVICE...` | the devices of a row, whose order the placer finds (Open rows) |

A column is a contacted diffusion (its net), a gate (`NET:W` or `NET:W:L`, in um) or a break (`.`). Gates in adjacent columns are in series on uncontacted diffusion and must have one width. A chain of columns starts and ends with a contacted diffusion. VSS diffusion belongs in NMOS rows and VDD diffusion in PMOS rows. Each half holds one gate net per column, and gates of one net in one column share a poly line. Neighbouring gate contacts of one net are joined in poly and Metal1.

A weak device, such as a half latch, is a minimum-width gate, or a series stack of them. Its length is bounded by the columns beside it. The placer rejects a gate whose poly would come within Gat.b of the poly or gate contact of another net in the next column of its half, or within Gat.d of a contact's Activ that is taller than the gate.

## Open rows

You can leave the order of a row to the placer. You list the row's devices on a `devices` line and give it no `row` line.

```
devices top-nmos Q/output_b:0.74/VSS VSS/D:0.56/s1 s1/CLK:0.56/Y
```

| Token | Meaning |
| --- | --- |
| `NET/GATE:W[:L]/NET` | a device between two diffusion nets, in either order, with its gate as in a row line |
| `.` | a diffusion break. The devices on each side are ordered apart, and the groups keep their order, one break apart |

The diffusion of each group is a graph with a vertex per net and an edge per device, and the placer orders the group by an Euler trail of that graph. The trails start at the nets that end an odd number of devices, or at every net when none does, in the order in which the nets first appear on the line. At each net a trail takes the unused devices in the line's order. Trails whose columns repeat an earlier trail's are dropped, and the search stops at 1000 trails per group.

Each net that a trail visits is a contacted diffusion, except a net between two gates that only those two devices of the whole cell use, that is no supply, pin or storage node, and whose two gates have one width. That net has no contact, and its gates sit in adjacent columns. So the weak stack `Y/W:0.15:0.3/h1 h1/W:0.15:0.3/h2 h2/W:0.15:0.3/VSS` comes out as `Y W:0.15:0.3 W:0.15:0.3 W:0.15:0.3 VSS`.

`cairn place` tries the trails of the open rows in turn, the lowest open row's trail changing slowest. For each it tries every start column from 0 upward, in the same way, and it keeps the first candidate that passes all its checks. It prints the choice for each open row, numbering the row's trails from 0 as `cairn trails` does.

```
place: row top-nmos: trail 0 of 2 from column 0: Q output_b:0.74 VSS D:0.56 CLK:0.56 Y
```

The placer does not route, so an open row can place and still fail `cairn route`. `make search CELL=NAME` tries the trails, start columns, pin places and widths in turn, routes each candidate, judges it on OpenROAD's fixtures, and writes the first that passes into the stick as row lines (README, Searching a stick). By hand, you pick another trail from `cairn trails STICK.sym`, which prints every trail of each row with a devices line as `trail ROW INDEX COLUMN...`, and paste its columns into a row line, after as many breaks as you want the row to start from.

A row with both a `row` line and a `devices` line is fixed. Its columns, past any breaks at its ends, must be one trail of each group in turn, with one or more breaks between the groups.

| Error | What you do |
| --- | --- |
| `row NAME has no Euler trail: ... it needs a diffusion break` | the group's devices share no net, or more than two of its nets end an odd number of devices. You split the group with a `.` |
| `row NAME is not an order of its devices line` | you correct the row line, or the devices line |
| `none of the N candidates places; the first failed with: ...` | no candidate passed, and the error is the first candidate's. The placer tries at most 5000 candidates |

## What the tool draws for you

Each contacted diffusion gets a Metal1 strip over its contacts. A supply strip runs to its rail. A signal strip covers only the row tracks that it would crowd anyway, so narrow devices leave a track free for routing. An NMOS of 0.56 um or less frees the inner NMOS track, and a PMOS of 0.97 um or less frees the inner PMOS track.

Each pin is a Metal1 bar over three columns on one track, so that two Metal2 tracks of a block cross it wherever the cell is placed. The placer puts the bar at the given column or the nearest column where it fits, on the given track or else on the track nearest the pin's net.

In an edge column a contact moves inward so that Activ keeps half of Act.b from the cell's side, and PMOS Activ keeps pSD.c inside the kit's pSD overhang. Two cells then abut in every flip.

## Routing

The router joins each net's terminals on a grid of Metal1 and Metal2 points with LEMON's Dijkstra search, and reroutes with rising history costs until no two nets crowd each other, for at most 60 passes. Crowding is judged on the drawn shapes with the kit's spacing rules, so a via pad or a wire end that sits too close to another net's point blocks that point. A via pad is long across its Metal2 track, except in an edge column, where it turns along the track to keep clear of the next cell. Metal2 costs more than Metal1, so routes stay on Metal1 where they can. A piece of metal under the kit's minimum area grows along its track.

A pin net or a storage node never takes Metal2 in the edge columns. A neighbour's Metal2 across the cell's side is then at least a column away, with room for a block via's pad between them.

The router stops with the names of the nets left unrouted and writes nothing when it fails.

## The abstract

The LEF gives each pin all the Metal1, Via1 and Metal2 of its net, so that the block router may land on any of it. VDD and VSS are the rails and the Metal1 joined to them. All other metal, and every other Via1 cut, is obstruction. The router needs the cuts to keep V1.b from them. Without them, the block of commit 73bf8ce put a block Via1 on pin D of cairn_tspclatl_1 0.05 um from the pin's own Via1, and sign-off's routed check failed it.

A block wire that runs over or beside a storage node couples onto it, and nothing restores the node. So the LEF also obstructs these, each widened by the layer's spacing and clipped to the cell, short of its left and right sides by the wide-line spacing (Mn.e, 0.24 um). A block wire or via on a neighbour's pin in that neighbour's edge column then keeps its spacing from them. The router keeps storage nodes off Metal2 in the edge columns (Routing), because the LEF cannot obstruct the tracks beyond the cell's side.

| Storage node shape | Obstruction |
| --- | --- |
| Metal1 | Metal2 over it |
| Metal2 | Metal2 one Metal2 pitch to each side of it, and Metal3 over it |

The obstructions stay open around each pin, wherever a block via's Metal2 pad, long along its track, may sit on the bar. The Metal2 and Metal3 obstructions also stay open round every piece of a pin's Metal2, by a via pad's overhang and the wide-line spacing, so that the block can land a via on it from Metal3 and leave on Metal3. No wire of another net fits in that room. Whether the block reaches every pin is judged by OpenROAD, on the pin-access and abutment fixtures (README, Pin access and abutment).
