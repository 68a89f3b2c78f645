* csdac6s static transfer, eleven states of the units
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/spice/csdac6s.spice
.param vdd=3.3
* The transient is a DC continuation in steps of 1 s, far longer than any time constant of the
* block, so that every time point is an operating point solved from the one before. Backward
* Euler and a truncation test that never cuts a step keep the steps long. reltol 1e-4 read every
* state within 0.01 nA of reltol 1e-6 on the schematic at tt, ss_hot and ff_cold.
.option klu method=gear maxord=1 trtol=1000 reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 40u
voutp outp 0 1.5
voutn outn 0 1.5

* STATES
* With both outputs held, a unit's current does not depend on the others, so the post script
* builds the 64 codes from eleven states. The run starts with T1 to T7 on, since on the extracted
* block the operating point with every unit off took 190 to 380 more iterations at the three
* corners, which made a run that starts there 1.5 to 1.7 times as long. It takes the unary units
* off one a second, then sends L2, L1 and L0 alone into OUTP, and ends with every unit off at 10 s.
* State 0 (all off) is read at 10 s, states 1 to 3 (L0, L1, L2) at 9, 8 and 7 s, and state
* 3 + m (T1 to Tm) at 7 - m s.
vt1 t1 0 pwl(0 {vdd} 6 {vdd} 7 0)
vt2 t2 0 pwl(0 {vdd} 5 {vdd} 6 0)
vt3 t3 0 pwl(0 {vdd} 4 {vdd} 5 0)
vt4 t4 0 pwl(0 {vdd} 3 {vdd} 4 0)
vt5 t5 0 pwl(0 {vdd} 2 {vdd} 3 0)
vt6 t6 0 pwl(0 {vdd} 1 {vdd} 2 0)
vt7 t7 0 pwl(0 {vdd} 1 0)
vl2 l2 0 pwl(0 0 6 0 7 {vdd} 8 0)
vl1 l1 0 pwl(0 0 7 0 8 {vdd} 9 0)
vl0 l0 0 pwl(0 0 8 0 9 {vdd} 10 0)

xdut vdd vss iref t1 t2 t3 t4 t5 t6 t7 l0 l1 l2 outp outn csdac6s

.control
tran 1 10 0 1
* Every whole second is a corner of the input sources, so it is a time point of the run.
linearize i(voutp)
let current = i(voutp)
compose state values 0 1 2 3 4 5 6 7 8 9 10
compose outp values current[10] current[9] current[8] current[7] current[6] current[5] current[4] current[3]
+ current[2] current[1] current[0]
setscale state
set wr_singlescale
set wr_vecnames
wrdata dc_states.txt outp
.endc
.end
