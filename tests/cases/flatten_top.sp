* two-slice top level for the flattening test
.subckt top in out vdd vss
xbuf in a vdd vss buffer
xs0 a en0 g0 vdd vss part
xs1 a vdd g1 vdd
+ vss part
xcap g0 vss cparasitic c=5f   ; a wire
.ends top
