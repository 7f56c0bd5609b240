* gm_cell: gyrator transconductor
.subckt gm_cell vdd vss inp inn outp outn itail ineg icm

* input pair, split tails with light degeneration
XM1 d1 inp s1 vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=23.2p as=23.2p pd=89.6u ps=89.6u
XM2 d2 inn s2 vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=23.2p as=23.2p pd=89.6u ps=89.6u
XRD s1 s2 vss rppd w=8u l=1.8u b=0

* cascodes lift the output resistance to keep the raw Q high
XM3 outn vcasc d1 vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=23.2p as=23.2p pd=89.6u ps=89.6u
XM4 outp vcasc d2 vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=23.2p as=23.2p pd=89.6u ps=89.6u

* tail mirror, 1:5 per side from the DAC
XMT0 itail itail vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=5.8p as=5.8p pd=22.4u ps=22.4u
XMT1 s1 itail vss vss sg13_lv_nmos w=100u l=0.5u ng=20 ad=29p as=29p pd=112u ps=112u
XMT2 s2 itail vss vss sg13_lv_nmos w=100u l=0.5u ng=20 ad=29p as=29p pd=112u ps=112u

* fixed PMOS loads carry about 2/3 of the tail, so the CMFB only trims
XMT3 pref itail vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=11.2u ps=11.2u
XMP0 pref pref vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=11.6p as=11.6p pd=44.8u ps=44.8u
XMP1 outn pref vdd vdd sg13_lv_pmos w=200u l=1u ng=40 ad=58p as=58p pd=224u ps=224u
XMP2 outp pref vdd vdd sg13_lv_pmos w=200u l=1u ng=40 ad=58p as=58p pd=224u ps=224u

* negative-conductance pair, long devices at a few uA
* Its tail copies the DAC's ineg output 1:1. The node losses grow faster with current than gm does,
* so Q still falls over the codes, from about 55 at code 0 to 35 at code 126 at typical.
XMN0 ineg ineg vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=2.9p as=2.9p pd=11.2u ps=11.2u
XMN1 sneg ineg vss vss sg13_lv_nmos w=10u l=2u ng=2 ad=2.9p as=2.9p pd=11.2u ps=11.2u
XMN2 outn outp sneg vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMN3 outp outn sneg vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u

* bias current turned round so the ladder can reach close to vdd
XMI0 icm icm vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMI1 lad icm vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMI2 lad lad vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u
XMI3 vcasc lad vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u

* reference ladder: vref is a replica Vgs plus about 0.35 V, the tails' headroom
XMR0 rbot rbot vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XR1 vref rbot vss rppd w=0.5u l=68u b=0
XR2 vcasc vref vss rppd w=0.5u l=38u b=0
* bypass: the cascode gates couple the outputs into this high-impedance ladder, and
* unbypassed it closes a common-mode loop through the CMFB reference that oscillates near 50 MHz
XCB1 vcasc vss cap_cmim w=36u l=36u
XCB2 vref vss cap_cmim w=25.8u l=25.8u

* common-mode sense
XRC1 outp vcm vss rhigh w=0.5u l=73u b=0
XRC2 outn vcm vss rhigh w=0.5u l=73u b=0
* feed-forward zero near the loop's crossover; the outputs' common-mode pole alone leaves 17 degrees
XCF1 outp vcm cap_cmim w=8.2u l=8.2u
XCF2 outn vcm cap_cmim w=8.2u l=8.2u

* CMFB amplifier steering the trim loads
* Its tail follows the DAC, so the trim sits mid-range at every code.
XMA0 ctail itail vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u
XMA1 pa vcm ctail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMA2 pc vref ctail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u
XMA3 pa pa vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u
XMA4 pc pc vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=4.6u ps=4.6u
XMA5 outn pc vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 ad=23.2p as=23.2p pd=89.6u ps=89.6u
XMA6 outp pc vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 ad=23.2p as=23.2p pd=89.6u ps=89.6u

* wire
CW1 outp vss 20f
CW2 outn vss 20f
CW3 s1 vss 5f
CW4 s2 vss 5f
.ends
