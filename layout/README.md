bcd_msb_array layout
====================

The MSB and reference source array (cells/bcd_msb_array.spice with
cells/bcd_trim.spice) drawn by one Magic Tcl script, bcd_msb_array.tcl,
from the kit's device generators (sky130::sky130_fd_pr__nfet_01v8_draw and
sky130::sky130_fd_pr__pfet_01v8_draw).

    make -C layout        # build/layout/bcd_msb_array.gds, .mag cells, .spice
    make -C layout png    # doc/bcd_msb_array.png (KLayout, render_png.py)

The build also writes build/layout/bcd_msb_array.spice: Magic's flat
extraction, capacitance only, with the parallel fingers of each drawn device
merged into one instance with m (ext2spice merge aggressive). A segment stays
one device as in the schematic: 679 instances, as many as the schematic
has devices besides its dummies. The sign-off configuration (signoff/bcd_msb_array.toml)
names it as the block's extraction; the sign-off checks it against the
schematic.

The extraction keeps every wiring capacitor (ext2spice cthresh 0: 5,464,
800 of them written as 0) and writes them sorted, so that every build
simulates alike. Merging those below 0.1 fF to ground halves their number
but saves no Newton iterations, and it moved the bias recovery bench's
trim kicks by up to 28 % (doc/failures.md).

## 1. Drawn topology

Every schematic device is one generator device (fingers = m), or, where it
does not fit a row, 16-finger devices in parallel:

| schematic device | drawn as |
|---|---|
| main segment XA, w=2 l=8, m = 15, 14 or 11 | one device of that many fingers |
| segment cascode XK, w=2 l=0.5 | one device, in the same row as its segment |
| trim bit b <= 3, U_a and U_b (w=1.4 l=8, m = 2^b) | two devices side by side, middle net n on one m2 strap |
| trim bit 4 (m = 16) | one 16-finger device a row over 2 rows; n strapped across the rows in metal 3 |
| reference trim bit b: six levels XU<b>a..f (w=1.4 l=8, m = 3 * 2^b) and cascode XK<b> (m = 3 * 2^b) | one row a level, 16-finger parts above m = 16 (1 to 12 rows a level); middle nets, c and a strapped across the rows in metal 3 |
| rounding unit, four devices in series | four one-finger devices chained in one row |
| bit switch XS (NMOS to S, l = 0.15, w up to 1.68) | one device, beside the S channel |
| bit switch XP (PMOS to VDD, l = 0.5, w = 0.42 to 3.36) | one device; w = 3.36 as two fingers of 1.68 (LVS merges them) |
| dummies | all terminals at VSS; the sign-off's LVS drops them |

The drawn dummies outnumber the schematic's XDUM (36 units): 227 units of
w=2 (ring and segment fill) and about 1,240 of w=1.4 (fill of the trim rows).
They only load VSS with junction capacitance.

## 2. Floorplan

Rows of pitch 3.5 um, all in one orientation, on both sides of a central
channel (x = 0, 24.4 um wide) that holds the 16 S lines in order S0..S15, the
VBN feed, and a second S15 line left of S0 for the reference trim rows on the
left (joined to S15 by a metal-4 bridge at the top of the trim band). Every S
line runs from its pin at the top edge down to its lowest stub, no further.
From the channel outwards each row has four columns:

| column | width | contents |
|---|---|---|
| C1 | 5.2 um | trim bit switches; the P switches in one nwell column, outer edge aligned, the VDD strip outermost; a p-tap beside each N switch |
| C2 | 12.9 um | cascodes (up to 16 fingers of l = 0.5) |
| C3 | 16 finger slots of l = 8 | source segments, trim sources, fill dummies |
| C4 | 1 slot | the ring of dummy units |

- Main array, 34 rows: a dummy row, 16 rows above the centre line, 16 below
  it, a dummy row. Cell k has one row above and one below the centre line at
  the same distance, and one segment on each side of the channel in each:
  its four segments sit symmetrically about the array's centre (common
  centroid in x and y). The reference cell is nearest the centre; the MSB
  cells follow alternately from both ends of the thermometer code. An MSB
  cell's 14-unit segment moves round the four quadrants from cell to cell.
