# Power breakdown at typical

At the power row's operating point (typical, fast range, 500 MHz, 4 pF, VDDH 5.0 V) the driver
as it stands on this branch takes 327 mW against the 200 mW limit and the plan's 187 mW. The
drivers of the eight slices take 208 mW of it, and most of that is spent inside the low drivers'
own chains, where the clamp paths of the six slices that drive no clamp line cost about 60 mW.
The output stack takes 111 mW, close to its planned share.

## Measurement

benches/power.sp runs the tran_fast stimulus and window with the driver's blocks placed at the
deck's own top level: the input buffer, the enable shifter, the eight slices as their level
shifter, low driver and high-side shifter, the bias ladder, the output stack, the three supply
decoupling capacitors and every wire load of cells/ocostack.sp and cells/slice.sp. The circuit is
the same as in tran_fast. It is flattened because `.probe i(X)` gives the terminal currents of
top-level instances only.

- **Blocks.** The power of a block is the mean over the window of its supply terminal currents
  times the supply node (VDD, VMID at the driver's side of the bench's 1 ohm, VDDH). The loss in
  that 1 ohm is its own item. The deck checks that the blocks add up to the three supplies' total
  within 1 %, and fails otherwise.
- **Load.** The net charge that leaves the stack into OUT over each rising edge, times VDDH and the
  frequency.
- **Stack drains.** The charge that the cascodes' channels put into the joined drains over a rising
  edge, less the charge into OUT, times VDDH and the frequency. PSP reports the channel current
  ids without its sign, so the deck takes the direction from each cascode's own drain-source
  voltage.
- **Dead-time assist.** On a rising edge mn2 carries current from x into the drains while mp2 is
  still off, so that part of the drain and load charge comes from VMID. It is credited at
  VDDH - VMID. On a falling edge mp2 should carry drain charge into y and the y clamp should return
  it to VMID. Any net flow the other way is charged at VMID.
- **Mid nodes.** The rest of the stack: x and y, the cascodes' channel charge and any overlap of a
  clamp with its switch.
- **Driver pins.** The charge that each low driver pushes into gn and sp, and each high-side
  shifter into gp, from the positive part of the pin current, at the swing it is drawn from
  (VMID for gn, sp and cx, VDDH - VMID for gp and cy). cx and cy are counted in slices 0 and 1,
  which own the lines. The rest of each driver's power is its chain.
- **Clamp lines, second reading.** Slices 0 and 1 differ from the others only by the clamp lines
  they drive, so the owners' power less a third of the others' gives the same lines again.

Each edge owns the time from the midpoint with the output crossing before it to the midpoint with
the one after, so that two rising and two falling edges tile two periods. The deck fails when a
crossing is missing, when an edge does not reach 10 % or 90 % of VDDH, or when the edges do not
repeat at the input period. scripts/measure.py runs after the deck and fails it when the output
did not follow the input before the window. VDD, VDDH and the VMID source must hold within 1 % of
their means over the window.

## Start-up on this branch

At the tran_fast stimulus the deck fails at typical, because the high side has not started by the
window (24.5 to 28.5 ns). The output only swings from -0.17 V to 1.73 V there, carried by the
dead-time assist alone, and the supplies deliver 236 mW, 167 mW of it into the low drivers,
which switch as they do once the high side runs. tran_fast itself fails for the same reason
("the last input pulse, at 24.525 ns, is not reproduced at the output").

A 90 ns run of the tran_fast netlist shows the start-up latch releasing between 33 and 36 ns,
23 to 26 ns after the supplies settle. The coupling capacitors have by then been charged with x
held at VDDH while sp switched, so once released x swings from 3.5 V to 5.75 V and drifts back
over more than 50 ns, and the first full output edges come at about 38.6 ns.

The figures below therefore hold run low until 39.6 ns, after the latch has released, and move
the window to 50.5 ns. The driver then switches periodically from its first edge, and the supply
power moves by less than 0.5 mW a period from 42.5 ns on. The post's startup_ns of 32 ns in this
run is the held release, not a start-up time. Edges over the window are 279 ps rise and 167 ps
fall, with a duty error of 10.4 %.

## Power by block

