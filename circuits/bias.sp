* constant-gm current reference on rppd, with start-up
.subckt bias vdd vss iref ib1 ib2 ib3 ib4 ib5 ib6

* core
* The gm of every transconductor in the chip tracks 1/R of XR1, so XR1 is rppd (10 % spread,
* +170 ppm/K) rather than rhigh (25 % spread, -2300 ppm/K).
XM1 n n vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=8p as=8p pd=42.8u ps=42.8u ; wide for weak inversion and low headroom
XM1C m m n vss sg13_lv_nmos w=20u l=0.5u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; sets the cascode gate
XM2 d2 n s2 vss sg13_lv_nmos w=320u l=2u ng=32 ad=64p as=64p pd=342u ps=342u ; 8 x XM1
XM2C p m d2 vss sg13_lv_nmos w=20u l=0.5u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM1C, holds XM2 drain near XM1 drain
XR1 s2 vss vss rppd w=1u l=48.5u b=0 ; sets 5 uA at typical
XM3 a3 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; mirror unit, 0.25 uA/um
XM3C m vcp a3 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; wide cascode for low saturation voltage
XM4 a4 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3
XM4C p vcp a4 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3C

* cascode bias
* vcp sits one replica VSG plus the drop on XRS below vdd. The mirror devices then keep 0.15 V to
* 0.23 V across them from the slow to the fast corner, enough for saturation with room for the cascode.
XRS vdd a5 vss rppd w=1u l=140u b=0 ; about 0.18 V at 5 uA
XM5 vcp vcp a5 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; replica of the cascodes
XM6 d6 n vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=8p as=8p pd=42.8u ps=42.8u ; copy of XM1
XM6C vcp m d6 vss sg13_lv_nmos w=20u l=0.5u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM1C

* outputs
XMO0 o0 p vdd vdd sg13_lv_pmos w=10u l=1u ad=3.4p as=3.4p pd=20.7u ps=20.7u ; half of XM3, 2.5 uA to the DAC
XMC0 iref vcp o0 vdd sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.7u ps=20.7u ; half of XM3C
XMO1 o1 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3
XMC1 ib1 vcp o1 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3C
XMO2 o2 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3
XMC2 ib2 vcp o2 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3C
XMO3 o3 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3
XMC3 ib3 vcp o3 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3C
XMO4 o4 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3
XMC4 ib4 vcp o4 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3C
XMO5 o5 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3
XMC5 ib5 vcp o5 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3C
XMO6 o6 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3
XMC6 ib6 vcp o6 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=4p as=4p pd=21.4u ps=21.4u ; matches XM3C

* start-up
* At power-up x rises with vdd and the kick devices pull the mirror gate down. The copy XMZ then
* drives z to vdd, x falls, and the start-up path carries no current from then on.
* The inverter is skewed and x is held up by XCX, so the latch always powers up with x high.
XMZ z p vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; beats XMZD during the kick
XMZD z x vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds z low until the core draws current
XMIP x z vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; strong pull-up, threshold near vdd
XMIN x z vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak pull-down
XMS1 p x vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; kick mirror gate
XMS2 vcp x vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; kick cascode gate
XCX x vdd cap_cmim w=5u l=5u ; x follows a fast supply ramp
XCZ z vss cap_cmim w=5u l=5u ; z stays low on a fast supply ramp

* wire
C1 p vss 5f
C2 n vss 5f
C3 m vss 5f
C4 vcp vss 5f
C5 s2 vss 2f
C6 z vss 2f
C7 x vss 2f
.ends bias
