* strdac16 settling at OUT into 0.2 pF, codes 0 to 15, 15 to 0, 0 to 7, 7 to 8 and 8 to 7
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/spice/strdac16.spice
.param vdd=3.3
* KLU factors the extracted netlist with its wire resistors about three times faster than the
* default solver, with the same figures.
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
vrefh vrefh 0 1.5
vrefl vrefl 0 0.5
cload out vss 0.2p

* CODES
* Each step starts its 1 ns edge on the bits at a whole 100 ns and holds its code for 100 ns. The
* post script keeps the same times. B0 to B2 share one waveform, since 7 and 8 differ in every bit.
vb0 b0 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd})
vb1 b1 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd})
vb2 b2 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd})
vb3 b3 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 400n 0 401n {vdd} 500n {vdd} 501n 0)

xdut vdd vss vrefh vrefl b0 b1 b2 b3 out strdac16

.control
* The run starts from the operating point at code 0. Steps of at most 0.5 ns gave t_settle_ns
* within 0.06 ns of steps of at most 0.1 ns, at tt, ss_hot and ff_cold on the schematic and at tt
* and ss_hot on the extracted block, in a fourth of the time or less.
tran 0.1n 600n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata settle_out.txt v(out) v(b0) v(b1) v(b2) v(b3)
.endc
.end
