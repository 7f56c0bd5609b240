* DAC transfer over all codes, fed by the bias block

* supplies
Vbias vddb 0 {vdd}
Vdac vddd 0 {vdd}

* bias block, spare outputs into receiving diodes
Xbias vddb 0 irefb ib1 ib2 ib3 ib4 ib5 ib6 bias
XL1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL4 ib4 ib4 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL5 ib5 ib5 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL6 ib6 ib6 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

Vmref irefb iref 0

* code inputs through 100 Ohm
Vb0 s0 0 0
Vb1 s1 0 0
Vb2 s2 0 0
Vb3 s3 0 0
Vb4 s4 0 0
Vb5 s5 0 0
Vb6 s6 0 0
Vhalf sh 0 0
R0 s0 b0 100
R1 s1 b1 100
R2 s2 b2 100
R3 s3 b3 100
R4 s4 b4 100
R5 s5 b5 100
R6 s6 b6 100
Rh sh half 100

Xdac vddd 0 b0 b1 b2 b3 b4 b5 b6 half iref t1 t2 n1 n2 in dac

* receiving diodes, sized for the same current density as a 4u/1u input at 10 uA
Vm1 t1 t1d 0
Vm2 t2 t2d 0
Vm3 n1 n1d 0
Vm4 n2 n2d 0
Vm5 in ind 0
XT1 t1d t1d 0 0 sg13_lv_nmos w=40u l=1u ng=4 ad=8p as=8p pd=42.8u ps=42.8u
XT2 t2d t2d 0 0 sg13_lv_nmos w=40u l=1u ng=4 ad=8p as=8p pd=42.8u ps=42.8u
XN1 n1d n1d 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN2 n2d n2d 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XI1 ind ind 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u

.control
set num_threads=1

* results, kept in the constants plot
let itail1 = vector(128)
let itail2 = vector(128)
let ineg1 = vector(128)
let ineg2 = vector(128)
let iin = vector(128)
let code = 0
let bit = 0
let level = 0
let vsup = 0
let vlift = 0
let dac_own = 0
let itail_127_lift = 0
let pin_lift = 0
let iref_in = 0
let itail_64_half = 0

op
let vsup = v(vddd)
let iref_in = i(Vmref)
while code lt 128
  let bit = code % 2
  let level = vsup * bit
  alter Vb0 dc = $&level
  let bit = floor(code / 2) % 2
  let level = vsup * bit
  alter Vb1 dc = $&level
  let bit = floor(code / 4) % 2
  let level = vsup * bit
  alter Vb2 dc = $&level
  let bit = floor(code / 8) % 2
  let level = vsup * bit
  alter Vb3 dc = $&level
  let bit = floor(code / 16) % 2
  let level = vsup * bit
  alter Vb4 dc = $&level
  let bit = floor(code / 32) % 2
  let level = vsup * bit
  alter Vb5 dc = $&level
  let bit = floor(code / 64) % 2
  let level = vsup * bit
  alter Vb6 dc = $&level
  op
  let itail1[code] = i(Vm1)
  let itail2[code] = i(Vm2)
  let ineg1[code] = i(Vm3)
  let ineg2[code] = i(Vm4)
  let iin[code] = i(Vm5)
  if code eq 127
    let dac_own = -i(Vdac) - i(Vm1) - i(Vm2) - i(Vm3) - i(Vm4) - i(Vm5)
  end
  let code = code + 1
end

* headroom at code 127, itail1 pin lifted to 0.7 V (two passes, the diode moves a little)
let vlift = 0.7 - v(t1d)
alter Vm1 dc = $&vlift
op
let vlift = 0.7 - v(t1d)
alter Vm1 dc = $&vlift
op
let itail_127_lift = i(Vm1)
let pin_lift = v(t1)
alter Vm1 dc = 0

* half cell at code 64
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
alter Vb6 dc = $&vsup
alter Vhalf dc = $&vsup
op
let itail_64_half = i(Vm1)

* figures
let itail_0_ua = itail1[0] * 1e6
let itail_64_ua = itail1[64] * 1e6
let itail_127_ua = itail1[127] * 1e6
let span = itail1[127] / itail1[0]
let upper = itail1[1,127]
let lower = itail1[0,126]
let steps = 100 * (upper - lower) / lower
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let monotonic = step_min_pct gt 0
let half_ratio = (itail_64_half - itail1[64]) / (itail1[65] - itail1[64])
let dev2 = abs(itail2 / itail1 - 1)
let dev3 = abs(10 * ineg1 / itail1 - 1)
let dev4 = abs(10 * ineg2 / itail1 - 1)
let dev5 = abs(4 * iin / itail1 - 1)
let match_pct = 100 * max(max(vecmax(dev2), vecmax(dev3)), max(vecmax(dev4), vecmax(dev5)))
let headroom_drop_pct = 100 * (1 - itail_127_lift / itail1[127])
let dac_own_ua = dac_own * 1e6
let iref_ua = iref_in * 1e6
let ineg_64_ua = ineg1[64] * 1e6
let iin_64_ua = iin[64] * 1e6

echo "iref_ua = $&iref_ua"
echo "itail_0_ua = $&itail_0_ua"
echo "itail_64_ua = $&itail_64_ua"
echo "itail_127_ua = $&itail_127_ua"
echo "span = $&span"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "monotonic = $&monotonic"
echo "half_ratio = $&half_ratio"
echo "match_pct = $&match_pct"
echo "ineg_64_ua = $&ineg_64_ua"
echo "iin_64_ua = $&iin_64_ua"
echo "dac_own_ua = $&dac_own_ua"
echo "headroom_pin_v = $&pin_lift"
echo "headroom_drop_pct = $&headroom_drop_pct"
.endc
.end
