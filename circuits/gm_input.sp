* gm_input: input transconductor, a scaled replica of the gyrator cell
.subckt gm_input vdd vss inp inn xp xn itail icm cal

* input pair
XM1 dn inp s1 vss sg13_lv_nmos w=32u l=1u ng=8 ad=5.44p as=6.12p pd=37.4u ps=42.1u ; drain on xn, so a positive input drives current into xp; 32 um2, because the servo's residual is this pair's offset
XM2 dp inn s2 vss sg13_lv_nmos w=32u l=1u ng=8 ad=5.44p as=6.12p pd=37.4u ps=42.1u ; matches XM1
XRD s1 s2 vss rppd w=1u l=2.2u b=0 ; gm R / 2 near 0.3, as in the gyrator cell

* cascodes, for R_X
XM3 xn vcas dn vss sg13_lv_nmos w=16u l=0.25u ng=4 ad=2.72p as=3.4p pd=19.4u ps=22.7u ; the pair alone gives only 40 kOhm per side
XM4 xp vcas dp vss sg13_lv_nmos w=16u l=0.25u ng=4 ad=2.72p as=3.4p pd=19.4u ps=22.7u ; matches XM3

* tail mirror from the DAC
XMT0 itail itail vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 6 uA diode, 1 um finger
XMT1 s1 itail vss vss sg13_lv_nmos w=6u l=0.5u ng=6 ad=1.74p as=1.74p pd=11u ps=11u ; 6 fingers, 36 uA
XMT2 s2 itail vss vss sg13_lv_nmos w=6u l=0.5u ng=6 ad=1.74p as=1.74p pd=11u ps=11u ; matches XMT1

* quarter current while calibrating
* With cal high a second diode takes 3/4 of the DAC current, so tails, loads and servo all drop to
* a quarter and Gm_in to about 0.44. The 200 mVpp pilot otherwise swings the gyrator nodes far
* enough to compress the cells' gm and pull the notch down.
XMT4 itail itail scal vss sg13_lv_nmos w=3u l=0.5u ng=3 ad=0.87p as=0.87p pd=5.8u ps=5.8u ; three diode fingers
XMT5 scal cal vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u ; switch, 20 mV drop

* fixed loads
XMT3 pref itail vss vss sg13_lv_nmos w=1.2u l=0.5u ng=1 ad=0.35p as=0.35p pd=3u ps=3u ; 7.5 uA into the load diode
XMP0 pref pref vdd vdd sg13_lv_pmos w=12u l=2u ng=2 ad=2.04p as=4.08p pd=13.4u ps=26.8u ; load diode, a quarter of one load
XMP1 xn pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8 ad=8.16p as=9.18p pd=52.1u ps=58.6u ; 32 uA, 3/4 of the tail and the servo; 0.2 V overdrive keeps it saturated at 1.08 V
XMP2 xp pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8 ad=8.16p as=9.18p pd=52.1u ps=58.6u ; matches XMP1

* bias current turned round for the ladder
XMI0 icm icm vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u ; 5 uA from the bias block
XMI1 lad icm vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u ; 1:1
XMI2 lad lad vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u ; the ladder's top can come within 0.15 V of vdd
XMI3 vcas lad vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u ; 1:1

* ladder: input bias a replica Vgs plus 0.3 V, X 60 mV and the cascode gates 0.2 V above it
XMR0 rbot rbot vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.45p as=1.45p pd=5.6u ps=5.6u ; replica of the input devices' Vgs at their current density
XR1 vin rbot vss rppd w=0.5u l=114u b=0 ; 60 kOhm, 0.3 V at 5 uA
XR2 vx vin vss rppd w=0.5u l=22.8u b=0 ; 12 kOhm, 60 mV
XR3 vcas vx vss rppd w=0.5u l=53u b=0 ; 28 kOhm, 0.14 V, so the input devices keep 0.2 V across them
XCB1 vx vss cap_cmim w=25.8u l=25.8u ; bypass, as in the gyrator cell
XCB3 vcas vss cap_cmim w=25.8u l=25.8u ; bypass, the cascode gates couple X into the ladder
XCB2 vin vss cap_cmim w=25.8u l=25.8u ; bypass

* input bias
XRB1 inp vin vss rppd w=0.5u l=38u b=0 ; 20 kOhm per pin
XRB2 inn vin vss rppd w=0.5u l=38u b=0 ; 20 kOhm per pin

* common-mode sense
XRC1 xp vcm vss rhigh w=0.5u l=368u b=0 ; 1 MOhm, a small part of the loss at X
XRC2 xn vcm vss rhigh w=0.5u l=368u b=0 ; 1 MOhm

* CMFB amplifier steering the trim loads
XMA0 ctail itail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u ; 12 uA, follows the DAC so the trim sits mid-range at every code
XMA1 pa vcm ctail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u ; sense side
XMA2 pc vx ctail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u ; reference side
XMA3 pa pa vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u ; diode load
XMA4 pc pc vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u ; diode of the trim mirror
XMA5 xn pc vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=9.4u ps=18.8u ; trim load, 2:1 from XMA4, 16 um2 for offset
XMA6 xp pc vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=9.4u ps=18.8u ; matches XMA5

* offset servo
* The differential DC level at X is set by R_X alone, which multiplies the mismatch of the loads and
* the pair 20 to 40 times. A low-pass of 2 x 2 MOhm and 8 pF (5 kHz) senses it, and a pair at
* 7.5 uA per side pulls the high side down. The loop crosses near 0.2 MHz and is 50 dB down at
* 36 MHz, so it adds no loss at the notch or the pole.
XRS1 xp sp vss rhigh w=0.5u l=735u b=0 ; 2 MOhm
XRS2 xn sn vss rhigh w=0.5u l=735u b=0 ; 2 MOhm
XCS1 sp sn cap_cmim w=51.6u l=51.6u ; 4 pF
XCS2 sn sp cap_cmim w=51.6u l=51.6u ; 4 pF, plates reversed so both sides see one bottom plate
XMS0 stail itail vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.73p as=0.73p pd=5.6u ps=5.6u ; 15 uA, follows the DAC
XMS1 xp sp stail vss sg13_lv_nmos w=60u l=8u ng=6 ad=8.7p as=10.2p pd=62.9u ps=73.4u ; weak inversion for the most gm per uA, long L for R_X
XMS2 xn sn stail vss sg13_lv_nmos w=60u l=8u ng=6 ad=8.7p as=10.2p pd=62.9u ps=73.4u ; matches XMS1

* wire
CW1 xp vss 20f
CW2 xn vss 20f
CW3 inp vss 10f
CW4 inn vss 10f
CW5 sp vss 10f
CW6 sn vss 10f
CW7 dp vss 5f
CW8 dn vss 5f
.ends
