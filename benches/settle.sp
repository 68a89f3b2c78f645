* csdac9 full-scale settling into 10 kOhm and 1 pF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/csdac9.spice
.param vdd=3.3
* KLU factors the extracted netlist with its wire resistors several times faster than the default solver.
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 40u
rp outp vss 10k
cp outp vss 1p
rn outn vss 10k
cn outn vss 1p
vd d 0 pulse(0 {vdd} 0.1u 1n 1n 1.1u 2.4u)

xdut vdd vss iref d d d d d d d d outp outn csdac9

.control
* A step of at most 1 ns is fine enough for a settling time of tens of ns, where the
* default of 0.2 ns took minutes on the netlist with wire resistors. The run starts from the
* operating point, so the first edge needs no wait before it. Each level holds 1.1 us, just over
* the window of 1 us that the post script asks for.
tran 0.2n 2.3u 0 1n
set wr_singlescale
set wr_vecnames
wrdata settle_out.txt v(outp) v(outn) v(d)
.endc
.end
