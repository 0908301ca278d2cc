# Layout: n-well notches between rings of unequal height (NW.b)

With abutted guard rings in the high-side shifter's PMOS row, each device's n-well ends 0.77 um
beyond its ring, and a short device between two taller ones leaves a notch in the merged well. By
a one-finger device that notch is 0.26 um wide, under the 0.62 um of NW.b.

The script now paints one n-well rectangle over the whole PMOS row, as high as its tallest well.
All the row's bodies are at VDDH, so the larger well changes no connection.
