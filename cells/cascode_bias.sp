* cascode_bias
.subckt cascode_bias vddh vbn vbp vss

* LADDER
* about 60 kohm in all, 0.48 / 0.04 / 0.48 of it, so about 80 uA at 5 V
xrtop vddh vbn vss rppd w=0.5u l=55.4u
xrmid vbn vbp vss rppd w=0.5u l=4.6u
xrbot vbp vss vss rppd w=0.5u l=55.4u

* DECOUPLING
* Each tap is split between both rails in its own ratio, so it follows VDDH through the power-up ramp
* instead of lagging by the ladder's RC of several microseconds.
xcnh vddh vbn cap_cmim w=30u l=30u m=58
xcnl vbn vss cap_cmim w=30u l=30u m=54
xcph vddh vbp cap_cmim w=30u l=30u m=82
xcpl vbp vss cap_cmim w=30u l=30u m=89
.ends cascode_bias
