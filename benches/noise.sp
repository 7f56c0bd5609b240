* noise: input-referred noise at 40 MHz after the trim search
.include circuits/caunif.sp
.include benches/fixture.inc
.include benches/code_pins.inc

Vs sp sn dc 0 ac 1

.include benches/trim.ctl

.control
noise v(outp,outn) Vs lin 1 40e6 40e6
let vn = inoise_spectrum * 1e9
echo "vn_nv = $&vn"
.endc
.end
