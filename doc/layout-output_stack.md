# Output stack layout

The output stack is drawn by `layout/output_stack.tcl`, which places the kit's Magic device
generators by hand and wires them with painted metal. `make layout` runs it through
`layout/build.tcl` and writes `build/layout/output_stack.gds` and `build/layout/stack_segment.gds`,
then `layout/finish_gds.py` adds the EXTBlock layer that Magic leaves off the rppd bars. Nothing
that the script writes is committed.

![output_stack](layout-output_stack.png)

The picture comes from `$PYTHON_EXE layout/picture.py build/layout/output_stack.gds output_stack
doc/layout-output_stack.png` after `make layout`. It shows wells, active, poly and metal1 to
metal5.

## Floorplan

The eight segments are one cell, `stack_segment`, placed eight times side by side at a pitch of
39.58 um. The cells abut, so the metal4 buses and the metal5 drain rail of neighbouring segments
join without extra wiring. Below each segment sits its own damping bar, and the OUT bus runs
along the bottom of the block.

Inside a segment the four switching and cascode devices form the main column on the left, from
the top mp1, mp2, mn2 and mn1. The clamps form a second column on the right. The y clamp is
centred on the gap between mp1 and mp2 and the x clamp on the gap between mn2 and mn1, so each
clamp sits beside the two devices whose mid node it holds. Every device has its own guard ring,
and rings are 3 um apart, wells included.

| Device | W / L (um) | Fingers | Rows | Outline (um) | Ring and well |
|---|---|---|---|---|---|
| mp1 | 260 / 0.40 | 52 | 4 | 12.70 x 25.54 | n-well ring, vddh |
| mp2 | 400 / 0.40 | 80 | 5 | 15.04 x 31.48 | n-well ring, vddh |
| mn2 | 200 / 0.45 | 40 | 2 | 18.48 x 12.96 | substrate ring, vss |
| mn1 | 80 / 0.45 | 16 | 1 | 15.14 x 7.02 | substrate ring, vss |
| x clamp | 160 / 0.40 | 32 | 2 | 15.04 x 13.66 | own n-well ring, vmid |
| y clamp | 120 / 0.45 | 24 | 2 | 11.84 x 12.96 | substrate ring, vss |
| damping bar (each of 8) | 20 / 7.1 | | | 20.36 x 8.32 | none |

Fingers are 5 um wide, as in the schematic. The segment is 39.58 um x 92.66 um (3,668 um2) and the
whole block 316.64 um x 111.62 um (35,343 um2).

## Wiring

We keep each metal to one job.

- Metal1 is the generators' own: one strip per contact column, gate bars and guard rings.
- Metal2 carries two straps over every row of fingers. The drain strap covers the upper half of
  the row and lands on the inner contact columns, the source strap covers the lower half and
  lands on the outer ones, so the drain has the smaller junction. The generator's gate bars run
  along the top and bottom of each row.
- Metal3 spines run vertically over each column in four slots of 1.6 um with 0.8 um gaps, and
  drop via2 onto the straps or gate bars of the devices that they serve.
- Metal4 buses run horizontally across the whole segment and pick up the spines with via3. Two
  short metal4 links join each clamp's mid-node spine to the main column's.
- Metal5 carries the joined drains and OUT.

| Slot | Main column | Clamp column |
|---|---|---|
| 1 | gates: gp up to the top edge, vbp, vbn, gn down to the bottom edge | mid node: y, x |
| 2 | supply: vddh over mp1 and mp2, vss over mn2 and mn1, rings included | vmid: clamp sources and the x clamp's ring |
| 3 | mid node: y from mp1 to mp2, x from mn2 to mn1 | gates: cy, cx |
| 4 | drain: mp2 and mn2 down to the rail | y clamp ring, down to the vss bus |

The metal4 buses lie over the devices that they feed: vddh over mp1, vbp over mp2, cy and the y
link over the y clamp, vmid in the gap between the halves, vbn over mn2, cx and the x link over the
x clamp, and vss over mn1. The supply buses are 3 um high, the others 2 um.

Each segment's drain spine ends on a 3 um metal5 rail along the segment's bottom edge, through the
same via stack in every segment. The rails of the eight segments form the joined drain node. A
metal5 strap drops from the rail onto the upper contact row of the bar below, and the lower rows of
all bars land on the OUT bus. Every segment therefore reaches the joined drains and its bar through
identical wiring. The gn lines continue in metal3 past the bars to the bottom edge.

Guard-ring metal1 is only a contact wide, too narrow for a via, so each ring gets a metal1 tab
pushed outward under a spine, kept under 1 um long for M1.e (see the note on guard-ring tabs).

## Ports

Every port is labelled in the top cell.

