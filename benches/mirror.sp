* mirror_p4 ratio, 10 uA sunk from the diode, the output held at the diode's voltage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/mirror_p4.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vin in sink 0
iin sink 0 10u
* The VCVS holds OUT at the diode's voltage, so that the ratio carries no channel-length modulation.
ehold hold 0 in 0 1
vout out hold 0

xdut vdd in out mirror_p4

* An operating point has no sweep, so a vector of its own is the scale of the written row.
.control
op
let point = 1
setscale point
set wr_singlescale
set wr_vecnames
wrdata mirror.txt i(vin) i(vout) v(in) v(out)
.endc
.end
