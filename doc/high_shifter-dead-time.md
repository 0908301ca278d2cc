# High-side shifter: dead time

- A delayed copy of x through two inverters into the ng NOR gave 230 to 350 ps between the
  turn-off and turn-on delays, because each hv inverter takes over 100 ps even lightly loaded.
- Dropping the copy and making the NOR's pull-up weak made the dead time too short (under 40 ps), and
  the slow rise of ng then stretched gp's fall beyond 150 ps.
- A resistor between the NOR's pull-up and ng delayed ng by an RC, but ng then rose as a slow
  exponential and gp's fall took 160 to 190 ps at typical.
- The delayed copy is now x itself through 0.5 kohm of rppd into the gates of xngq and xngd. The
  RC delays the pull-up's enable without slowing ng once it moves, and gives 84 to 126 ps over
  the corners with 2 ps of mismatch.
