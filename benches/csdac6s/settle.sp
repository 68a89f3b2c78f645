* csdac6s settling into 10 kOhm and 1 pF, codes 31 to 32, 32 to 31, 31 to 0, 0 to 63 and 63 to 0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/spice/csdac6s.spice
.param vdd=3.3
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 40u
rp outp vss 10k
cp outp vss 1p
rn outn vss 10k
cn outn vss 1p

* CODES
* The run starts from the operating point at code 31. Step k starts its 1 ns edge at
* 20 ns + (k - 1) x 0.4 us and holds its code for 0.4 us, about five times the slowest settling.
* The step from 31 to 0 links the carry steps to the full-scale steps and is not judged. The post
* script keeps the same times.
vt1 t1 0 pwl(0 {vdd} 820n {vdd} 821n 0 1220n 0 1221n {vdd} 1620n {vdd} 1621n 0)
vt2 t2 0 pwl(0 {vdd} 820n {vdd} 821n 0 1220n 0 1221n {vdd} 1620n {vdd} 1621n 0)
vt3 t3 0 pwl(0 {vdd} 820n {vdd} 821n 0 1220n 0 1221n {vdd} 1620n {vdd} 1621n 0)
vt4 t4 0 pwl(0 0 20n 0 21n {vdd} 420n {vdd} 421n 0 1220n 0 1221n {vdd} 1620n {vdd} 1621n 0)
vt5 t5 0 pwl(0 0 1220n 0 1221n {vdd} 1620n {vdd} 1621n 0)
vt6 t6 0 pwl(0 0 1220n 0 1221n {vdd} 1620n {vdd} 1621n 0)
vt7 t7 0 pwl(0 0 1220n 0 1221n {vdd} 1620n {vdd} 1621n 0)
vl0 l0 0 pwl(0 {vdd} 20n {vdd} 21n 0 420n 0 421n {vdd} 820n {vdd} 821n 0 1220n 0 1221n {vdd}
+ 1620n {vdd} 1621n 0)
vl1 l1 0 pwl(0 {vdd} 20n {vdd} 21n 0 420n 0 421n {vdd} 820n {vdd} 821n 0 1220n 0 1221n {vdd}
+ 1620n {vdd} 1621n 0)
vl2 l2 0 pwl(0 {vdd} 20n {vdd} 21n 0 420n 0 421n {vdd} 820n {vdd} 821n 0 1220n 0 1221n {vdd}
+ 1620n {vdd} 1621n 0)

xdut vdd vss iref t1 t2 t3 t4 t5 t6 t7 l0 l1 l2 outp outn csdac6s

.control
* Steps of at most 1 ns gave t_settle_ns within 0.07 ns of steps of at most 0.2 ns on the
* schematic at tt, ss_hot and ff_cold, with a fifth of the points. The carry steps, which settle
* within 20 ns, moved by up to 3.5 ns.
tran 0.2n 2020n 0 1n
set wr_singlescale
set wr_vecnames
wrdata settle_out.txt v(outp) v(outn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(l0) v(l1) v(l2)
.endc
.end
