* im3: two tones of 20 mVpp differential at 39.5 and 40.5 MHz after the trim search
.include circuits/caunif.sp
.include benches/fixture.inc
.include benches/code_pins.inc

* both tones are off during the search, which runs in .ac
Vs sp tone dc 0 ac 1 sin(0 10m 39.5e6)
Vs2 tone sn dc 0 sin(0 10m 40.5e6)

.include benches/trim.ctl

* Steps of 0.4 ns (62 a period at 40 MHz) give the IM3 of 0.1 ns steps within 0.02 dB in a third
* of the time (tt, extracted core).
.options klu

.control
set wr_singlescale
save v(outp) v(outn)
tran 0.4n 4.5u 0 0.4n
let out = v(outp) - v(outn)
wrdata im3.txt out
.endc
.end
