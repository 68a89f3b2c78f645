* csdac6s static transfer, all 64 codes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/spice/csdac6s.spice
.param vdd=3.3
* The same DC continuation as the dc deck, one code a second.
.option klu method=gear maxord=1 trtol=1000 reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 40u
voutp outp 0 1.5
voutn outn 0 1.5

* CODES
* The run starts at code 63 and steps down, one code a second, and code k is read at 63 - k s.
vt1 t1 0 pwl(0 {vdd} 55 {vdd} 56 0)
vt2 t2 0 pwl(0 {vdd} 47 {vdd} 48 0)
vt3 t3 0 pwl(0 {vdd} 39 {vdd} 40 0)
vt4 t4 0 pwl(0 {vdd} 31 {vdd} 32 0)
vt5 t5 0 pwl(0 {vdd} 23 {vdd} 24 0)
vt6 t6 0 pwl(0 {vdd} 15 {vdd} 16 0)
vt7 t7 0 pwl(0 {vdd} 7 {vdd} 8 0)
vl0 l0 0 pwl(0 {vdd} 1 0 2 {vdd} 3 0 4 {vdd} 5 0 6 {vdd} 7 0 8 {vdd} 9 0 10 {vdd} 11 0 12 {vdd}
+ 13 0 14 {vdd} 15 0 16 {vdd} 17 0 18 {vdd} 19 0 20 {vdd} 21 0 22 {vdd} 23 0 24 {vdd} 25 0
+ 26 {vdd} 27 0 28 {vdd} 29 0 30 {vdd} 31 0 32 {vdd} 33 0 34 {vdd} 35 0 36 {vdd} 37 0 38 {vdd}
+ 39 0 40 {vdd} 41 0 42 {vdd} 43 0 44 {vdd} 45 0 46 {vdd} 47 0 48 {vdd} 49 0 50 {vdd} 51 0
+ 52 {vdd} 53 0 54 {vdd} 55 0 56 {vdd} 57 0 58 {vdd} 59 0 60 {vdd} 61 0 62 {vdd} 63 0)
vl1 l1 0 pwl(0 {vdd} 1 {vdd} 2 0 3 0 4 {vdd} 5 {vdd} 6 0 7 0 8 {vdd} 9 {vdd} 10 0 11 0 12 {vdd}
+ 13 {vdd} 14 0 15 0 16 {vdd} 17 {vdd} 18 0 19 0 20 {vdd} 21 {vdd} 22 0 23 0 24 {vdd} 25 {vdd}
+ 26 0 27 0 28 {vdd} 29 {vdd} 30 0 31 0 32 {vdd} 33 {vdd} 34 0 35 0 36 {vdd} 37 {vdd} 38 0 39 0
+ 40 {vdd} 41 {vdd} 42 0 43 0 44 {vdd} 45 {vdd} 46 0 47 0 48 {vdd} 49 {vdd} 50 0 51 0 52 {vdd}
+ 53 {vdd} 54 0 55 0 56 {vdd} 57 {vdd} 58 0 59 0 60 {vdd} 61 {vdd} 62 0)
vl2 l2 0 pwl(0 {vdd} 3 {vdd} 4 0 7 0 8 {vdd} 11 {vdd} 12 0 15 0 16 {vdd} 19 {vdd} 20 0 23 0
+ 24 {vdd} 27 {vdd} 28 0 31 0 32 {vdd} 35 {vdd} 36 0 39 0 40 {vdd} 43 {vdd} 44 0 47 0 48 {vdd}
+ 51 {vdd} 52 0 55 0 56 {vdd} 59 {vdd} 60 0)

xdut vdd vss iref t1 t2 t3 t4 t5 t6 t7 l0 l1 l2 outp outn csdac6s

.control
tran 1 63 0 1
* Every whole second is a corner of the code sources, so it is a time point of the run.
linearize i(voutp)
let current = i(voutp)
let code = vector(64)
let outp = vector(64)
let index = 0
while index < 64
  let outp[index] = current[63 - index]
  let index = index + 1
end
setscale code
set wr_singlescale
set wr_vecnames
wrdata dc_codes.txt outp
.endc
.end
