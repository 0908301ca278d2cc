.subckt slice a ab en gn gp ucx dcx pg cn st vmid vddh vss
xshift a ab q qb vmid vss level_shifter
xlow q en gn sp ucx dcx vmid vss low_driver
xhigh sp gp pg cn st vmid vddh vss high_shifter

* WIRE LOADS
* estimates for the short hops inside one slice
xwq q vss cparasitic c=5f
xwqb qb vss cparasitic c=5f
xwsp sp vss cparasitic c=8f
.ends slice
