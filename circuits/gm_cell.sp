* gm_cell: gyrator transconductor, linearised by derivative superposition
.subckt gm_cell vdd vss inp inn outp outn itail ineg icm

* main pair
XM1 d1 inp stail vss sg13_lv_nmos w=64u l=0.5u ng=8 ad=18.56p as=18.56p pd=68.8u ps=68.8u ; gm/Id near 10 at 570 uA, L for a low threshold
XM2 d2 inn stail vss sg13_lv_nmos w=64u l=0.5u ng=8 ad=18.56p as=18.56p pd=68.8u ps=68.8u ; matches XM1
XM3 outn vcasc d1 vss sg13_lv_nmos w=56u l=0.3u ng=8 ad=16.24p as=16.24p pd=60.8u ps=60.8u ; cascode, Vgs below the pair's
XM4 outp vcasc d2 vss sg13_lv_nmos w=56u l=0.3u ng=8 ad=16.24p as=16.24p pd=60.8u ps=60.8u ; matches XM3

* auxiliary pair
* Cross-coupled and in moderate inversion, it takes out the main pair's cubic term. Its tail is a
* fixed fraction of the main tail, so the null holds over the codes.
XMX1 d2 inp saux vss sg13_lv_nmos w=60u l=0.3u ng=9 ad=17.4p as=17.4p pd=65.4u ps=65.4u ; moderate inversion, gm/Id near 25
XMX2 d1 inn saux vss sg13_lv_nmos w=60u l=0.3u ng=9 ad=17.4p as=17.4p pd=65.4u ps=65.4u ; matches XMX1

* tails from the DAC
XMT0 itail itail vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.32p as=2.32p pd=9.2u ps=9.2u ; unit of every tail, 3.4 uA/um
XMT1 stail itail vss vss sg13_lv_nmos w=356u l=0.5u ng=89 ad=103.2p as=103.2p pd=409.4u ps=409.4u ; 44.5 units
XMT2 saux itail vss vss sg13_lv_nmos w=12u l=0.5u ng=3 ad=3.48p as=3.48p pd=13.8u ps=13.8u ; 1.5 units
XMT3 sloss itail vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u ; half a unit
XMT4 pref itail vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.725p as=0.725p pd=3.1u ps=3.1u ; fixed loads

* defined loss: a small copy of the main pair with each output on its own gate
XML1 outp outp sloss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=1.6u ps=1.6u ; same density as XM1
XML2 outn outn sloss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=1.6u ps=1.6u ; matches XML1

* negative-conductance pair
XMN0 ineg ineg vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=1.6u ps=1.6u ; diode
XMN1 sneg ineg vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u ; twice ineg
XMN2 outn outp sneg vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=1.6u ps=1.6u ; strong inversion, so gm goes as the root of the current
XMN3 outp outn sneg vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=1.6u ps=1.6u ; matches XMN2

* loads: two thirds fixed, the rest trimmed by the CMFB
XMP0 pref pref vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.45p as=1.45p pd=5.6u ps=5.6u ; diode
XMP1 un pref vdd vdd sg13_lv_pmos w=250u l=0.5u ng=50 ad=72.5p as=72.5p pd=280u ps=280u ; 50 x XMP0
XMP2 up pref vdd vdd sg13_lv_pmos w=250u l=0.5u ng=50 ad=72.5p as=72.5p pd=280u ps=280u ; matches XMP1
XMC1 outn vcp un vdd sg13_lv_pmos w=360u l=0.5u ng=72 ad=104.4p as=104.4p pd=403.2u ps=403.2u ; cascode
XMC2 outp vcp up vdd sg13_lv_pmos w=360u l=0.5u ng=72 ad=104.4p as=104.4p pd=403.2u ps=403.2u ; matches XMC1

* bias current turned round
XMI0 icm icm vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=1.6u ps=1.6u ; diode
XMI1 lad icm vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=1.6u ps=1.6u ; 1:1
XMI2 lad lad vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=21.2u ps=21.2u ; weak inversion, so XMI3 works close to vdd
XMI3 vcasc lad vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=21.2u ps=21.2u ; feeds the ladder
XMI4 vcp icm vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=1.6u ps=1.6u ; 1:1

* PMOS cascode bias: the loads keep I*R of Vsd
XRS vdd acp vss rppd w=0.5u l=88u b=0
XMCR vcp vcp acp vdd sg13_lv_pmos w=3u l=0.5u ng=1 ad=0.87p as=0.87p pd=3.6u ps=3.6u ; replica of XMC1

* reference ladder: vref is a replica Vgs plus the tail's headroom
XMR0 rbot rbot vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.1u ps=1.1u ; replica of XM1
XR1 vref rbot vss rppd w=0.5u l=92u b=0
XR2 vcasc vref vss rppd w=0.5u l=77u b=0
XCB1 vcasc vss cap_cmim w=36u l=36u
XCB2 vref vss cap_cmim w=25.8u l=25.8u
XCB3 vcp vdd cap_cmim w=25.8u l=25.8u

* common-mode sense
XRC1 outp vcm vss rhigh w=0.5u l=200u b=0
XRC2 outn vcm vss rhigh w=0.5u l=200u b=0
XCF1 outp vcm cap_cmim w=8.2u l=8.2u
XCF2 outn vcm cap_cmim w=8.2u l=8.2u

* CMFB amplifier
XMA0 ctail itail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u ; a quarter unit
XMA1 pa vcm ctail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMA2 pc vref ctail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMA3 pa pa vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.45p as=1.45p pd=5.6u ps=5.6u
XMA4 pc pc vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.45p as=1.45p pd=5.6u ps=5.6u
XMA5 un pc vdd vdd sg13_lv_pmos w=250u l=0.5u ng=50 ad=72.5p as=72.5p pd=280u ps=280u ; trim, 50 x XMA4
XMA6 up pc vdd vdd sg13_lv_pmos w=250u l=0.5u ng=50 ad=72.5p as=72.5p pd=280u ps=280u ; matches XMA5

* wire
CW1 outp vss 20f
CW2 outn vss 20f
CW3 stail vss 5f
CW4 d1 vss 5f
CW5 d2 vss 5f
.ends
