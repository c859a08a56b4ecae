# primitives: the device drawers proven on their own (built)

The quench generator needs PMOS devices (OTA, mirrors), an rppd feedback resistor and n-well taps, and the whole SRO
places cells inside cells. Before a block leans on a drawer, this block draws each one at its smallest, a typical
and its largest allowed size, signs it off with the kit's full DRC deck and LVS (hierarchical, sizes compared),
extracts it, and holds each drawn device against the kit's own model. Nothing here is part of the SRO; the block
is a test vehicle that the flow runs like any other (`make BLOCK=primitives views drc lvs pex sim spec datasheet
faults`).

- Declaration: `block.toml` (top cell `primitives`, its 33 ports in the subckt's order: every device terminal, the
  tap rings and `VSS`; the benches; the corner sets). Specification: `spec.tsv`. Planted faults: `faults.tsv`.
  Benches: `benches/dc.cir`, `benches/ac.cir`. The block's own stage: `block.mk` (`sim`). The comparison:
  `compare.py`.
- **Datasheet: `build/primitives/datasheet.md`**, and the table of every comparison with the model's and the
  extraction's figure side by side, and the independent check's table (both also in the datasheet and printed by
  `make BLOCK=primitives sim`): `build/primitives/tables/compare.tsv`, `build/primitives/tables/independent.tsv`.

## The drawers and their stated ranges

The drawers are functions of their parameters in `crates/sg13g2_tech/src/draw.rs`; each checks its parameters
against its stated range before anything is drawn, and reads every dimension from the kit's rules at run time.
The minimum of each range is the kit's (read at run time), the maximum ours:

| drawer | parameter | range | why the maximum |
|---|---|---|---|
| `nmos_standalone`, `pmos` | finger width W/ng | Cnt.a + 2 Cnt.c (0.30 µm) .. 10 µm | a longer finger only adds strip and poly resistance; a wider device takes more fingers |
| | L | Gat.a (0.13 µm) .. 10 µm | long-channel mirrors; longer ones are devices in series |
| | ng | 1 .. 16 | enough to interdigitate an OTA's input pair or a mirror |
| `ntap_ring` | ring width | Cnt.a + 2 Cnt.c (0.30 µm) .. 2 µm | past a few rows the contacts no longer set the tie's resistance |
| | inner side | 0.56 µm .. 50 µm | room for the quench generator's PMOS devices in one well; the whole SRO is held to 0.1 mm2 |
| `rppd` | w | Rppd.a (0.5 µm) .. 10 µm | |
| | l | Rppd.e (0.5 µm) .. 50 µm | about 13 kOhm at 1 µm wide: the quench generator's feedback resistor with margin |

- `pmos`: the NMOS finger pattern, pSD over the p+ Activ (pSD.i around the gate), an n+ tap along the whole width
  below the gate ends (the body terminal), one NWell over both (NW.c around the p+ Activ, NW.e around the tap).
- `ntap_ring`: n+ Activ ring with contact arrays and Metal1, NWell over the ring and everything inside it, so PMOS
  devices inside share the well.
