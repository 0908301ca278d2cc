* shared testbench around the whole driver: supplies, source, pad, bond wire and load
.include $ROOT/cells/slice.sp
.include $ROOT/cells/ocostack.sp

.include $ROOT/benches/include/supplies.inc

* DUT
xdut in run fast out vdd vmid vddh 0 ocostack