| Port | Layer | Place |
|---|---|---|
| gp0 ... gp7 | metal3 | top edge, over each segment's main column |
| gn0 ... gn7 | metal3 | bottom edge, left of each bar |
| vddh, vbp, cy, vmid, vbn, cx, vss | metal4 | left edge, on the buses |
| out | metal5 | right end of the OUT bus |

`stack_segment` has the same buses and pins with gn, gp and the drain rail (drain) as its own
ports, so that the segment bench can run on the drawn segment.

## Checks and extraction

| Figure | output_stack | stack_segment |
|---|---|---|
| DRC (kit KLayout deck, antenna and density rules not run) | no violation | no violation |
| LVS (Magic and netgen through signoff) | 49 devices and 24 ports match | 6 devices and 10 ports match |
| Area | 35,343 um2 | 3,668 um2 |
| Extracted wiring capacitance | 4,141 fF | 486 fF |

`make layout drc lvs pex` takes about 70 s on two cores from an empty build/layout.

The largest wiring capacitances of a segment are drain to y (44 fF) and vddh to y (44 fF), mostly
between neighbouring contact strips of mp1 and mp2, then gp to vddh (38 fF).

The analog configuration `signoff/output_stack.toml` runs the segment bench on the drawn segment
(row segment_stress, VDDH 5.5 V, VMID -3 % and +3 %, 20 % and 80 % duty, every corner). Its worst
peak is 3.02 V (slow, 80 % duty, VMID +3 %).

| Corner | 20 %, VMID -3 % | 20 %, VMID +3 % | 80 %, VMID -3 % | 80 %, VMID +3 % |
|---|---|---|---|---|
| typical | 2.92 | 2.92 | 2.92 | 2.92 |
| slow | 2.97 | 2.93 | 2.97 | 3.02 |
| slow_cold | 2.92 | 2.92 | 2.94 | 2.93 |
| fast | 2.93 | 2.93 | 2.91 | 2.90 |
| fast_hot | 2.92 | 2.92 | 2.92 | 2.92 |

The table is peak |Vgs|, |Vds| or |Vgd| in volts, from `signoff run signoff/output_stack.toml`.
At slow, 80 % duty and VMID -3 % the drawn segment gives 2.97 V and the schematic 3.13 V
(`signoff sim signoff/output_stack.toml stack_segment --corner slow --at vddh=5.5 --at
vmid_pct=-3 --at duty=80 --schematic`).

In `signoff/ocostack.toml` both output_stack and stack_segment have their layout keys, so every
top-level row simulates the extracted stack and the segment bench the extracted segment.
output_stack is the listed parent, and its netlist is flat, so it carries its own eight
segments. The segment bench instantiates stack_segment by name and gets that cell's own
extraction, which is the same drawn cell.

## Extracted devices and simulation time

Magic extracts every finger as a device of its own, 50 in a segment and 400 in the stack against
6 and 48 in the schematic. Simulation time follows the device count.

| Run | Schematic | Extracted |
|---|---|---|
| segment bench, one point | 2 s | 33 to 37 s |
| tran_fast at typical | 2 min 21 s | 10 min 53 s |

The tran_fast times are from `signoff sim signoff/ocostack.toml tran_fast --corner typical
--samples 0 -j 1`, with and without `--schematic`, on a shared machine. That run gave a rise of
135 ps, a fall of 116 ps and 235 mW extracted, against 156 ps, 125 ps and 239 mW on the schematic
without the wire-load estimate. Every top-level deck slows by about the same factor, so a whole
`signoff run signoff/ocostack.toml` and its 50 mismatch samples take about four to five times
their schematic CPU time.

With the kit's PSP model the drain junction of 80 separate fingers (w = 5 um, ng = 1, with their
own areas and perimeters) is not the same as that of one device of the same total (w = 400 um,
ng = 80, the summed areas and perimeters). For mn2's fingers held off with 2 V on the drain, an
AC run at 100 MHz on the typical models gave 185 fF against 137 fF of drain capacitance. The summed device agrees with the schematic's own junction estimate. The
extracted stack therefore carries more drain junction capacitance than the schematic, as well as
its wiring. Merging the fingers in the extracted netlist would bring the time back near the
schematic's, but it changes the figures (3.20 V against 2.97 V of peak stress on one segment
point), so we simulate Magic's netlist as it comes.

## Changing sizes

Each device is one line at the top of the script: total width, length, fingers and rows. The
script recomputes the outlines, columns, bands and rails from the generated cells. A device that a
spine taps needs at least 8.8 um of fingers in a row (four slots), so the rows must be chosen
with that in mind. The script stops with a message when a slot falls outside a device's fingers,
when two metal4 bands come closer than 0.6 um, or when a bar would cover a gn line.
