# Row template

Our cells sit in the same rows as sg13g2_stdcell, so every cell must abut every kit cell in every flip. The template below is what a cell shares with its neighbours. Everything inside it, from the device rows up, is our own and follows from the rule table.

## Measured kit facts

The values were measured from the kit's `sg13g2_stdcell.gds` by `python -m atchain.measure`, over the 84 cells that carry a boundary (189/4), and from `sg13g2_stdcell.lef`. We take the value that most cells share and use it by value in `atchain/template.py`. No kit shape is copied.

| Fact | Value | Cells sharing it |
|---|---|---|
| Cell height | 3.78 um | 84 of 84 |
| Site width (LEF `CoreSite`) | 0.48 um | every cell |
| Metal1 rails (LEF) | 0.44 um, centred on the bottom and top edges, full width | every cell |
| Substrate tap Activ | -0.15 to 0.15 um, full width | 64 |
| NWell tap Activ | 3.63 to 3.93 um, full width | 65 |
| pSD over the substrate tap | -0.18 to 0.18 um | 84 |
| pSD over the p devices | 1.76 to 3.60 um | 72 (bottom), 84 (top) |
| pSD past the cell's sides | 0.07 um | 152 of the pSD regions |
| NWell | 1.75 to 4.17 um | 72 (bottom), 84 (top) |
| NWell past the cell's sides | 0.24 um | 80 |

The cells that differ are those with a butted tap or larger devices (the tap Activ runs into the device row in some of them). The NWell bottom of 1.74 um in four cells meets our 1.75 um as a 10 nm step, which no rule measures.

## What follows from the rules

- The lowest n diffusion edge is 0.48 um, so that an NFET gate keeps pSD.j (0.30 um) from the tap's pSD.
- The highest p diffusion edge is 3.30 um, so that a PFET gate keeps pSD.i (0.30 um) inside the pSD that ends at 3.60 um.
- An n device may be up to 0.96 um wide and a p device up to 1.24 um (NW.d, NW.c and pSD.c from the well and implant edges). The compiler refuses wider ones.
- Tap contacts sit on the site centres (0.24 um plus whole sites), so two abutted cells keep Cnt.b between their contacts.
- Device Activ ends at least 0.105 um (half of Act.b) inside the cell's sides.