Run A: `signoff sim signoff/ocostack.toml power --corner typical --schematic --at run=0 --at run_at=39.6e-9 --at settle=50.5e-9`, schematic, window 50.5 to 54.5 ns.

| Block | Count | VDD (mW) | VMID (mW) | VDDH (mW) | Total (mW) |
|---|---|---|---|---|---|
| input_buffer | 1 | 0.76 | | | 0.76 |
| level_shifter | 9 | | 3.57 | | 3.57 |
| low_driver, slices 0 and 1 | 2 | | 44.31 | | 44.31 |
| low_driver, slices 2 to 7 | 6 | | 112.65 | | 112.65 |
| high_shifter, slices 0 and 1 | 2 | | -16.48 | 33.85 | 17.38 |
| high_shifter, slices 2 to 7 | 6 | | -32.81 | 66.73 | 33.92 |
| cascode_bias | 1 | | | 0.45 | 0.45 |
| output_stack | 1 | | 12.46 | 98.45 | 110.91 |
| supply decoupling | 3 | 0.00 | -0.04 | 0.05 | 0.00 |
| VMID feed, bench 1 ohm | | | 3.44 | | 3.44 |
| Blocks | | 0.76 | 127.11 | 199.53 | 327.40 |
| Supplies | | 0.76 | 127.11 | 199.53 | 327.40 |

The blocks and the supplies agree to 1e-5 %. The supplies' mean currents are 0.64 mA from VDD,
50.9 mA from VMID and 40.0 mA from VDDH, so the VMID source sources current at this point. A low
driver takes 22.2 mW in an owner slice and 18.8 mW in the others. A high-side shifter takes
8.7 mW and 5.7 mW, and returns about half of what it draws from VDDH into VMID.

## Power by item

Run A, against the plan's budget.

| Item | Budget (mW) | Measured (mW) | How it was obtained |
|---|---|---|---|
| Load, 4.07 pF of charge per edge | 50 | 50.8 | charge into OUT on rising edges |
| Assist on rising edges | in the load | -13.7 | 10.7 pC a period from x into the drains |
| Assist on falling edges | in the load | 5.9 | 4.8 pC a period flows from y into the drains, the wrong way |
| Stack drains, 3.19 pF of charge per edge | 30 | 39.9 | channel charge into the drains less the load's |
| Mid nodes x and y, channel charge, clamp overlap | 35 | 28.2 | rest of the stack |
| Gate drive: gn, sp and gp with their chains | 45 | 134.0 | drivers less the clamp item, so the owners' own clamp paths stay in it |
| Clamp drive, cx and cy | 20 | 74.2 | line loads in the owners, 13.9, and the unloaded clamp paths of slices 2 to 7, 60.3 (run S1) |
| Input buffer and level shifters | 6 | 4.3 | block probes |
| Ladder, dividers and keepers | 1 | 0.45 | ladder alone; the dividers and keepers sit inside the high-side shifters |
| VMID feed, bench 1 ohm | | 3.4 | I²R of the source resistor |
| Supply decoupling | | 0.0 | block probes |
| Total | 187 | 327.4 | supplies |

The stack items add up to the stack's 111.2 mW over the edge windows. The drain charge matches
on both edges (3.19 pF rising, 3.18 pF falling) and lies above the 2.4 pF counted in the plan,
because it includes the charge that the cascodes' channels take and give back at their drains.
The falling-edge assist runs backwards because the y clamp is late: at 50.8 ns gp rises, gn
crosses its midpoint about 70 ps later, and cy reaches the clamp's threshold only as mn1 turns
on, so y follows the drains down through mp2 (5.23 V to 3.36 V while the drains fall from 5.20 V
to 3.18 V) instead of being held at VMID.

The driver items split as follows.

| Driver item | mW |
|---|---|
| gn, eight pins (about 0.2 pF each) | 4.9 |
| sp, eight pins (about 0.6 pF each, the coupling capacitor in series with x) | 14.4 |
| gp, eight pins (about 0.54 pF each) | 14.0 |
| cx, slices 0 and 1 (2.6 pF of line) | 7.9 |
| cy, slices 0 and 1 (1.8 pF of line) | 6.0 |
| Chains, the rest of the sixteen driver blocks | 161.2 |
| Drivers in all | 208.3 |

