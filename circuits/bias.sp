* constant-gm current reference
.subckt bias vdd vss iref ib1 ib2 ib3 ib4 ib5 ib6

* core
XM1 n n vss vss sg13_lv_nmos w=40u l=2u ng=4
XM2 p n s2 vss sg13_lv_nmos w=320u l=2u ng=32
XR1 s2 vss vss rppd w=1u l=28u b=0
XM3 a3 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XM3C n vcp a3 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.7u ps=20.7u
XM4 a4 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XM4C p vcp a4 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.7u ps=20.7u

* cascode bias
XRS vdd a5 vss rppd w=1u l=65u b=0
XM5 vcp vcp a5 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XM6 vcp n vss vss sg13_lv_nmos w=40u l=2u ng=4

* outputs
XMO0 o0 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XMC0 iref vcp o0 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.7u ps=20.7u
XMO1 o1 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XMC1 ib1 vcp o1 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.7u ps=20.7u
XMO2 o2 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XMC2 ib2 vcp o2 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.7u ps=20.7u
XMO3 o3 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XMC3 ib3 vcp o3 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.7u ps=20.7u
XMO4 o4 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XMC4 ib4 vcp o4 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.7u ps=20.7u
XMO5 o5 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XMC5 ib5 vcp o5 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.7u ps=20.7u
XMO6 o6 p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XMC6 ib6 vcp o6 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.7u ps=20.7u

* start-up
XMZ z p vdd vdd sg13_lv_pmos w=2u l=1u ad=0.7p as=0.7p pd=4.7u ps=4.7u
XMZD z x vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=1u ps=1u
XMIP x z vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMIN x z vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.7u ps=1.7u
XMS1 p x vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMS2 vcp x vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u

* wire
C1 p vss 5f
C2 n vss 5f
C3 vcp vss 5f
C4 z vss 2f
C5 x vss 2f
.ends bias
