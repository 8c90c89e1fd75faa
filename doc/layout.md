# Layout of opamp_2stage

We draw the two-stage Miller op-amp in Magic from the sized design file. Python plans every
shape in integer nanometres and Magic draws it, placing the kit's own device generators
(sky130A.tcl) for nfet_01v8, pfet_01v8, res_high_po_0p35 and cap_mim_m3_2.

## Floorplan

The cell is built from four columns, left to right.

- Column 1 holds the first stage. The NMOS input pair M1/M2 sits in two rows, common-centroid
  by units of two fingers that share a drain (ABBA over BAAB). Each pair row has a dummy finger
  at each end whose gate, source and drain are on VSS. Below the pair rows are the tail M5 and
  the bias diode M8. All of these lie inside a p+ guard ring (ptap) on VSS. Above that block the
  PMOS mirror M3/M4 (units ABBA) is placed in an n-well inside an n-tap ring on VDD.
- Column 2 holds the second stage: M6 in its own n-well and n-tap ring on VDD, above M7 in a
  ptap ring.
- Column 3 holds Rz (res_high_po_0p35 with the kit's own guard ring).
- Column 4 holds Cc (cap_mim_m3_2).

X1 reaches Rz's top end. Rz's bottom end (NZ) climbs to met5 and runs straight onto Cc's top
plate, and OUT comes in on met4 to Cc's bottom plate.

Where a row would lie more than 12 um from its ring, a tap strip joined to the ring is placed
between two rows. Magic's LU.2 and LU.3 ask for under 15 um from diffusion to tap.

## Rz and Cc

Rz is one call of the kit's generator with RZ.segments bodies side by side (nx) at a 0.83 um
pitch, inside the generator's own guard ring. RZ.connect in the design file says how we join them.

- In parallel, one met1 bar joins every top end and another every bottom end. X1 comes in on
  met2 over all the top ends, and NZ climbs to met5 from the middle of the bottom bar.
- In series, met1 jumpers join the ends in turn: the bottoms of bodies 1 and 2, the tops of 2 and
  3, and so on. X1 comes in on met2 to the top of the first body only. NZ climbs to met5 from
  the bottom of the last body, and its via stack sits at that end rather than under the middle
  of the row.

A single segment is drawn the same way in both cases. The netlist gives a series Rz as one
instance per body (XRZ1 from X1 to RZ1, XRZ2 from RZ1 to RZ2, and so on, the last on NZ). LVS
merges the chain and compares its total length, so a series drawing against a parallel netlist
fails.

Cc units of one size are stacked in one column by the generator (ny), which joins their top plates
and their bottom plates itself. The NZ run on met5 reaches the top plate and the OUT strap the
bottom plate of the lowest unit.

## Wiring

In each transistor row the gates are joined on met1 over their contacts and reach met2 buses
above the row. Each source or drain stripe runs down on met1 to its net's met2 bus below the
row.

Each net has one vertical met3 trunk per column, which drops via2 onto its buses, and via1 plus
via2 onto a guard ring. Met4 straps join a net's trunks across columns.

## Ports

Every port is labelled on its met3 trunk in the top cell, in column 1 when the net has a trunk
there and in column 2 otherwise.

| port | index | trunk |
|---|---|---|
| VDD | 1 | column 1 |
| VSS | 2 | column 1 |
| INP | 3 | column 1 |
| INN | 4 | column 1 |
| OUT | 5 | column 2 |
| IBIAS | 6 | column 1 |

## Files

`riosize layout DESIGN --out DIR` checks the design file as `riosize cells` does, renders
templates/layout/opamp_2stage.tcl.j2 and runs the script in Magic in batch. With `--script-only`
it writes the script alone.

| file in DIR | contents | written by |
|---|---|---|
| opamp_2stage.tcl | the Magic script | riosize |
| opamp_2stage.mag | the top cell | Magic |
| opamp_2stage_NAME.mag | one generated device | Magic |
| opamp_2stage.gds | the whole layout | Magic |
| run/magic.log | the printout of the run | riosize, from Magic |

Magic loads a .mag that it finds before drawing a cell of that name, so every run starts in a
fresh folder beside DIR, on the same file system. The results are moved into DIR only after
Magic has finished without an error, device cells first and the top cell last. A device cell
that the previous top cell placed and the new one does not is removed. Other files in DIR are
left alone.

A failed run changes nothing in DIR and leaves no folder behind, including DIR itself when it
did not exist. The error line quotes Magic's first error and names a copy of the whole log in
the system's temporary folder (riosize-layout-*.log).

An --out that is the design file, a file, a path under a file or a folder that cannot be
written is refused as bad input (exit 2). A failed or timed-out Magic run exits 1.

## Limits of the drawing

A design that asks for more than the drawing can follow is refused as bad input, naming the key.

| key | limit | reason |
|---|---|---|
| w and l of M1 to M8 | on a 0.01 um grid | the generator centres each finger, and draws l = 0.505 as 0.51 |
| l of M1 to M8 | at least 0.26 um | below it the generator staggers the gate contacts, which this wiring does not follow |
| RZ.l | at least 0.55 um | Magic's full DRC flags P+poly.1a on the generator's own 0.5 um body |
| RZ.segments in series | odd | the last body's bottom end carries NZ to Cc |
