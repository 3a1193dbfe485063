# Stick format

A stick diagram describes one cell as columns of poly on a fixed pitch, two diffusion rows, gate contacts on named tracks, and the wires between them. `atchain/draw.py` compiles it onto the row template and fails with the stick's line number on anything it cannot draw legally. Device sizes are never typed in the stick: each gate names its instance in the cell's schematic, and the compiler takes W and L from there.

The compiler places the columns on the contacted poly pitch of the rule table (0.51 um), centred in the cell, with the n row resting on its lowest edge and the p row hanging from its highest (see the row template note). It does not compare the stick with the schematic, because `signoff` does that in lvs.

## Example

    # the first lines of an inverter, with each element used once
    cell   at_inv_example
    sites  3
    tracks 1.46 1.80

    p      VDD  [A mp]  Y
    n      VSS  [A mn]  Y

    poly   A  1  t2  left
    m1     Y  p1  n1
    pin    A  g1
    pin    Y  p1

Blank lines and text after `#` are ignored. Names follow the usual identifier rules.

## Statements

| Statement | Form | Meaning |
|---|---|---|
| `cell` | `cell NAME` | the cell's name, also its top cell in the GDS |
| `sites` | `sites N` | width in CoreSite sites (0.48 um each) |
| `tracks` | `tracks Y1 Y2 ...` | heights in um of the horizontal tracks t1, t2 and so on, rising, on the 5 nm grid |
| `p`, `n` | `p TOKENS` | a diffusion row; several lines of one row are joined |
| `poly` | `poly NET COLUMN TRACK [left or right]` | a gate contact |
| `m1` | `m1 NET ELEMENTS` | a Metal1 wire |
| `m2` | `m2 NET ELEMENTS` | a Metal2 wire with a Via1 at each end |
| `via` | `via NET ELEMENTS` | a lone Via1 with its Metal1 and Metal2 landings |
| `pin` | `pin NET ELEMENTS` | a Metal1 wire that is also a pin, labelled at its first point |

## Rows

A row alternates slots and columns, and starts and ends with a slot, so a row of N columns has N + 1 slots. Slot k lies to the right of column k, and slot 0 at the left end. Both rows must have the same number of columns.

| Token | Kind | Meaning |
|---|---|---|
| `[clkn mp_tg2]` | column | a gate on net clkn, drawing instance mp_tg2 of the schematic |
| `\|` | column | no gate in this row; the diffusion breaks here |
| `VDD`, `m` | slot | contacted diffusion on that net, with a Metal1 strap over its contacts |
| `~` | slot | shared diffusion with no contact, between two gates |
| `.` | slot | no diffusion, between two breaks or a break and the cell's edge |

A slot on VDD in the p row, or on VSS in the n row, is strapped to its rail. A slot next to a single gate ends the diffusion there, and a contact next to a break counts as an end. A column whose gates in both rows carry the same net is one poly line from row to row. Otherwise each row's gate is a poly part of its own that runs into the channel only as far as its contact.

## Gate contacts

`poly clkn 13 t4` puts the contact of column 13 on track t4. A column whose rows carry different nets, or which has a gate in one row only, names its part with `p` or `n`, as in `poly m 12p t1`. Every poly part must have exactly one contact.

`left` or `right` moves the contact off its column by 0.085 um and stands its Metal1 landing upright, so that it clears Metal1 in the slot on the other side. The moved landing is 0.26 um tall, so it needs free tracks above and below.

A column with no gate in either row may carry two or more contacts of one net, as in `poly clkn 18 t2` and `poly clkn 18 t6`. The compiler draws a poly line of the least gate length between them, which joins their Metal1 across the tracks in between. Such a jumper lets a net cross from the n side to the p side without a Metal2 link. Its contacts are named with their track, as in `g18@t2`.

## Points and wires

A wire is a list of elements. Points have both coordinates, tracks give a height and columns give a position across the cell.

| Element | Meaning |
|---|---|
| `p3`, `n3` | the strap of contacted slot 3 in the p or n row |
| `g4`, `g4p`, `g4n` | the gate contact of column 4, or of its p or n part |
| `g18@t2` | the contact of column 18 on track t2, where the column has several |
| `t2` | track 2 |
| `c5`, `s5` | the position of column 5, or of slot 5 |
| `s0-0.18` | a position moved by so many um, on the 5 nm grid |

A wire starts at a point, or at a column followed by a track. A track moves the wire up or down to it, a column moves it across, and a point moves it across along the current track and then up or down onto the point. A wire that leaves a strap must head for a track, and meets the strap no nearer its ends than the centre of an end contact. For example, `m1 m n2 t1 g15n` runs from the n strap of slot 2 up to t1 and along t1 to the contact of column 15.

In at_dffr_1, `pin Q p0 t5 s0-0.18 t2 n0` runs the output 0.18 um left of its slot, so that the Q inverter's gate contact keeps M1.b from it.

`m2 sx n3 p3` runs Metal2 from the n strap of slot 3 to the p strap, with a Via1 on each. `via sx s3 t2` adds a third Via1 where that Metal2 crosses track t2. Metal2 inside a cell becomes an obstruction in its LEF.

## Legality

After drawing, the compiler checks the rules that a stick can break and names the lines of the shapes involved: Metal1 and Metal2 width, space and area (M1.a, M1.b, M1.d, Mn.a, Mn.b, Mn.d) and any overlap of two nets on either layer, M1.e against the rails, GatPoly space, Cont and Via1 space, a gate contact's distance to diffusion (Cnt.e), diffusion space, and whether each device fits its row. The kit's own deck in `signoff` remains the judge of the finished cell.