The owner-minus-other reading gives 6.8 mW for the cx line and 6.1 mW for the cy line, within
1.1 mW of the pin figures. The chains are where the power goes. Of the 16.4 mW that a low driver
of slices 2 to 7 spends inside itself, about 9.4 mW is its clamp path (the cx predrivers and the
200 um and 300 um output pair), which switches whether or not the slice drives a line.

## Savings

Each saving that needs a cell change was run on a copy of this tree under /tmp with the command
of run A, and only the power was read. None of them was checked against the stress, dead-time or
clamp-lead rows.

1. **Clamp paths only in the two owner slices, 55.1 mW (run S1).** Slices 2 to 7 get a low driver
   without xcun, xcup, xdcn, xdcp, xcxu and xcxd and a high-side shifter without xcyn and xcyp.
   The total falls from 327.4 mW to 272.3 mW. The drivers save 60.3 mW and the bench's VMID feed
   2.1 mW, but u1 and e1 lose the predrivers' load, so gn moves earlier in those slices and the
   stack takes 7.3 mW more. The rise goes from 279 ps to 294 ps and the duty error from 10.4 % to
   8.8 %. Removing only the cx output pair (run S1b) leaves the stack within 0.1 mW of run A and
   saves 40.8 mW (286.6 mW).
2. **Drains at the planned capacitance, about 10 mW (estimate, not run).** The drain item scales
   with the charge per edge, and 2.4 pF in place of 3.19 pF would take it from 39.9 mW to 30 mW.
3. **y clamp ahead of gp, about 6 mW and possibly 19 mW (estimate, not run).** A y clamp that
   leads mp1's turn-off removes the backward flow of 5.9 mW, and a falling-edge assist that
   returned as much charge to VMID as the rising one takes from it (10.7 pC) would save about
   13 mW more.
4. **Smaller chains, 6.9 mW on top of S1 (run S3).** With every inner stage of the low driver at
   half width (all but the gn, sp and cx output stages and the RC), the drivers save a further
   19.6 mW, but gn and sp move and the stack takes 13.4 mW more than in S1 (265.4 mW in all).
   Against run A the backward flow on falling edges grows from 4.8 pC to 9.2 pC and the mid nodes
   from 28.2 mW to 43.2 mW. The chains and the stack trade through the switching sequence, so the
   chains can only shrink with the dead time and the clamp lead held.
5. **Decoupling.** The supply and ladder decoupling store charge and take no net power
   (0.003 mW), so there is nothing to gain there.

Savings 1, 2 and 3 together would bring the total to about 245 to 255 mW, so the chains must
still lose about 50 mW to meet the limit.

## Runs

| Run | Tree | Command | Result |
|---|---|---|---|
| A | this branch | `signoff sim signoff/ocostack.toml power --corner typical --schematic --at run=0 --at run_at=39.6e-9 --at settle=50.5e-9` | figures above |
| default | this branch | `signoff sim signoff/ocostack.toml power --corner typical --schematic` | fails, the output does not follow the input in the window |
| tran_fast | this branch | `signoff sim -j 1 signoff/ocostack.toml tran_fast --corner typical --schematic --samples 0` | fails, the same cause |
| start-up | this branch | the tran_fast netlist run to 90 ns with ngspice, saving x, st and sd of slices 0 and 2 | latch release at 33 to 36 ns |
| S1 | copy, clamp paths only in slices 0 and 1 | as run A | 272.3 mW |
| S1b | copy, cx output pair removed in slices 2 to 7 | as run A | 286.6 mW |
| S3 | copy, S1 with the low driver's inner stages at half width | as run A | 265.4 mW |

## Not run

- No corner other than typical, and no VDDH other than 5.0 V.
- The breakdown at the tran_fast window itself, which waits for the high side's start-up fix.
- Runs with the load or the clamps changed. The channel currents gave the stack split directly.
- The stress, dead-time, clamp-lead and edge rows on any of the savings.
- A saving for the drains or the y clamp on a copy. Both are estimates from run A.
- The dividers' and keepers' share inside the high-side shifters, which the probes cannot
  separate. The dividers draw about 2 uA each from 2.5 V, about 0.04 mW for all eight.
