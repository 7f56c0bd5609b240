* gm_cell: gyrator transconductor, linearised by derivative superposition
.subckt gm_cell vdd vss inp inn outp outn itail ineg icm

* main pair
XM1 d1 inp stail vss sg13_lv_nmos w=72u l=0.75u ng=8 ad=10.44p as=10.44p pd=74.32u ps=74.32u ; gm/Id 10 at 0.5 mA; L = 0.75 um lowers Vgs for the stack at 1.08 V
XM2 d2 inn stail vss sg13_lv_nmos w=72u l=0.75u ng=8 ad=10.44p as=10.44p pd=74.32u ps=74.32u ; matches XM1
XM3 outn vcasc d1 vss sg13_lv_nmos w=288u l=0.3u ng=24 ad=41.76p as=41.76p pd=294.96u ps=294.96u ; cascode, gm/Id near 20 for a low saturation voltage
XM4 outp vcasc d2 vss sg13_lv_nmos w=288u l=0.3u ng=24 ad=41.76p as=41.76p pd=294.96u ps=294.96u ; matches XM3

* cascode bias
* The cascode gate sits a fixed Vgs above the tail node, so the pair keeps 15 to 50 mV above its
* saturation voltage at every corner. A gate ladder from ground left the pair or the cascode in
* triode at one corner or the other.
XMQ vcasc vcasc stail vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; strong inversion at 6 uA, Vgs = Vgs(XM3) + Vdsat(XM1)
XMQP vcasc pref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; feeds XMQ from the fixed-load mirror
XCB1 vcasc stail cap_cmim w=25.8u l=25.8u ; holds vcasc on the tail node at high frequency

* phase lead
* Each input couples into the opposite cascode source, which adds a leading current in the same
* sense as the pair's and cancels the delay of the pair's channel charge and of the cascodes. The
* coupling is a MIM in series with an NMOS gate held in inversion from vdd, so most of it is gate
* oxide. A lead of MIM alone moved 10% against the transistors' delay at the corners.
XCL1 inp m1 cap_cmim w=36u l=36u ; 2 pF, well above the gate, so the gate oxide sets most of the lead
XCL2 inn m2 cap_cmim w=36u l=36u ; matches XCL1
XMV1 d2 m1 d2 vss sg13_lv_nmos w=31.2u l=2u ng=8 ad=4.524p as=4.524p pd=33.52u ps=33.52u ; sized for no excess phase at tt
XMV2 d1 m2 d1 vss sg13_lv_nmos w=31.2u l=2u ng=8 ad=4.524p as=4.524p pd=33.52u ps=33.52u ; matches XMV1
XRV1 vdd m1 vss rhigh w=0.5u l=200u b=0 ; about 0.5 MOhm, DC path for the gate, far above the MIM's reactance at 40 MHz
XRV2 vdd m2 vss rhigh w=0.5u l=200u b=0 ; matches XRV1

* auxiliary pair
* Cross-coupled and in weak inversion, it takes out the main pair's cubic term. Its tail is a fixed
* fraction of the main tail, so the null holds over the codes.
XMX1 d2 inp saux vss sg13_lv_nmos w=30u l=0.2u ng=9 ad=4.833p as=4.833p pd=36.233u ps=36.233u ; L = 0.2 um for a Vgs high enough to keep it saturated below the cascode
XMX2 d1 inn saux vss sg13_lv_nmos w=30u l=0.2u ng=9 ad=4.833p as=4.833p pd=36.233u ps=36.233u ; matches XMX1

* auxiliary tail
* The auxiliary pair's cubic term falls as 1/T^3 while the main pair's falls as its overdrive rises, so
* the null needs an auxiliary current nearly constant with temperature where the DAC's rises by 65%
* from -20 to 85 C. XMK, a short channel in weak inversion off the tail gate, carries a steeply
* rising current that XMKP1 takes back out of the auxiliary tail. Both parts follow the code.
XMK kp itail vss vss sg13_lv_nmos w=330u l=0.13u ng=66 ad=47.85p as=47.85p pd=349.14u ps=349.14u ; L = 0.13 um, Vth 0.17 V above the tail mirror's, 37 uA at 27 C
XMKP0 kp kp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.45p as=1.45p pd=10.58u ps=10.58u ; mirror
XMKP1 saux kp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.45p as=1.45p pd=10.58u ps=10.58u ; matches XMKP0, into the auxiliary tail

* tails from the DAC
XMT0 itail itail vss vss sg13_lv_nmos w=24u l=0.5u ng=6 ad=3.48p as=3.48p pd=25.74u ps=25.74u ; unit of every tail, 1.1 uA/um at 27 uA
XMT1 stail itail vss vss sg13_lv_nmos w=1068u l=0.5u ng=267 ad=155.44p as=155.44p pd=1149.72u ps=1149.72u ; 44.5 units, wide for 0.14 V of headroom
XMT2 saux itail vss vss sg13_lv_nmos w=84u l=0.5u ng=21 ad=12.76p as=12.76p pd=94.38u ps=94.38u ; 3.5 units, less XMKP1
XMT3 sloss itail vss vss sg13_lv_nmos w=7.58u l=0.5u ng=2 ad=1.099p as=1.099p pd=8.16u ps=8.16u ; 0.32 unit
XMT4 pref itail vss vss sg13_lv_nmos w=7.5u l=0.5u ng=2 ad=1.087p as=1.087p pd=8.08u ps=8.08u ; fixed loads, 0.31 unit

