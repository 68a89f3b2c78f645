* strdac16_string tap voltages between VREFL = 0.5 V and VREFH = 1.5 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/spice/strdac16_string.spice

vrefh vrefh 0 1.5
vrefl vrefl 0 0.5
vss vss 0 0

xdut vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefh vss
+ strdac16_string

* TAPS
* Tap 0 is VREFL and tap 16 is VREFH, so that the post script checks both sources and has all 16
* units. The string current is written apart, since an operating point has no sweep to share.
.control
op
compose tap values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
compose voltage values v(vrefl) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
+ v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(vrefh)
let string = -i(vrefh)
let point = 1
set wr_singlescale
set wr_vecnames
setscale voltage tap
wrdata dc_taps.txt voltage
setscale string point
wrdata dc_string.txt string
.endc
.end
