* csdac9 dc transfer, thermometer code 0 to 8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/csdac9.spice
.param vdd=3.3
* KLU factors the extracted netlist with its wire resistors several times faster than the default solver.
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 40u
voutp outp 0 1.5
voutn outn 0 1.5

* CODE
* The code is swept as a voltage, and input k goes high once the code passes k - 0.5.
vcode code 0 0
bd1 d1 0 v = v(code) > 0.5 ? {vdd} : 0
bd2 d2 0 v = v(code) > 1.5 ? {vdd} : 0
bd3 d3 0 v = v(code) > 2.5 ? {vdd} : 0
bd4 d4 0 v = v(code) > 3.5 ? {vdd} : 0
bd5 d5 0 v = v(code) > 4.5 ? {vdd} : 0
bd6 d6 0 v = v(code) > 5.5 ? {vdd} : 0
bd7 d7 0 v = v(code) > 6.5 ? {vdd} : 0
bd8 d8 0 v = v(code) > 7.5 ? {vdd} : 0

xdut vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 outp outn csdac9

.control
dc vcode 0 8 1
set wr_singlescale
set wr_vecnames
wrdata dc_outp.txt i(voutp)
.endc
.end
