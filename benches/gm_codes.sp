* gm_codes: the gyrator cell's transconductance at every DAC code
.include circuits/gm_cell.sp

Vdd vdd 0 {vdd}
XBIAS vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 bias
Vdac vdd vdac 0
XDAC vdac 0 b0 b1 b2 b3 b4 b5 b6 half iref itail1 itail2 ineg1 ineg2 iin dac
Vtail itail1 celltail 0
XCELL vdd 0 inp inn outp outn celltail ineg1 ib1 gm_cell

* loads for the outputs that this bench does not use
XL1 itail2 itail2 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 ad=5.8p as=5.8p pd=22.4u ps=22.4u
XL2 ineg2 ineg2 0 0 sg13_lv_nmos w=10u l=2u ng=2 ad=2.9p as=2.9p pd=11.2u ps=11.2u
XL3 iin iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u
XL4 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XL5 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XL6 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XL7 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XL8 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u

* inputs at the cell's own common-mode reference, as in the gyrator
Ecm cm 0 xcell.vref 0 1
Vip inp cm dc 0 ac 0.5
Vin inn cm dc 0 ac -0.5
* short-circuit output current: a floating capacitor sees half the device gm
Vshort outp outn dc 0

* kit passives, to find the gm that each corner needs
* The notch needs gm in proportion to the MIM capacitance, so the target at a corner is the typical
* trimmed gm scaled by this capacitor. rppd is printed beside it, because the constant-gm bias should
* already have moved the cells' gm by 1/R.
Vrppd rppd 0 dc 1
XRPPD rppd 0 0 rppd w=1u l=20u b=0
Vmim mim 0 dc 0 ac 1
XMIM mim 0 cap_cmim w=20u l=20u

* code pins
* The pins follow the supply through gains that the sweep alters, so no code needs a reset. Each
* operating point still starts afresh with gmin stepping, and that sets the run time.
E0 b0 0 vdd 0 0
E1 b1 0 vdd 0 0
E2 b2 0 vdd 0 0
E3 b3 0 vdd 0 0
E4 b4 0 vdd 0 0
E5 b5 0 vdd 0 0
E6 b6 0 vdd 0 0
Ehalf half 0 vdd 0 0
.options noopiter

.control
set num_threads=1
let code = 0
let gm = vector(128)
let tailcurrent = vector(3)
let daccurrent = vector(3)
let mimcap = 0
let k = 0
let bit = 0
let rest = 0
let level = 0
dowhile code < 128
  let bit = 0
  let rest = code
  dowhile bit < 7
    let level = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    alter e$&bit gain = $&level
    let bit = bit + 1
  end
  ac lin 1 40e6 40e6
  let gm[code] = real(i(vshort))
  if code = 64
    let mimcap = imag(-i(vmim))/(2*pi*40e6)
  end
  let code = code + 1
end
let steps = gm[1,127] - gm[0,126]
let ratio = steps / gm[0,126] * 100
let gm0 = gm[0] * 1e3
let gm64 = gm[64] * 1e3
let gm127 = gm[127] * 1e3
let low = (gm[0] / gm[64] - 1) * 100
let high = (gm[127] / gm[64] - 1) * 100
let stepmax = vecmax(ratio)
let stepmin = vecmin(ratio)
let worst = 0
let c = 0
while c < 127
  if ratio[c] > ratio[worst]
    let worst = c
  end
  let c = c + 1
end
echo "gm_0_ms = $&gm0"
echo "gm_64_ms = $&gm64"
echo "gm_127_ms = $&gm127"
echo "gm_low_pct = $&low"
echo "gm_high_pct = $&high"
echo "step_max_pct = $&stepmax"
echo "step_min_pct = $&stepmin"
echo "step_max_code = $&worst"

* tail current and DAC supply at codes 0, 64 and 127
foreach point 0 64 127
  let bit = 0
  let rest = $point
  dowhile bit < 7
    let level = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    alter e$&bit gain = $&level
    let bit = bit + 1
  end
  op
  let tailcurrent[k] = i(vtail)
  let daccurrent[k] = i(vdac)
  let k = k + 1
end
let resistor = -1/i(vrppd)
let tail64 = tailcurrent[1] * 1e6
let dac64 = daccurrent[1] * 1e6
let dac127 = daccurrent[2] * 1e6
let exponent = ln(gm[127] / gm[0]) / ln(tailcurrent[2] / tailcurrent[0])
echo "itail_64_ua = $&tail64"
echo "dac_supply_64_ua = $&dac64"
echo "dac_supply_127_ua = $&dac127"
echo "gm_exponent = $&exponent"

* code for this corner's notch
* The typical figures are this bench's own at tt. gmtypical is the gm at code 59, where the trim
* search of the ac bench lands at tt, so code_needed reads like the code that search would find.
let gmtypical = 2.0889e-3
let rtypical = 5.2084e3
let ctypical = 0.6032e-12
* Outside the range, the code is extrapolated with the end step, so a negative code or one above 127
* says how far the range falls short.
let target = gmtypical * mimcap / ctypical
let needed = 0
if target < gm[0]
  let needed = ln(target / gm[0]) / ln(gm[1] / gm[0])
else
  if target >= gm[127]
    let needed = 127 + ln(target / gm[127]) / ln(gm[127] / gm[126])
  else
    let c = 1
    while gm[c] < target
      let c = c + 1
    end
    let b = c - 1
    let needed = b + (target - gm[b]) / (gm[c] - gm[b])
  end
end
let rchange = (resistor / rtypical - 1) * 100
let cchange = (mimcap / ctypical - 1) * 100
let rcchange = (resistor * mimcap / (rtypical * ctypical) - 1) * 100
let gm64change = (gm[64] / gmtypical - 1) * 100
let rppdk = resistor / 1e3
let mimpf = mimcap * 1e12
echo "rppd_kohm = $&rppdk"
echo "mim_pf = $&mimpf"
echo "rppd_change_pct = $&rchange"
echo "mim_change_pct = $&cchange"
echo "rc_change_pct = $&rcchange"
echo "gm_64_change_pct = $&gm64change"
echo "code_needed = $&needed"
.endc
.end
