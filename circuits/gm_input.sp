* gm_input: input transconductor, a scaled replica of the gyrator cell
.subckt gm_input vdd vss inp inn xp xn itail icm cal

* input pair; xp is the drain of the inn device, so a positive input drives current into xp
XM1 xn inp s1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=9.2u ps=9.2u
XM2 xp inn s2 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=9.2u ps=9.2u
* degeneration near gm R / 2 = 0.3, as in the gyrator cell
XRD s1 s2 vss rppd w=1u l=2.2u b=0

* tail mirror, 1:1.5 per side from the DAC
XMT0 itail itail vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u
* During calibration (cal high) a second diode takes 3/4 of the DAC current, so tails and loads
* all drop to a quarter and Gm_in to about 0.44. The 200 mVpp pilot otherwise swings the gyrator
* nodes far enough to compress the cells' gm by several percent and pull the notch down.
XMT4 itail itail scal vss sg13_lv_nmos w=12u l=0.5u ng=3 ad=3.48p as=3.48p pd=13.8u ps=13.8u
XMT5 scal cal vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=11.2u ps=11.2u
XMT1 s1 itail vss vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=1.74p as=1.74p pd=6.6u ps=6.6u
XMT2 s2 itail vss vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=1.74p as=1.74p pd=6.6u ps=6.6u

* fixed PMOS loads at about 2/3 of the tail; long L for a high R_X
XMT3 pref itail vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u
XMP0 pref pref vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=8.6u ps=8.6u
XMP1 xn pref vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=8.6u ps=8.6u
XMP2 xp pref vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=8.6u ps=8.6u

* bias current turned round so the ladder can reach close to vdd
XMI0 icm icm vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMI1 lad icm vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMI2 lad lad vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u
XMI3 vx lad vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u

* ladder: input bias is a replica Vgs plus 0.2 V, X sits 60 mV above it
XMR0 rbot rbot vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XR1 vin rbot vss rppd w=0.5u l=38u b=0
XR2 vx vin vss rppd w=0.5u l=11.4u b=0
* bypass of the reference nodes, as in the gyrator cell
XCB1 vx vss cap_cmim w=25.8u l=25.8u
XCB2 vin vss cap_cmim w=25.8u l=25.8u

* input bias, 20 kOhm per pin
XRB1 inp vin vss rppd w=0.5u l=38u b=0
XRB2 inn vin vss rppd w=0.5u l=38u b=0

* common-mode sense; its resistance sets most of R_X
XRC1 xp vcm vss rhigh w=0.5u l=73u b=0
XRC2 xn vcm vss rhigh w=0.5u l=73u b=0

* CMFB amplifier steering the trim loads
* Its tail follows the DAC, so the trim sits mid-range at every code.
XMA0 ctail itail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMA1 pa vcm ctail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMA2 pc vx ctail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMA3 pa pa vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMA4 pc pc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMA5 xn pc vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u
XMA6 xp pc vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u

* wire
CW1 xp vss 20f
CW2 xn vss 20f
CW3 inp vss 10f
CW4 inn vss 10f
.ends
