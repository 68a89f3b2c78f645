* csdac9 start-up with IREF arriving after VDD, code 8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/csdac9.spice
.param vdd=3.3
* KLU factors the extracted netlist with its wire resistors several times faster than the default solver.
.option klu

vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
viref iref iref_sense 0
iref iref_sense vss pwl(0 0 2u 0 2.1u 40u)
voutp outp 0 1.5
voutn outn 0 1.5
ed d 0 vdd 0 1

xdut vdd vss iref d d d d d d d d outp outn csdac9

.control
* A step of at most 10 ns is fine enough for a start-up time of hundreds of ns. The run ends
* 2 us after IREF arrives, so that the last tenth of it, which must hold still, starts well after
* the slowest start-up at the crossings (539 ns at ss_cold).
tran 1n 4u 0 10n
set wr_singlescale
set wr_vecnames
wrdata startup_outp.txt i(voutp) i(viref)
.endc
.end
