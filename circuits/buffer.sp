* buffer: source followers into the mixer input
.subckt buffer vdd vss inp inn outp outn ibias

* followers
XM1 vdd inp outp vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=5.8p as=5.8p pd=22.4u ps=22.4u ; 90 uA, L of 0.5u for a low threshold at X near 0.75 V
XM2 vdd inn outn vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=5.8p as=5.8p pd=22.4u ps=22.4u ; matches XM1

* sinks, 1:18 from the 5 uA bias output
XMT0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u ; diode for the 5 uA bias
XMT1 outp ibias vss vss sg13_lv_nmos w=36u l=1u ng=18 ad=5.22p as=5.22p pd=41.4u ps=41.4u ; 18 x XMT0, 90 uA, saturated with 0.3 V at 1.08 V
XMT2 outn ibias vss vss sg13_lv_nmos w=36u l=1u ng=18 ad=5.22p as=5.22p pd=41.4u ps=41.4u ; matches XMT1

* wire
CW1 outp vss 20f
CW2 outn vss 20f
.ends
