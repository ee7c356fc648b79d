# Cell template and stick descriptions

You draw a Cairn cell as a stick description, `cells/NAME.sym`, and `cairn` turns it into GDS and LEF. This note tells you what the tool draws around your devices and how to write the stick.

## The template

Every value comes from the kit when the tool runs: rule values from the KLayout rule table, layer numbers from the layer properties, the site, rail width and Metal1 pitch from the kit's LEF, and the well, implant, tap and device-row edges from sg13g2_inv_1 in the kit's GDS.

| Item | As drawn |
| --- | --- |
| Site | `CairnSite`, 0.48 by 7.56 um, in `lef/cairn_site.lef` |
| Columns | one per site, at 0.24 + 0.48 k um |
| Rails | VSS at y = 0 and 7.56 um, VDD at 3.78 um, Metal1, as wide as the kit's |
| Halves | the top half is the bottom half mirrored about y = 3.78 um |
| Device rows | NMOS and PMOS Activ where sg13g2_inv_1 has them, NMOS growing up from the row's lower edge and PMOS down from its upper edge |
| Wells and taps | the kit cell's NWell, pSD and tap strips, with a tap contact on every column |
| Metal1 tracks | every 0.42 um, less the tracks that would crowd a rail, six in each half |
| Gate contacts | on the one track between the NMOS and PMOS rows of each half |
| Metal2 | vertical, on the columns |

## Writing a stick

```
cell cairn_tspclath_1
sites 9
pin D input column 1
row bottom-nmos  VSS  D:0.55  CLK:0.55  Y  ...
```

| Line | Meaning |
| --- | --- |
| `cell NAME` | the cell's name |
| `sites N` | the width in sites |
| `pin NET DIRECTION column C` | a signal pin, `input`, `output` or `inout`, near column C |
| `row NAME COLUMN...` | the columns of `bottom-nmos`, `bottom-pmos`, `top-pmos` or `top-nmos`, from the left |

A column is a contacted diffusion (its net), a gate (`NET:W` or `NET:W:L`, in um) or a break (`.`). Gates in adjacent columns are in series on uncontacted diffusion and must have one width. A chain of columns starts and ends with a contacted diffusion. VSS diffusion belongs in NMOS rows and VDD diffusion in PMOS rows. Each half holds one gate net per column, and gates of one net in one column share a poly line. Neighbouring gate contacts of one net are joined in poly and Metal1.

## What the tool draws for you

Each contacted diffusion gets a Metal1 strip over its contacts. A supply strip runs to its rail. A signal strip covers only the row tracks that it would crowd anyway, so narrow devices leave a track free for routing. An NMOS of 0.56 um or less frees the inner NMOS track, and a PMOS of 0.97 um or less frees the inner PMOS track.

Each pin is a Metal1 bar over three columns on one track, 1.12 um long, so that two Metal2 tracks of a block cross it wherever the cell is placed. The placer puts the bar on the track nearest the pin's net, at the given column or the nearest column where it fits.

In an edge column a contact moves inward so that Activ keeps half of Act.b from the cell's side, and PMOS Activ keeps pSD.c inside the kit's pSD overhang. Two cells then abut in every flip.

## Routing

The router joins each net's terminals on a grid of Metal1 and Metal2 points with LEMON's Dijkstra search, and reroutes with rising history costs until no two nets crowd each other, for at most 60 passes. Crowding is judged on the drawn shapes with the kit's spacing rules, so a via pad or a wire end that sits too close to another net's point blocks that point. A via pad is long across its Metal2 track, except in an edge column, where it turns along the track to keep clear of the next cell. Metal2 costs more than Metal1, so routes stay on Metal1 where they can. A piece of metal under the kit's minimum area grows along its track.

The router stops with the names of the nets left unrouted and writes nothing when it fails.
