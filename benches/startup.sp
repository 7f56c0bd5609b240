* Bias start-up with the DAC attached, supply ramps of 0.1 us and 2 us

.options method=gear reltol=1e-4

* Nothing here has an initial condition, so the start-up circuit alone brings the core up from zero.

* supplies
Vfast vf 0 pwl(0 0 0.1u {vdd})
Vslow vs 0 pwl(0 0 2u {vdd})

* fast ramp, DAC at code 64 with b6 on the supply
Xbf vf 0 irf bf1 bf2 bf3 bf4 bf5 bf6 bias
XLf1 bf1 bf1 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLf2 bf2 bf2 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLf3 bf3 bf3 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLf4 bf4 bf4 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLf5 bf5 bf5 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLf6 bf6 bf6 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rf6 vf cf6 100
Xdf vf 0 0 0 0 0 0 0 cf6 0 irf tf1 tf2 nf1 nf2 inf dac
Vmf tf1 tf1d 0
XTf1 tf1d tf1d 0 0 sg13_lv_nmos w=40u l=1u ng=4 ad=8p as=8p pd=42.8u ps=42.8u
XTf2 tf2 tf2 0 0 sg13_lv_nmos w=40u l=1u ng=4 ad=8p as=8p pd=42.8u ps=42.8u
XNf1 nf1 nf1 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNf2 nf2 nf2 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XIf1 inf inf 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u

* slow ramp, same circuit
Xbs vs 0 irs bs1 bs2 bs3 bs4 bs5 bs6 bias
XLs1 bs1 bs1 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLs2 bs2 bs2 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLs3 bs3 bs3 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLs4 bs4 bs4 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLs5 bs5 bs5 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLs6 bs6 bs6 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rs6 vs cs6 100
Xds vs 0 0 0 0 0 0 0 cs6 0 irs ts1 ts2 ns1 ns2 ins dac
Vms ts1 ts1d 0
XTs1 ts1d ts1d 0 0 sg13_lv_nmos w=40u l=1u ng=4 ad=8p as=8p pd=42.8u ps=42.8u
XTs2 ts2 ts2 0 0 sg13_lv_nmos w=40u l=1u ng=4 ad=8p as=8p pd=42.8u ps=42.8u
XNs1 ns1 ns1 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNs2 ns2 ns2 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XIs1 ins ins 0 0 sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u

.control
set num_threads=1

tran 2n 10u 0 5n
let ifast = i(Vmf)
let islow = i(Vms)
meas tran final_fast avg ifast from=9.5u to=10u
meas tran final_slow avg islow from=9.5u to=10u

* settled from the last sample outside a 2 % band around the final value
* the supply reaches 90 % at 0.09 us and 1.8 us
let outside = abs(ifast - final_fast) gt 0.02 * final_fast
let startup_fast = 1e6 * (vecmax(time * outside) - 0.09u)
let outside = abs(islow - final_slow) gt 0.02 * final_slow
let startup_slow = 1e6 * (vecmax(time * outside) - 1.8u)
if startup_fast lt 0
  let startup_fast = 0
end
if startup_slow lt 0
  let startup_slow = 0
end
let final_fast_ua = final_fast * 1e6
let final_slow_ua = final_slow * 1e6

echo "final_ua = $&final_fast_ua"
echo "startup_us = $&startup_fast"
echo "final_ua = $&final_slow_ua"
echo "startup_us = $&startup_slow"
.endc
.end
