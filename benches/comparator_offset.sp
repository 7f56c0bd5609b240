Comparator residual offset after auto-zero

* trial timing, 32 cycles with az over the first 8
.param per=27.7778n t0=20n
.param taz={t0+7.5*per+0.5n}
.param ta={t0+12*per} tb={t0+31*per}
.param center=0 span=8m phase=90 clocked=1 enable=1 ibias=5u

* supplies and controls
Vdd vdd 0 {vdd}
Ib vdd ibias {ibias}
Ven en 0 {enable*vdd}
Vaz az 0 PWL(0 {vdd} {taz} {vdd} {taz+0.2n} 0)
Vclk clk 0 PULSE(0 {clocked*vdd} {t0-0.1n} 0.2n 0.2n {per/2-0.2n} {per})

* test input, 0.35 V common mode through 5 kOhm per side
Bsp sp 0 V=0.35+0.5*({center}+{span}*(min(max((time-{ta})/({tb}-{ta}),0),1)-0.5))*sin(2*pi*36meg*(time-{t0})+{phase}*pi/180)
Bsn sn 0 V=0.35-0.5*({center}+{span}*(min(max((time-{ta})/({tb}-{ta}),0),1)-0.5))*sin(2*pi*36meg*(time-{t0})+{phase}*pi/180)
Rp sp inp 5k
Rn sn inn 5k

* latch strobe over the 32nd cycle
Vsample sample 0 PWL(0 0 {t0+30.5*per} 0 {t0+30.5*per+0.2n} {clocked*vdd})
X1 vdd 0 inp inn clk az en ibias cmp sample comparator

* KLU and 0.1 ns steps leave the trip point within one bisection step of a run at 50 ps, while
* 0.4 ns steps moved it by three steps in one sample.
.options klu

.control
set num_threads=1

* small-signal path at 36 MHz: the clock is stopped after auto-zero, and a
* 2 mV sine is resolved into phasors over three periods
alterparam clocked=0
alterparam center=2e-3
alterparam span=0
alterparam phase=0
reset
tran 100p 470n
linearize
let window = (time ge 386.7n)*(time lt 470n)
let wsin = window*sin(2*pi*36meg*(time-20n))
let wcos = window*cos(2*pi*36meg*(time-20n))
let source = v(sp)-v(sn)
let pin = v(inp)-v(inn)
let lead = v(x1.ap)-v(x1.an)
let gate = v(x1.gp)-v(x1.gn)
let latch = v(x1.mn)-v(x1.mp)
let zsource = mean(wsin*source)+j(mean(wcos*source))
let zpin = mean(wsin*pin)+j(mean(wcos*pin))
let zlead = mean(wsin*lead)+j(mean(wcos*lead))
let zgate = mean(wsin*gate)+j(mean(wcos*gate))
let zlatch = mean(wsin*latch)+j(mean(wcos*latch))
let lead_deg = ph(zlead/zpin)*180/pi
let preamp_gain = mag(zlatch/zgate)
let preamp_deg = ph(zlatch/zgate)*180/pi
let pin_gain = mag(zpin/zsource)
let path_deg = ph(zlatch/zpin)*180/pi
let align = 90-ph(zlatch/zsource)*180/pi
echo "lead_phase_deg = $&lead_deg"
echo "preamp_gain = $&preamp_gain"
echo "preamp_phase_deg = $&preamp_deg"
echo "path_phase_deg = $&path_deg"
set pin_gain = "$&pin_gain"
set align = "$&align"

* Bisection on the amplitude at the source, one trial of 32 cycles each, with
* the sine phased to peak at the latch on each edge. The latch fires on the 32nd
* edge alone, as in the search. cmp = 1 above the trip amplitude.
alterparam phase = $align
alterparam clocked = 1
alterparam span = 0
set low = -4e-3
set high = 4e-3
repeat 8
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam center = $middle
  reset
  tran 100p 900n
  let half = mean(v(vdd))/2
  let window = (time gt 894n)*(time lt 896n)
  let decision = mean(window*v(cmp))/mean(window)
  if decision > half
    set high = $middle
  else
    set low = $middle
  end
end
let trip = ($low + $high)/2
set trip = "$&trip"
set valid = 1
if $low < -3.9e-3
  set valid = 0
end
if $high > 3.9e-3
  set valid = 0
end

* supply current over the last trial, from the charge drawn
let charge = integ(i(Vdd))
let window = (time gt 100n)*(time lt 100.4n)
let q1 = mean(window*charge)/mean(window)
let window = (time gt 876.5n)*(time lt 876.9n)
let q2 = mean(window*charge)/mean(window)
let idd = -(q2-q1)/776.5n*1e6
set idd = "$&idd"

* power-down
* The bias block's PMOS gives no current once the diode here is cut off,
* which an ideal source cannot do, so the bench source goes off with en.
alterparam enable=0
alterparam ibias=0
reset
op
let idd_off = -i(Vdd)*1e6

if $valid = 1
  let offset = $trip*$pin_gain*1000
  echo "offset_mv = $&offset"
else
  echo "trip point outside the search range"
end
echo "idd_ua = $idd"
echo "idd_off_ua = $&idd_off"
.endc
.end
