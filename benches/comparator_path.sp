* comparator_path: phase at 36 MHz from the comparator inputs to the preamplifier outputs

Vdd vdd 0 {vdd}
XBIAS vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 bias

* bias outputs that this bench does not use
XL0 iref iref 0 0 sg13_lv_nmos w=4u l=1u ad=1.16p as=1.16p pd=4.6u ps=4.6u
XL1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=2.6u ps=2.6u
XL2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=2.6u ps=2.6u
XL3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=2.6u ps=2.6u
XL6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=2.6u ps=2.6u

* node X at its working level, driven through the gyrator's node resistance
Vxp sxp 0 dc 0.75 ac 0.5
Vxn sxn 0 dc 0.75 ac -0.5
Rxp sxp xp 2k
Rxn sxn xn 2k

XBUF vdd 0 xp xn outp outn ib4 buffer
Rmix outp outn 10k
Cmix1 outp 0 1p
Cmix2 outn 0 1p

* comparator enabled, out of auto-zero, latch in reset
Ven en 0 {vdd}
Raz az 0 100
Rclk clk 0 50
XCMP vdd 0 outp outn clk az en ib5 cmp en comparator
Ccmp cmp 0 5f

.control
set num_threads=1
op
ac lin 1 36e6 36e6
let pin = v(outp)-v(outn)
let pre = v(xcmp.on)-v(xcmp.op)
let buf = v(outp)-v(outn)
let path = cph(pre)-cph(pin)
let path_deg = 180/pi*(path-2*pi*floor((path+pi)/(2*pi)))
let gain = mag(pre/pin)
let bufph = 180/pi*(cph(buf)-cph(v(xp)-v(xn)))
let gate = v(xcmp.gp)-v(xcmp.gn)
let leadph = 180/pi*(cph(gate)-cph(pin))
let preph = 180/pi*(cph(pre)-cph(gate))
echo "lead_phase_deg = $&leadph"
echo "preamp_phase_deg = $&preph"
echo "path_phase_deg = $&path_deg"
echo "path_gain = $&gain"
echo "buffer_phase_deg = $&bufph"
let latch = mag((v(xcmp.mn)-v(xcmp.mp))/pin)
let lead = mag(gate/pin)
echo "latch_gain = $&latch"
echo "lead_gain = $&lead"
.endc
.end
