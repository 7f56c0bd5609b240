* q: loaded Q of the gyrator resonator at every code, from the impedance at node T
.include circuits/caunif.sp
.include benches/fixture.inc
.include benches/code_pins.inc

Vs sp sn dc 0 ac 0
Itank xdut.tn xdut.tp dc 0 ac 1

* Every operating point falls back to gmin stepping, so it starts there.
.options klu noopiter

* Only the tank's nodes are kept. With every node of the extracted core saved, the 128 analyses
* outgrew the machine's memory.
.save v(xdut.tp) v(xdut.tn)

.control
set num_threads=1
set wr_singlescale
set appendwrite
let code = 0
dowhile code < 128
* code pins set through the drivers' gains, which needs no reset
  let bit = 0
  let rest = code
  dowhile bit < 7
    let level = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    alter e$&bit gain = $&level
    let bit = bit + 1
  end
  ac lin 56 20e6 75e6
  let z = v(xdut.tp) - v(xdut.tn)
  let zr = real(z)
  let zi = imag(z)
  let trial = 0 * zr + code
  wrdata q.txt zr zi trial
  let code = code + 1
end
.endc
.end
