* slice of the flattening test
.subckt part a en g vdd vss
xinv a en q vdd vss inverter w=2u
* its own wire
xwq q vss cparasitic c=1f
xdrv q g vdd vss driver
.ends part
