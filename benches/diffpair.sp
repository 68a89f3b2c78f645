* diffpair_n offset, 20 uA into the tail, drains held at half the supply, input difference swept over +/-20 mV
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/diffpair_n.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vss vss 0 0
itail tail vss 20u
vdrain drain 0 {vdd / 2}
vdp drain dp 0
vdn drain dn 0

* INPUTS
* The common mode stays at 1.5 V and the difference VINP - VINN is split evenly about it.
vcm cm 0 1.5
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

xdut vss inp inn dp dn tail diffpair_n

.control
dc vdiff -20m 20m 1m
set wr_singlescale
set wr_vecnames
wrdata diffpair.txt i(vdp) i(vdn)
.endc
.end
