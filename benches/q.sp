* q: loaded Q of the gyrator resonator at every code, from the impedance at node T
.include circuits/caunif.sp
.include benches/fixture.inc
.include benches/code_pins.inc

Vs sp sn dc 0 ac 0
Itank xdut.tn xdut.tp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set appendwrite
let code = 0
dowhile code < 128
  alterparam code = $&code
  reset
  ac lin 734 20e6 75e6
  let z = v(xdut.tp) - v(xdut.tn)
  let zr = real(z)
  let zi = imag(z)
  let trial = 0 * zr + code
  wrdata q.txt zr zi trial
  let code = code + 1
end
.endc
.end
