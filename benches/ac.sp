* ac: image rejection and gain after the trim search
.include circuits/caunif.sp
.include benches/fixture.inc
.include benches/code_pins.inc

Vs sp sn dc 0 ac 1

.include benches/trim.ctl

.control
ac lin 161 35e6 41e6
let h = mag((v(outp)-v(outn))/(v(a1)-v(a2)))
meas ac g40 find h at=40e6
meas ac g36 find h at=36e6
let ir = 20*log10(g40/g36)
let gain = 20*log10(g40)
echo "ir_db = $&ir"
echo "gain_db = $&gain"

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
