* compression: notch shift from the 200 mVpp pilot, transient at the trimmed code against .ac
.include circuits/caunif.sp
.include benches/fixture.inc
.include benches/code_pins.inc

* the .ac search uses the AC part, the transient the 200 mVpp pilot
Vs sp sn dc 0 ac 1 sin(0 0.1 36e6 0 0 0)

.include benches/trim.ctl

* The search ends with the half-LSB cell on and the comparator off. The pilot is compared in the
* state of the last decisions: half-LSB off, comparator on, gm_input at a quarter current.
* Near the notch the output phase turns by about 2Q radians per unit of relative frequency, so the
* phase that the transient loses against .ac, over the .ac slope, is the notch shift.
.control
alter ehalf gain = 0
alter een gain = 1
ac lin 3 35.9e6 36.1e6
let h = (v(outp) - v(outn)) / (v(sp) - v(sn))
let phase_ac = cph(h)[1]
let slope = (cph(h)[2] - cph(h)[0]) / 0.2e6
* vectors stay with their plot, so the .ac figures cross to the transient as variables
set phase_ac = "$&phase_ac"
set slope = "$&slope"

save v(outp) v(outn)
tran 0.1n 3u 0 0.1n
let out = v(outp) - v(outn)
let in_phase = out * cos(2 * pi * 36e6 * time)
let quadrature = out * sin(2 * pi * 36e6 * time)
meas tran re integ in_phase from=2u to=3u
meas tran im integ quadrature from=2u to=3u
* the pilot is a sine, so its phasor lies at -90 degrees
let phase_tran = ph(re - j(im)) + pi / 2
let shift = phase_tran - $phase_ac
let shift = shift - 2 * pi * floor((shift + pi) / (2 * pi))
let notch_shift = -100 * shift / $slope / 36e6
let shift_deg = shift * 180 / pi
echo "pilot_phase_shift_deg = $&shift_deg"
echo "compression_notch_pct = $&notch_shift"
.endc
.end