* defined loss: a copy of the main pair with each output on its own gate
XML1 outp outp sloss vss sg13_lv_nmos w=1.21u l=0.75u ng=1 ad=0.351p as=0.351p pd=3.0u ps=3.0u ; same L as XM1, near its density so the loss follows gm over temperature
XML2 outn outn sloss vss sg13_lv_nmos w=1.21u l=0.75u ng=1 ad=0.351p as=0.351p pd=3.0u ps=3.0u ; matches XML1

* negative-conductance pair
XMN0 ineg ineg vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; diode
XMN1 sneg ineg vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; twice ineg
XMN2 outn outp sneg vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; strong inversion, so gm goes as the root of the current
XMN3 outp outn sneg vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; matches XMN2

* loads: half fixed, half trimmed by the CMFB
XMP0 pref pref vdd vdd sg13_lv_pmos w=24u l=0.5u ng=5 ad=4.176p as=4.176p pd=30.54u ps=30.54u ; diode, same density as XMP1
XMP1 un pref vdd vdd sg13_lv_pmos w=600u l=0.5u ng=120 ad=87p as=87p pd=634.8u ps=634.8u ; 25 x XMP0; wide for a low saturation voltage
XMP2 up pref vdd vdd sg13_lv_pmos w=600u l=0.5u ng=120 ad=87p as=87p pd=634.8u ps=634.8u ; matches XMP1
XMA5 un pc vdd vdd sg13_lv_pmos w=800u l=0.3u ng=160 ad=116p as=116p pd=846.4u ps=846.4u ; trim; L = 0.3 um halves the gate load on pc
XMA6 up pc vdd vdd sg13_lv_pmos w=800u l=0.3u ng=160 ad=116p as=116p pd=846.4u ps=846.4u ; matches XMA5
XMC1 outn vcp un vdd sg13_lv_pmos w=1200u l=0.3u ng=240 ad=174p as=174p pd=1269.6u ps=1269.6u ; cascode, gm/Id near 20
XMC2 outp vcp up vdd sg13_lv_pmos w=1200u l=0.3u ng=240 ad=174p as=174p pd=1269.6u ps=1269.6u ; matches XMC1

* bias current turned round
XMI0 icm icm vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; diode
XMI1 lad icm vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 1:1
XMI2 lad lad vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; weak inversion, so XMI3 works close to vdd
XMI3 vref lad vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u ; feeds the reference
XMI4 vcp icm vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 1:1

* PMOS cascode bias: the loads keep I*R of Vsd, 0.15 V above saturation at ss_1p08V_85C
XRS vdd acp vss rppd w=0.5u l=105u b=0 ; sets the loads' Vsd margin as I*R
XMCR vcp vcp acp vdd sg13_lv_pmos w=10u l=0.3u ng=2 ad=1.45p as=1.45p pd=10.58u ps=10.58u ; replica of XMC1 at its density

* reference: vref is a replica Vgs plus the tail's headroom
XMR0 rbot rbot vss vss sg13_lv_nmos w=0.65u l=0.75u ng=1 ad=0.189p as=0.189p pd=1.88u ps=1.88u ; replica of XM1 at its density
XR1 vref rbot vss rppd w=0.5u l=36u b=0 ; the tail's headroom above the replica Vgs
XCB2 vref vss cap_cmim w=25.8u l=25.8u ; 1 pF bypass, breaks the loop through the reference
XCB3 vcp vdd cap_cmim w=25.8u l=25.8u ; 1 pF bypass of the PMOS cascode gate

* common-mode sense
XRC1 outp vcm vss rhigh w=0.5u l=200u b=0 ; about 0.5 MOhm, a small load on the node next to 1/Q
XRC2 outn vcm vss rhigh w=0.5u l=200u b=0 ; matches XRC1
XCF1 outp vcm cap_cmim w=8.2u l=8.2u ; 100 fF feed-forward, a zero near the CMFB crossover
XCF2 outn vcm cap_cmim w=8.2u l=8.2u ; matches XCF1

* CMFB amplifier
* A mirror-loaded pair drives the trim gates. Its DC gain keeps the ring through both cells' common
* modes below one when the stability bench opens one cell's loop.
XMA0 ctail itail vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; a quarter unit
XMA1 pa vcm ctail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; weak inversion for gain
XMA2 pc vref ctail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matches XMA1
XMA3 pa pa vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u ; mirror
XMA4 pc pa vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u ; matches XMA3

* fast common-mode path
* The outputs couple straight onto the trim gates, which holds the common mode above the amplifier's
* bandwidth. Differential signals cancel on pc.
XCP1 outp pc cap_cmim w=45u l=45u ; 3 pF, two thirds of it reach the trim gates
XCP2 outn pc cap_cmim w=45u l=45u ; matches XCP1

.ends
