* ac: image rejection and gain after the trim search
.include circuits/caunif.sp
.include benches/fixture.inc
.include benches/code_pins.inc

Vs sp sn dc 0 ac 1

.include benches/trim.ctl

.control
ac lin 701 35e6 42e6
let h = mag((v(outp)-v(outn))/(v(a1)-v(a2)))
meas ac g40 find h at=40e6
meas ac g36 find h at=36e6
let ir = 20*log10(g40/g36)
let gain = 20*log10(g40)
echo "ir_db = $&ir"
echo "gain_db = $&gain"

* pole and notch, and the pole scaled to a notch on 36 MHz
meas ac fnotch min_at h
meas ac fpole max_at h
let pole = fpole / 1e6
let notch = fnotch / 1e6
let centred = 36 * fpole / fnotch
echo "pole_mhz = $&pole"
echo "notch_mhz = $&notch"
echo "pole_at_36_mhz = $&centred"

* share of the swing across X that reaches the servo's capacitors, printed only
let servo = mag((v(xdut.xin.sp)-v(xdut.xin.sn))/(v(xdut.xp)-v(xdut.xn)))
meas ac s36 find servo at=36e6
meas ac s40 find servo at=40e6
let s36db = 20*log10(s36)
let s40db = 20*log10(s40)
echo "servo_share_36mhz_db = $&s36db"
echo "servo_share_40mhz_db = $&s40db"

* DC offset across node X, printed only
op
let offset = (v(xdut.xp) - v(xdut.xn)) * 1e3
echo "x_offset_mv = $&offset"

* untrimmed, printed only
alterparam code = 64
alterparam half = 0
reset
ac lin 161 35e6 41e6
let hu = mag((v(outp)-v(outn))/(v(a1)-v(a2)))
meas ac u40 find hu at=40e6
meas ac u36 find hu at=36e6
let iru = 20*log10(u40/u36)
echo "ir_untrimmed_db = $&iru"
.endc
.end
