* csdac9 static transfer, thermometer code 0 to 8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/csdac9.spice
.param vdd=3.3
* KLU factors the extracted netlist with its wire resistors several times faster than the default solver.
.option klu method=gear

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 40u
voutp outp 0 1.5
voutn outn 0 1.5

* CODE
* The code steps up by one every 0.5 us in one transient, with 20 ns edges, and I(OUTP) is read
* 0.45 us into each step. Steps of 1 us give the same currents within 0.2 nA on the extracted
* netlist at tt. A DC sweep of the code fails to converge at some steps on the extracted netlist,
* and its fallback leaves the operating point short of equilibrium.
vd1 d1 0 pwl(0 0 500n 0 520n {vdd})
vd2 d2 0 pwl(0 0 1000n 0 1020n {vdd})
vd3 d3 0 pwl(0 0 1500n 0 1520n {vdd})
vd4 d4 0 pwl(0 0 2000n 0 2020n {vdd})
vd5 d5 0 pwl(0 0 2500n 0 2520n {vdd})
vd6 d6 0 pwl(0 0 3000n 0 3020n {vdd})
vd7 d7 0 pwl(0 0 3500n 0 3520n {vdd})
vd8 d8 0 pwl(0 0 4000n 0 4020n {vdd})

xdut vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 outp outn csdac9

.control
tran 10n 4.45u 0 100n
* Code k is read at 0.45 us + k 0.5 us, point 45 + 50 k of the 10 ns grid.
linearize i(voutp)
let current = i(voutp)
let outp0 = current[45]
let outp1 = current[95]
let outp2 = current[145]
let outp3 = current[195]
let outp4 = current[245]
let outp5 = current[295]
let outp6 = current[345]
let outp7 = current[395]
let outp8 = current[445]
compose code values 0 1 2 3 4 5 6 7 8
compose outp values outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8
setscale code
set wr_singlescale
set wr_vecnames
wrdata dc_outp.txt outp
.endc
.end
