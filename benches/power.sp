* power: supply power after the trim search, comparator powered down
.include circuits/caunif.sp
.include benches/fixture.inc
.include benches/code_pins.inc

Vs sp sn dc 0 ac 1

.include benches/trim.ctl

.control
tran 1n 2u 0 5n
meas tran idd avg i(Vdd) from=1u to=2u
meas tran vsupply avg v(vdd) from=1u to=2u
let power = -idd * vsupply * 1e3
echo "power_mw = $&power"
.endc
.end
