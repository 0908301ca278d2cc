# Layout: guard-ring tabs against the gate bars (M1.e)

The first DRC run of the output stack gave 12 violations of M1.e in every segment. The guard
ring's metal1 is only a contact wide (0.16 um), so we pushed a 1.6 um wide metal1 tab out of the
ring under each supply spine to carry its via. The tab made the ring locally wider than 0.3 um,
and the generator's metal1 gate bar runs 0.185 um inside the ring. That spacing is legal for
narrow lines (M1.b, 0.18 um) but not for a wide line with more than 1 um of parallel run
(M1.e, 0.22 um).

We cut the tabs to 0.9 um, so the parallel run stays under 1 um, and kept the via 0.3 um out
from the ring centre, clear of the gate bar's metal2. The rule is now met with no change to the
generated devices.