- Trim band, 133 rows below, from the top: the heads of the reference
  trim's bits (its last level with the cascodes, the switches in the head's
  top row; 13 rows left, 14 right), the MSB trims (cells 0..7 on the left,
  8..14 on the right, each in 7 rows beside its own S line), then the tails
  of the reference bits (levels a to e, 60 rows left, 70 right). Each bit,
  largest first, goes to the shorter side (left: bits 1, 3, 4, 5 and the
  rounding unit; right: bits 0, 2, 6); on a side the heads lie in order of
  size, the largest last, so that the reference's switch rows lie in the
  band's top 8 rows. A head joins its tail by a metal-3 line of its own
  (one of five places over the source column). A bit switch row sends its current
  on a metal-2 stub to its S line in the channel.
- The script reads the reference trim's stacks (depth and m of each bit) and
  both trims' switch sizes from cells/bcd_trim.spice and draws them; a stack
  device of another size than w = 1.4, l = 8, or a switch that column C1
  cannot hold, stops the build.
- Ports at the top edge on metal 3: S0..S15, VBN, VBC, VDD. Trim controls
  (TM0..TM74, TR0..TR6, RND0..RND15) on metal 4 at the left and right edges,
  one line a switch row. VSS on the two metal-5 edge bars.

## 3. Metal

| layer | use |
|---|---|
| li, metal 1 | generator contacts; gate bars; source strips down to the row's p-tap rail |
| metal 2 | per row: track T (y + 0.45), track B (y - 0.75), gate track G (y + 1.12), rail-level stubs (y - 1.75) |
| metal 3 | vertical: VSS lines (1.0 um, one a finger slot), VBN lines over C3, VBC over C2, VDD over C1, S lines, straps of multi-row bits |
| metal 4 | VBN centre line (y = 0), trim control lines, the VBC and VDD joins at the top, the S15 bridge |
| metal 5 | VSS straps (2.5 um, every other row) and the two edge bars (4 um) |

## 4. VBN: Kelvin line from the ground centroid

VBN enters at the top edge and runs down the channel on metal 3 to the
array's centre line (y = 0), the centroid of the main sources and of their
ground. There a metal-4 line carries it to the eight VBN lines over the
source columns, which feed every row's gate track. No current flows in the
gate lines, so every gate sees the bias as it is at the centroid, and the
ground drop between the centroid and a segment is common to all cells placed
symmetrically about it.

## 5. Ground drop at 2 mA

Sheet resistances from the kit's extraction rules (sky130A.tech): metal 1
and 2: 125 mohm/sq, metal 3 and 4: 47 mohm/sq, metal 5: 29 mohm/sq; vias a
cut: mcon 9.3 ohm, via1 4.5, via2 3.41, via3 3.41, via4 0.38 ohm.

Current: 1.814 mA in the main segments (929 units of 1.953 uA) in the 34
main rows, about 0.19 mA in the trims at mid code: 2.0 mA.

Path from a source to the VSS edge bars, per side of a main row (29 uA):

| piece | drawn | resistance | current | drop |
|---|---|---|---|---|
| source strip to rail, metal 1 | 1.5 um x 0.23 um | 0.8 ohm | 1.95 uA | 1.6 uV |
| rail between VSS lines, metal 1 | 8.3 um x 0.5 um, fed both ends | 2.1 ohm (x 1/8) | 1.7 uA | 0.5 uV |
| via1 + via2 to a VSS line | one cut each | 7.9 ohm | 1.7 uA | 13.5 uV |
| VSS line to a strap, metal 3 | up to 3.5 um x 1.0 um | 0.16 ohm | 3.4 uA | 0.6 uV |
| via3 + via4 to the strap | one cut each | 3.8 ohm | 3.4 uA | 12.9 uV |
| metal-5 strap, centre column to edge bar | 141 um x 2.5 um | 1.63 ohm, load spread over 133 um | 53 uA a half strap | 46 uV |

