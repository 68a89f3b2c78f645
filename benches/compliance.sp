* csdac9 output compliance, one unit on at a time, OUTP from 0.5 V to 2.5 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/csdac9.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 40u
voutp outp 0 1.5
voutn outn 0 1.5
ed1 d1 0 vdd 0 0
ed2 d2 0 vdd 0 0
ed3 d3 0 vdd 0 0
ed4 d4 0 vdd 0 0
ed5 d5 0 vdd 0 0
ed6 d6 0 vdd 0 0
ed7 d7 0 vdd 0 0
ed8 d8 0 vdd 0 0

xdut vdd vss iref d1 d2 d3 d4 d5 d6 d7 d8 outp outn csdac9

.control
set wr_singlescale
set wr_vecnames
unset appendwrite
foreach unit 1 2 3 4 5 6 7 8
  alter ed$unit gain = 1
  dc voutp 0.5 2.5 0.02
  wrdata compliance_outp.txt i(voutp)
  set appendwrite
  alter ed$unit gain = 0
end
.endc
.end
