# Layout: one-sided gate contacts and the guard ring (pSD.i, pSD.j)

The one-finger devices of the high-side shifter were first generated with a gate contact on one
side only, so that their gate could leave one way and their contact columns the other. DRC gave
pSD.i and pSD.i1 on the PMOS and pSD.j and pSD.j1 on the NMOS, all on the side without the gate
contact. There the generator places the guard ring 0.25 um from the diffusion, too close for the
0.40 um of pSD around a thick-oxide gate, or from the ring's pSD to an NMOS gate.

The devices now have gate contacts on both sides, which keeps the ring as far as on the strapped
devices. The idle gate pad stays in place, and the contact columns pass it on metal2 0.1 um
further out than the column, with the pad grown outward to the metal2 area rule.
