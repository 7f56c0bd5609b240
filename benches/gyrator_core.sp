* gyrator_core: resonance and Q of the gyrator core alone, C3 on a quiet node X

Vdd vdd 0 {vdd}
XDUT vdd 0 xp xn tp tn itail1 itail2 ineg1 ineg2 icm1 icm2 gyrator

* the DAC's tail and negative-conductance outputs and the bias block's icm at code 64, typical
Itail1 vdd itail1 27.3u
Itail2 vdd itail2 27.3u
Ineg1 vdd ineg1 2.7u
Ineg2 vdd ineg2 2.7u
Icm1 vdd icm1 5u
Icm2 vdd icm2 5u

* node X held where gm_input's CMFB puts it; its loss is left out
Vxp xp 0 0.75
Vxn xn 0 0.75

Itank tn tp dc 0 ac 1

.control
set num_threads=1
ac lin 801 20e6 60e6
let z = mag(v(tp) - v(tn))
meas ac zpeak max z
let edge = zpeak / sqrt(2)
meas ac flow when z=edge rise=1
meas ac fhigh when z=edge fall=1
if zpeak = 0 or flow = 0 or fhigh = 0
  echo "gyrator_core: no resonance between 20 and 60 MHz"
  quit 1
end
let f0_mhz = sqrt(flow * fhigh) / 1e6
let q = sqrt(flow * fhigh) / (fhigh - flow)
let zpeak_kohm = zpeak / 1e3
print f0_mhz q zpeak_kohm
.endc
.end
