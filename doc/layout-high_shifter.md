# High-side shifter layout

The high-side shifter is drawn by `layout/high_shifter.tcl` in the same form as the output stack:
device sizes and connections as named values at the top, the kit's generators for every device,
and hand placement and wiring below. `make layout` writes `build/layout/high_shifter.gds`. The
sizes are those of `cells/high_shifter.sp` on this branch, and they are expected to change with
the shifter's redesign. A change of size is a change of its line, and a change of connection a
change of its `pins` line.

![high_shifter](layout-high_shifter.png)

The picture comes from `$PYTHON_EXE layout/picture.py build/layout/high_shifter.gds high_shifter
doc/layout-high_shifter.png` after `make layout`.

## Floorplan

From left to right the block holds the coupling capacitor, the two rows of transistors, the metal3
risers, the rhigh divider and the dead-time resistor.

- **Coupling capacitor.** Four 30 um x 30 um cap_cmim in two columns. The bottom plates (Metal5)
  are joined along the lower edge and form sp, so their plate capacitance loads the low side. The
  top plates (TopMetal1) are joined along the upper edge and leave on a TopMetal1 tab at the height
  of the x track, where TopVia1 and Via4 take x down to Metal4.
- **Transistors.** The PMOS devices form the upper row and the NMOS devices the lower one, each
  device in its own guard ring. Neighbours share the ring edge between them, and every ring but
  the first in a row is drawn without contacts on its left side, so that the shared edge carries
  one set of cuts. One n-well covers the whole PMOS row. The keeper's inverters (xkip, xkfp over
  xkin, xkfn) come first in their rows, one above the other, with their MOS capacitors next.
- **Divider.** Each half of the divider is cut into 10 rhigh bars of 18.5 um, and the bars of the
  two halves alternate, so that a gradient along the block moves both halves alike. The upper
  half's links are nearer the bars than the lower half's, and both chains end at the lower edge.
- **Dead-time resistor.** xrd stands alone right of the divider, level with the NMOS row.

## Wiring

Every net has a Metal4 track in each group where it is needed: the PMOS gates above the PMOS row,
the PMOS drains and sources below it, the NMOS drains and sources above the NMOS row, and the NMOS
gates below it. Each terminal runs straight to its track on Metal3, over its own device, so that
no two Metal3 lines share a column. Nets with tracks in more than one group (x, xk, st, sd, pg,
ng, xd, gp, cy) meet on Metal3 risers right of the rows. Each track runs only between its
outermost vias.

- Devices of more than one finger carry the output stack's straps, and three spine slots of
  0.6 um (gate, source, drain) over their fingers.
- Devices of one finger keep the generator's own vias. Their contact columns leave through the
  ring on Metal2 towards the drain and source tracks, 0.1 um further out than the columns, to clear
  the gate pad they pass, and the gate pad on the other side leaves towards the gate tracks.
- xsup, xngd and xp5 are drawn with four fingers against two in the schematic, since a strapped
  device needs three slots over its fingers. LVS compares total width, and the extracted netlist
  carries the junctions as drawn.
- The rings of each row are tied at the row's left end, PMOS to vddh and NMOS to vss.

## Ports

| Port | Layer | Place |
|---|---|---|
| sp | Metal5 | lower left corner of the capacitor's bottom plates |
| gp, cy, vddh | Metal4 | right end of their tracks below the PMOS row |
| vmid, vss | Metal4 | right end of their tracks above the NMOS row |

## Checks and extraction

| Figure | Value |
|---|---|
| DRC (kit KLayout deck, antenna and density rules not run) | no violation |
| LVS | 29 devices and 6 ports match |
| Size | 208.9 um x 63.6 um, 13,952 um2 by signoff's count |
| Extracted wiring capacitance | 880 fF, 181 fF of it on x |

The capacitor alone takes 63 um x 64 um, and the transistor rows leave much of their area empty,
so the block can shrink once its sizes settle.

Wiring capacitance by net, from the extraction:

| Net | x | xk | st | sd | pg | ng | gp | cy | xd |
|---|---|---|---|---|---|---|---|---|---|
| fF | 181 | 107 | 110 | 147 | 142 | 125 | 90 | 66 | 57 |

On x, the wiring adds about a third to the 0.6 pF of gates that the coupling ratio was sized for.
We ran the block bench `hs` on the drawn block through a configuration of kind analog with the
project's corners and the row hs_errors, and on the schematic through the same configuration with
`--schematic`.

| Figure | Schematic, typical | Extracted, typical | Extracted, slow |
|---|---|---|---|
| errors | 0 | 0 | 7 |
| gp rise (ps) | 110 | 109 | 158 |
| gp fall (ps) | 134 | 163 | 249 |
| dead time, shortest / longest (ps) | 101 / 104 | 145 / 151 | 195 / 216 |
| propagation delay, rise / fall (ps) | 228 / 340 | 235 / 409 | 384 / 646 |
| input capacitance at sp (fF) | 560 | 685 | |
| x above VDDH (V) | | | 0.285 |

The schematic has no errors at slow. The drawn block misses edges at slow, where the turn-on path
and the dead time have grown with the wiring on x, xd, pg and ng. Its configuration is therefore
not in `signoff/` yet, since it would fail every run until the redesigned shifter meets its rows
with this wiring. The layout is drawn by `make layout` all the same, so the script stays in step.
