# Layout: contacts on shared guard-ring edges (Cnt.b)

In the high-side shifter the devices of a row share the guard-ring edge between neighbours. The
first DRC run gave 242 violations of Cnt.b (contact spacing 0.18 um) along those edges. Magic
cuts the contacts of each cell separately, so two rings drawn over the same line put two
unaligned rows of cuts on it.

Every device but the first in a row is now generated without contacts on the left side of its
ring (the generator's glc 0). Its ring diffusion and metal1 still lie on the neighbour's right
side, which carries the only row of cuts.
