* startup: whole filter from a supply ramp of 0.1 us and of 2 us, pilot and clock running
.include circuits/caunif.sp
.include benches/fixture.inc
.include benches/code_pins.inc

.options klu method=gear

* 200 mVpp pilot at 36 MHz
Vs sp sn dc 0 sin(0 0.1 36e6 0 0 0)

* Nothing has an initial condition, so every self-biased loop comes up from zero on its own.
* A loop counts as settled once its error stays inside its band: each CMFB within 30 mV of its
* final error, the offset servo within 10 mV of zero across X, and the bias mirror gate within
* 5 mV of its final level. The figure is the last time outside any band, less the time at which
* the supply passes 90 %. Each run lasts 5.5 us past that point, so a loop that never settles
* reads above the 5 us limit. A CMFB that ends more than 100 mV off its reference has found a
* second state, and the run then reads 99 us.
* The gyrator is the extracted core, which is flat and names a cell's nets xa_vcm and so on, so a
* --schematic run of this deck needs xa.vcm instead.
* Trapezoidal steps stopped on a logic buffer's inner node with the clock running, gear does not.

.control
set num_threads=1
save v(vdd) v(xdut.xbias.p) v(xdut.xin.vcm) v(xdut.xin.vx) v(xdut.xin.sp) v(xdut.xin.sn)
+ v(xdut.xgyr.xa_vcm) v(xdut.xgyr.xa_vref) v(xdut.xgyr.xb_vcm) v(xdut.xgyr.xb_vref)
alterparam ramp_start = 0
alterparam clocked = 1
alterparam enable = 1

foreach ramp 0.1e-6 2e-6
  alterparam ramp_time = $ramp
  reset
  let stop = 0.9 * $ramp + 5.5e-6
  tran 1n $&stop 0 2n
  let bias = v(xdut.xbias.p)
  let last = length(time) - 1
  let bias_final = bias[last]
  let outside = abs(bias - bias_final) gt 5m
  let input_error = v(xdut.xin.vcm) - v(xdut.xin.vx)
  let a_error = v(xdut.xgyr.xa_vcm) - v(xdut.xgyr.xa_vref)
  let b_error = v(xdut.xgyr.xb_vcm) - v(xdut.xgyr.xb_vref)
  let outside = outside + (abs(input_error - input_error[last]) gt 30m)
  let outside = outside + (abs(v(xdut.xin.sp) - v(xdut.xin.sn)) gt 10m)
  let outside = outside + (abs(a_error - a_error[last]) gt 30m)
  let outside = outside + (abs(b_error - b_error[last]) gt 30m)
  let settled = vecmax(time * (outside gt 0))
  let startup = 1e6 * (settled - 0.9 * $ramp)
  if startup lt 0
    let startup = 0
  end
  let stuck = (abs(input_error[last]) gt 0.1) + (abs(a_error[last]) gt 0.1) + (abs(b_error[last]) gt 0.1)
  if stuck gt 0
    let startup = 99
  end
  let x_level = v(xdut.xin.vcm)[length(time) - 1]
  echo "x_level_v = $&x_level"
  echo "startup_us = $&startup"
end
.endc
.end
