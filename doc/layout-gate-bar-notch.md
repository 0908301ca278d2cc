# Layout: notches in the generated metal2 gate bars (M2.b)

The same DRC run gave 36 violations of M2.b in every segment, all on the hv PMOS devices. With
gate vias and connected gates, the kit's generator paints the metal2 gate bar 0.20 um high
between the vias and 0.29 um high on them. At the 0.78 um finger pitch of a 0.40 um hv PMOS the
notches between the via pads are 0.20 um wide, under the 0.21 um metal2 spacing. The 0.83 um
pitch of the hv NMOS leaves them wide enough.

The script now paints every gate bar over its whole length at the full 0.29 um, which fills the
notches. The widened bar keeps at least 0.33 um from the row's straps and from the guard ring's
tab vias.