- `rppd`: a straight body along x; GatPoly with a contact head at each end, PolyRes and SalBlock exactly `l` long
  (the length the kit's LVS measures), pSD and EXTBlock around the poly, a ContBar across each head exactly Rppd.c
  from the SalBlock (the kit states Rppd.c as both minimum and maximum), Metal1 over it.
- `nmos_standalone`: the SRO core's `nmos` finger pattern with its strips and gate bar lengthened to Metal1's
  minimum area where a device of one finger or one contact per column falls short (the core's `nmos` keeps its
  drawing: its routing joins those shapes). The strips grow downwards only and the gate pad upwards only, away
  from each other, so the gate's poly stays as short as the contacts allow (`pmos` draws the same way).

## The cells

| cell | what | sizes (min / typ / max) |
|---|---|---|
| `nmos_<size>` | one `sg13_lv_nmos` (ports d g s b) | 0.3/0.13 µm, 1 finger; 4/0.13 µm, 2 fingers; 160/10 µm, 16 fingers |
| `pmos_<size>` | one `sg13_lv_pmos` with its n-well tap (ports d g s b) | 0.3/0.13 µm, 1 finger; 4/0.5 µm, 2 fingers; 160/10 µm, 16 fingers |
| `rppd_<size>` | one `rppd` (ports a b sub) | 0.5 × 0.5 µm; 1 × 10 µm; 10 × 50 µm |
| `rpair` | the two-level cell: two placements of `rppd_typ` in series, the second mirrored (MY) above the first, joined by a Metal1 link in `rpair` (ports a b sub) | - |
| tap rings | drawn in the top, each with its pin `ntap_<size>` | inner side 0.56 / 10 / 50 µm, width 0.30 / 1 / 2 µm |

A device of more than one finger joins its sources by a Metal2 bar over the strips' lower ends and its drains by one
over their upper ends (a column of Via1 on each strip), each bar half the finger's height less a Metal2 space, so
that the bar's resistance in series with every finger stays small; a one-finger device's terminals are its two
strips. Every terminal's pin is drawn on the terminal's own metal in the top (no wire: the comparison sees the
device and its own contacts, not a wire). Each cell stands in a p+ guard ring of its own, 1.5 µm clear; the rings
are joined into `VSS` by a Metal1 bar along each row's ring bottoms and one up the left column. Rows, bottom to
top: NMOS, PMOS, rppd with `rpair`, tap rings.

The views are hierarchical: `primitives.cdl` and `primitives.spice` hold a subckt per cell and `X` calls in the
parents; `primitives.gds` a struct per cell with references; the LEF describes the top. LVS compares the
hierarchical layout with the hierarchical CDL (no black box); the extraction input is flattened (klayout-pex reads
one flat cell).

## The comparisons (`spec.tsv`, `compare.py`)

The model is the kit's device cards at the drawn sizes: the schematic view `primitives.spice`, which writes a MOSFET
as one card per finger with its drawn diffusions (`views::fingers`, as the SRO core's schematic and the extraction
do: the kit's model scales the outer gate fringe as 1/ng, so one `ng=2` card has 12 % less gate capacitance than
two one-finger cards) and an rppd as the kit's `rppd` card; the CDL holds the LVS cards (W, L, ng). The extracted
view is klayout-pex's RC netlist. Both run the same benches at the same corner:

- `dc`: every MOSFET at |Vgs| = |Vds| = `v_bias` (PMOS: source and n-well at `vdd`), its drain current; every rppd
  and the two-level cell at `v_r`, its resistance.
- `ac`: one MOSFET's gate at a time driven with 1 V AC at `f_cg`, every other terminal at AC ground, same bias: the
  gate capacitance is the imaginary part of the gate current over 2 pi `f_cg`.

Rows: the rppd error at res_typ (2 %), its position against the model's own spread at res_wcs and res_bcs (the
extracted value minus the model's at that corner, over the model's move from res_typ to that corner: inside the
spread within 100 %), the two-level cell's error (2 %), the drain current's (3 %) and the gate capacitance's
(10 %), each device at each size.

**Independent check.** `compare.py` also writes a deck of bare kit cards at the CDL's sizes and runs it at every
corner: each MOSFET's drain current, the gate capacitance the PSP model itself reports at that operating point
(cgg + cgsol + cgdol), and each rppd's resistance; and it computes the resistance by hand from the kit's model
files (rsh of the corner's section of `cornerRES.lib` times l / w, plus the head resistance rzspec / w at each
end). The schematic benches must agree with the deck within 0.5 % (current, resistance) and 1 % (capacitance) and
with the hand figure within 3 %, or the stage fails: a bench that measures the wrong quantity (a factor of 2, a
swapped terminal or bias) is caught there, not in the comparison. The extracted view is held the same way: its
gate capacitance against the model's operating-point capacitance plus the C cards the extracted netlist puts on the
gate net, summed from the netlist (2 %; the smallest NMOS: 0.6215 fF by the bench, 0.4815 + 0.1401 fF by the sum),
and its resistance against the hand figure (3 %). `tests/test_primitives_compare.py` plants a
figure just past and just inside each tolerance, on each side, with the other rows exact.