Worst source to edge bar: 75 uV, at the innermost finger slot. Across the
array, innermost against outermost slot: 41 uV (the strap's 46 uV less the
5 uV of its last 8 um, plus nothing else: the local pieces are the same for
every row). Both figures are below the 0.2 mV budget at 2 mA. Every main row
holds the same slots, and each cell's two rows lie symmetrically about the
centre line, so the drop between cells is smaller still, if the level above
feeds both edge bars at or symmetrically about the centre line (y = 0).
The trims' 0.19 mA returns to the feed through the metal-3 VSS lines (34 of
1.0 um, 1.4 mohm/um together) and the edge bars (3.6 mohm/um together),
1.0 mohm/um in all: it lifts the lowest main row (58 um below the centre
line) by 11 uV. A cell's two rows share that lift, so cells differ by 6 uV
at most. The taller trim band of this cut moved none of these figures.
Extraction is capacitance only: the sign-off does not see this drop; these
figures are by hand from the drawn metal.

## 6. Figures

Runs of 2026-12-20: `signoff run signoff/bcd_msb_array.toml` (drc, lvs,
pex, the caps bench at tt, ss_cold and ff_hot, the planted fault), and
`signoff sim signoff/bcd_msb_array.toml caps --corner C --schematic` at the
three corners.

| figure | value | run |
|---|---|---|
| area (CELL.area_um2, bounding box) | 213,060 um2 (360.7 um x 590.8 um) | signoff run, lvs |
| wiring capacitance (CELL.wiring_fF) | 31,334 fF | signoff run, pex |
| gate area, main segments | 14,864 um2 | schematic |
| gate area, trim and rounding sources (l = 8) | 36,740 um2 (MSB trims 11,090, reference trim 25,650) | schematic |
| S node, largest (S15) / smallest, tt | 189.4 / 133.8 fF | caps bench, extracted |
| S node, largest / smallest, ss_cold | 168.6 / 136.3 fF | caps bench, extracted |
| S node, largest (S15) / smallest, ff_hot | 264.2 / 138.6 fF | caps bench, extracted |
| S node, MSB cells only, tt | 133.8 to 166.2 fF | caps bench, extracted |
| S node, largest (S15) / smallest, tt / ss_cold / ff_hot | 151.3 / 95.2, 101.3 / 99.6, 220.7 / 97.1 fF | caps bench, schematic (no wiring) |
| VBN load at 10 MHz, tt / ss_cold / ff_hot | 225.1 / 231.5 / 218.5 pF | caps bench, extracted |
| VBC load at 10 MHz, tt / ss_cold / ff_hot | 3.83 / 4.07 / 3.84 pF | caps bench, extracted |

The caps bench (layout/bcd_msb_array_caps.sp) holds every S node at 0.9 V
and the trims at mid code, and drives each S node, VBN and VBC in turn with
1 V of AC at 10 MHz; C = -Im(I) / (2 pi f). The drawn S line and its stubs
add 40 to 70 fF to the schematic's S node. VBC's load is small at 10 MHz:
the cascodes' sources follow their gates.

S15 at mid code carries the reference trim's bit 6 (TR6 on): through its
switch it sees the drains of the 192-finger cascode XK6 and of XP6. Where
the switch is in triode (tt, more so ff_hot) that node is part of S15;
where it saturates (ss_cold) it is not. On the schematic alone S15 is
220.7 fF at ff_hot, above the 200 fF of the s_cap row; drawn, the node adds
84 fF of its own wiring (43 fF to the cascodes' sources within the fingers,
24 fF to VBC), and S15 is 264.2 fF. The row fails at ff_hot on the
schematic already: the drawing cannot bring it under 200 fF.

The gate area is 24 % of the drawn area: the trim band's partly filled rows
(one level a row, filled with dummies) and the metal channel take the rest.

## 7. Limits of this cut

- The trims lie in a band below the main array, each in contiguous rows
  beside its S line, not in the rows of their cells; the reference trim is
  split into heads next to the main array and tails at the bottom.
- The rows hold devices up to w = 2: a trim of wider or longer stack
  devices needs a taller row pitch in its band.
- The reference trim's levels with m of 3, 6 and 12 fill 3, 6 and 12 of a
  row's 16 slots: packing two or more levels in a row would save about 10
  rows.
