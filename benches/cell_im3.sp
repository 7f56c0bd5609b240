* cell_im3: own IM3, gm and supply current of one gyrator cell, fed by the bias and the DAC
.include circuits/gm_cell.sp
.param code=64 half=0 tone=27m

Vdd vdd 0 {vdd}
Vcell vcell 0 {vdd}
XBIAS vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 bias
XDAC vdd 0 b0 b1 b2 b3 b4 b5 b6 half iref itail1 itail2 ineg1 ineg2 iin dac
XCELL vcell 0 inp inn outp outn itail1 ineg1 ib1 gm_cell

* loads for the outputs that this bench does not use
XL1 itail2 itail2 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.32p as=2.32p pd=9.2u ps=9.2u
XL2 ineg2 ineg2 0 0 sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=1.6u ps=1.6u
XL3 iin iin 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u
XL4 ib2 ib2 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=1.6u ps=1.6u
XL5 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XL6 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XL7 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XL8 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u

* two tones of 27 mV differential each, at the cell's own common-mode reference
Ecm cm 0 xcell.vref 0 1
V1p a1 cm dc 0 ac 0.5 sin(0 {tone/2} 39.5e6)
V2p a2 a1 dc 0 sin(0 {tone/2} 40.5e6)
V1n n1 cm dc 0 ac -0.5 sin(0 {-tone/2} 39.5e6)
V2n n2 n1 dc 0 sin(0 {-tone/2} 40.5e6)
Rsp a2 inp 50
Rsn n2 inn 50

* short-circuit output current, outputs held at their CMFB level
Vshort outp outn dc 0

* code pins
V0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
V1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
V2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
V3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
V4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
V5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
V6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vhalf half 0 {vdd*half}

* The window holds whole cycles of every tone and product (0.5 MHz spacing), and the tolerances
* keep the numerical floor near -120 dBc.
.options reltol=1e-6 abstol=1e-15 vntol=1e-10 chgtol=1e-18

.control
set num_threads=1
let result = vector(9)
let corner = 0
dowhile corner < 3
  if corner = 1
    option temp=-20
  end
  if corner = 2
    option temp=85
  end
  ac lin 1 40e6 40e6
  let result[3*corner] = mag(i(vshort)) * 1e3
  tran 0.05n 3u 1u 0.05n
  let supply = -i(vcell)
  let result[3*corner+1] = mean(supply) * 1e3
  linearize i(vshort)
  let t = time
  let x = i(vshort)
  let c1 = mean(x*cos(2*pi*39.5e6*t))
  let s1 = mean(x*sin(2*pi*39.5e6*t))
  let c2 = mean(x*cos(2*pi*40.5e6*t))
  let s2 = mean(x*sin(2*pi*40.5e6*t))
  let cl = mean(x*cos(2*pi*38.5e6*t))
  let sl = mean(x*sin(2*pi*38.5e6*t))
  let ch = mean(x*cos(2*pi*41.5e6*t))
  let sh = mean(x*sin(2*pi*41.5e6*t))
  let low = 20*log10(sqrt(cl^2+sl^2)/sqrt(c1^2+s1^2))
  let high = 20*log10(sqrt(ch^2+sh^2)/sqrt(c2^2+s2^2))
  let result[3*corner+2] = low
  if high > low
    let result[3*corner+2] = high
  end
  if length(x) < 40000
    let result[3*corner+2] = 0
  end
  let corner = corner + 1
end
let gm = result[0]
let idd = result[1]
let im3 = result[2]
let gm_cold = result[3]
let idd_cold = result[4]
let im3_cold = result[5]
let gm_hot = result[6]
let idd_hot = result[7]
let im3_hot = result[8]
echo "gm_ms = $&gm"
echo "supply_ma = $&idd"
echo "im3_dbc = $&im3"
echo "gm_m20c_ms = $&gm_cold"
echo "supply_m20c_ma = $&idd_cold"
echo "im3_m20c_dbc = $&im3_cold"
echo "gm_85c_ms = $&gm_hot"
echo "supply_85c_ma = $&idd_hot"
echo "im3_85c_dbc = $&im3_hot"
.endc
.end