**The rppd's contacts, counted once.** klayout-pex puts the ContBar's via resistance (15 ohm um^2 over the bar's
area, 6.7 ohm at w = 0.5 um) between the resistor's poly terminal and its Metal1; the kit's rppd model already
holds each end's contact head (r3_cmc's end resistance rc = rzspec / w, 70 ohm at w = 0.5 um), fitted from metal to
metal. Counted twice, the smallest resistor read 3.4 % high (407.2 against 393.9 ohm). `signoff/pex.py` drops that
one R at each rppd terminal and says so in the extracted netlist's header (`tests/test_pex_rppd.py`); the SRO core
has no rppd and its extraction is unchanged byte for byte.

**The smallest devices' gate capacitance: not met, out of reach.** A one-finger 0.3/0.13 µm device has 0.48 fF
(NMOS) / 0.40 fF (PMOS) of gate capacitance in the model; the gate's own contact adds what no model card carries:
the poly end cap (Gat.c) and the poly from Activ to the contact, the poly contact pad (Cont with its Cnt.d
enclosure), and the Metal1 pad at Metal1's minimum area (M1.d). The extraction puts 0.14 fF on that net (to the
substrate 0.067 fF from the Metal1 pad and 0.057 fF from the poly, 0.015 fF to drain and source; the PMOS's poly
also couples to its n-well), +29 % against the row's 10 %. By hand the bound is about the same: 0.12 um^2 of field
poly with 2 um of edge and a 0.09 um^2 Metal1 pad hold about 0.1 fF at this process's plate and fringe capacitance,
over 20 % of the device, whatever the drawing. Three drawings were tried (NMOS / PMOS error):

| attempt | drawing | nmos_cg_min | pmos_cg_min |
|---|---|---|---|
| 1 | strips lengthened up and down to M1.d (the gate pad pushed up with them), gate bar lengthened sideways to M1.d | +36.7 % | +43.5 % |
| 2 (kept) | strips lengthened downwards only, gate pad grown upwards only, the gate poly as short as Cnt.e allows | +29.1 % | +35.0 % |
| 3 | as 2 with a square gate pad (0.30 x 0.30 µm) | +29.5 % | +35.4 % |

The typical and largest devices hold the row (+5.7 % / +3.5 % typical, -0.4 % / -0.2 % largest): the contact
structure is fixed while the gate grows with W L. Both rows stay in UNMET with their best figure; a block that
uses a minimum-size device must take its gate load from the extracted view, not from the card.

## Planted faults (`faults.tsv`)

Each is planted through the generator (`sro-gen --block primitives --fault CASE`) and judged by the check's normal
exit; each has a just-inside twin that must pass:

| case | check | twin |
|---|---|---|
| `rppd-contact-moved`: typical rppd's ContBar one grid step towards the SalBlock | DRC, Rppd.c | `rppd-contact-exact`: the same ContBar redrawn by the same path at exactly Rppd.c (the rule is both minimum and maximum, so no other position passes) |
| `pmos-nwell-cut`: typical PMOS's NWell one grid step short of NW.c on the left | DRC, NW.c | `pmos-nwell-min`: the same edge at exactly NW.c |
| `ntap-removed`: typical PMOS's n+ tap left out | DRC, LU.a | `ntap-short`: the tap cut to one contact at its left end |
| `rppd-double-length`: typical rppd drawn at twice the netlist's length | LVS | `rppd-double-both`: drawn and netlisted at twice its length |
| `pmos-half-width`: typical PMOS drawn at half the netlist's width | LVS | `pmos-half-both`: drawn and netlisted at half its width |

plus `none` (LVS of the design as signed off).

## Placing the block (LEF)

The block is a test vehicle and is placed in no design; its LEF is checked like any block's (`flow/lef_check.py`:
KLayout reads it back, its macro is the GDS's bounding box, its pins are the CDL's ports and are what this section
says) and routed by OpenROAD (`make BLOCK=primitives route`).

`build/primitives/views/primitives.lef` describes macro `primitives`, CLASS BLOCK, 183.970 × 104.130 µm. Its origin is the
lower-left corner. `FOREIGN primitives -0.030 -0.030` gives that corner in the GDS cell's coordinates. Every pin lies on
its device terminal's own metal inside the block, with the frame the LEF writer keeps clear around it.

Pins, in macro coordinates (µm), as the LEF gives them:

| pin | direction / use | layer | rectangle | where |
|---|---|---|---|---|
| VSS | inout, ground | Metal1 | (0.030, 0.030)–(0.330, 0.330) | guard ring, the lower-left corner |
| nmos_min_d | inout, analog | Metal1 | (2.345, 1.975)–(2.635, 2.290) | drain strip or bar |
| nmos_min_g | input, analog | Metal1 | (2.105, 2.470)–(2.365, 2.820) | gate Metal1 pad |
| nmos_min_s | inout, analog | Metal1 | (1.835, 1.975)–(2.125, 2.290) | source strip or bar |
| nmos_typ_d | inout, analog | Metal2 | (7.755, 3.130)–(8.045, 3.990) | drain strip or bar |
| nmos_typ_g | input, analog | Metal1 | (7.515, 4.170)–(8.285, 4.330) | gate Metal1 pad |
| nmos_typ_s | inout, analog | Metal2 | (7.245, 2.030)–(8.555, 2.890) | source strip or bar |
| nmos_max_d | inout, analog | Metal2 | (23.545, 7.130)–(169.155, 11.900) | drain strip or bar |
| nmos_max_g | input, analog | Metal1 | (18.370, 12.150)–(174.330, 12.310) | gate Metal1 pad |
| nmos_max_s | inout, analog | Metal2 | (13.165, 2.120)–(179.535, 6.890) | source strip or bar |
| pmos_min_d | inout, analog | Metal1 | (2.655, 17.815)–(2.945, 18.130) | drain strip or bar |
| pmos_min_g | input, analog | Metal1 | (2.415, 18.310)–(2.675, 18.660) | gate Metal1 pad |
| pmos_min_s | inout, analog | Metal1 | (2.145, 17.815)–(2.435, 18.130) | source strip or bar |
| pmos_min_b | inout, analog | Metal1 | (2.140, 17.220)–(2.950, 17.520) | n-well tap Metal1 |
| pmos_typ_d | inout, analog | Metal2 | (9.055, 18.970)–(9.345, 19.830) | drain strip or bar |
| pmos_typ_g | input, analog | Metal1 | (8.630, 20.010)–(9.770, 20.170) | gate Metal1 pad |
| pmos_typ_s | inout, analog | Metal2 | (8.175, 17.870)–(10.225, 18.730) | source strip or bar |
| pmos_typ_b | inout, analog | Metal1 | (8.170, 17.220)–(10.230, 17.520) | n-well tap Metal1 |
| pmos_max_d | inout, analog | Metal2 | (25.835, 22.970)–(171.445, 27.740) | drain strip or bar |
| pmos_max_g | input, analog | Metal1 | (20.660, 27.990)–(176.620, 28.150) | gate Metal1 pad |
| pmos_max_s | inout, analog | Metal2 | (15.455, 17.960)–(181.825, 22.730) | source strip or bar |
| pmos_max_b | inout, analog | Metal1 | (15.450, 17.220)–(181.830, 17.520) | n-well tap Metal1 |
| rppd_min_a | inout, analog | Metal1 | (2.030, 33.040)–(2.290, 33.500) | terminal a Metal1 |
| rppd_min_b | inout, analog | Metal1 | (3.090, 33.040)–(3.350, 33.500) | terminal b Metal1 |
| rppd_typ_a | inout, analog | Metal1 | (8.350, 33.040)–(8.610, 34.000) | terminal a Metal1 |
| rppd_typ_b | inout, analog | Metal1 | (18.910, 33.040)–(19.170, 34.000) | terminal b Metal1 |
| rppd_max_a | inout, analog | Metal1 | (24.170, 33.040)–(24.430, 43.000) | terminal a Metal1 |
| rppd_max_b | inout, analog | Metal1 | (74.730, 33.040)–(74.990, 43.000) | terminal b Metal1 |
| rpair_a | inout, analog | Metal1 | (79.990, 33.040)–(80.250, 34.000) | terminal a Metal1 |
| rpair_b | inout, analog | Metal1 | (79.990, 34.940)–(80.250, 35.900) | terminal b Metal1 |
| ntap_min | inout, analog | Metal1 | (2.070, 48.060)–(3.230, 48.360) | bottom side of the tap ring |
| ntap_typ | inout, analog | Metal1 | (8.310, 48.060)–(20.310, 49.060) | bottom side of the tap ring |
| ntap_max | inout, analog | Metal1 | (25.390, 48.060)–(79.390, 50.060) | bottom side of the tap ring |
