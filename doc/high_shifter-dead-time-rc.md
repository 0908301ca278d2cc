# High-side shifter: dead time from an RC

- **Seen:** in the first whole driver the dead time between the halves came from inverter delay,
  87 ps at fast to 229 ps at slow, and it vanished on 20 % pulses.
- **Cause:** a chain of hv gates follows the process, and a delayed copy that has not finished
  its previous edge shortens the next delay.
- **Attempts,** each on all five corners with a parametrised copy of the hs bench outside the
  project (least to most D_on - D_off over the corners):
  1. An RC node charged from x through a PMOS and rppd, then two inverters to the switch gate:
     the inverter stages drove about 0.5 pF each and took 73 to 167 ps apiece, and the dead time
     spread from 172 to 325 ps in the first sizing.
  2. x through rppd into the gate of a single stage whose PMOS is sourced from pg: the stage
     waited for pg and its threshold is a fixed fraction of a small domain at slow, 108 to
     327 ps from the RC node's 50 % point to ng's.
  3. The same stage as a NOR with a series PMOS on x, sourced from VDDH: 107 to 202 ps, with
     a 200 um PMOS on x.
  4. pg through rppd straight into the switch gate: 100 to 161 ps.
- **Fix:** attempt 4. The turn-off and turn-on paths share the inverter pg, so its delay cancels
  and what remains is the RC up to the switch's threshold and the switch's own ramp. ng is
  emptied directly by xngn as x rises, so a short pulse restarts the RC from VMID.
