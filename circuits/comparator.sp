* Auto-zeroed comparator for the notch search
.subckt comparator vdd vss inp inn clk az en ibias cmp sample

* bias
XMB0 ibias nbias vss vss sg13_lv_nmos w=4u l=4u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u $ 5 uA diode, long L keeps it out of weak inversion
XMB1 ibias en nbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ closes the diode, carries no DC
XMB2 ibias en_b nbias vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ closes the diode, carries no DC
XMB3 nbias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mirrors off when disabled
XMB4 pbias nbias vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ two fingers of the diode, 2.5 uA
XMB5 pbias pbias vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one finger of the preamplifier tail
XMB6 pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ tails off when disabled

* reference level, a quarter of vdd
XRV1 vdd vref vss rhigh w=0.5u l=152u b=0 $ 450 kOhm, 2 uA in the divider
XRV2 vref vss vss rhigh w=0.5u l=50.7u b=0 $ 150 kOhm
* The divider stays on while the comparator is off. Cut, it let vref rise to vdd, and after enable
* the lead network's 17 pF took several microseconds to pull it back through 112 kOhm, with the
* preamplifier and latch pairs nearly off meanwhile.
XCV0 vref vss cap_cmim w=20u l=20u $ 0.6 pF holds vref against switch charge
CW0 vref vss 5f $ wire

* lead network
* The zero of XR1 and XC1 leads by more as R*C rises, as the lag of the preamplifier's rppd load
* does, so the net phase holds over corners. XCB only blocks the DC level of the buffer.
XCBP bp inp cap_cmim w=68u l=68u $ 7 pF, high-pass near 3 MHz with XR1 and XR2
XCBN bn inn cap_cmim w=68u l=68u $ 7 pF, as XCBP
XR1P bp ap vss rppd w=0.5u l=12.5u b=0 $ 6.5 kOhm, zero near 22 MHz with XC1P
XR1N bn an vss rppd w=0.5u l=12.5u b=0 $ as XR1P
XC1P bp ap cap_cmim w=27.6u l=27.6u $ 1.15 pF, well above the gate load
XC1N bn an cap_cmim w=27.6u l=27.6u $ as XC1P
XR2P ap vref vss rppd w=1u l=2.8u b=0 $ 0.75 kOhm, pole near 200 MHz
XR2N an vref vss rppd w=1u l=2.8u b=0 $ as XR2P
CW1 ap vss 4f $ wire
CW2 an vss 4f $ wire
CW17 bp vss 6f $ wire
CW18 bn vss 6f $ wire

* input switches
* During auto-zero the preamplifier gates sit on vref and the lead network
* is cut off, so the pilot cannot leak into the stored offset.
XSS0 ap az_db gp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 kOhm against the gate load, under 1 deg
XSS1 ap az_d gp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances the NMOS charge
XSS2 an az_db gn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 kOhm against the gate load, under 1 deg
XSS3 an az_d gn vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances the NMOS charge
XSS4 gp az_d vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ settles in a cycle, small charge
XSS5 gp az_db vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balances the NMOS charge
XSS6 gn az_d vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ settles in a cycle, small charge
XSS7 gn az_db vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balances the NMOS charge
CW3 gp vss 3f $ wire
CW4 gn vss 3f $ wire

* preamplifier, first stage
XMT1 ptail1 pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8 ad=1.36p as=1.7p pd=10.7u ps=13.4u $ 20 uA, 1 um fingers like the diode
XMPA fp gp ptail1 ptail1 sg13_lv_pmos w=16u l=0.25u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26u $ near weak inversion for gm per current
XMPB fn gn ptail1 ptail1 sg13_lv_pmos w=16u l=0.25u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26u $ as XMPA
XMLA fp ocm1 vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u $ wide, so the second stage's gates sit low
XMLB fn ocm1 vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u $ as XMLA
XRLA fp ocm1 vss rppd w=0.5u l=77u b=0 $ 40 kOhm sets the gain, so the output pole follows rppd rather than ro
XRLB fn ocm1 vss rppd w=0.5u l=77u b=0 $ as XRLA
CW5 fp vss 3f $ wire
CW6 fn vss 3f $ wire

* preamplifier, second stage
* The stages are crossed so that on-op keeps the sign of gp-gn, and are coupled at DC because
* a floating interstage node has no level in the .ac trim search. The first storage takes both offsets.
XMT2 ptail2 pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=10 ad=1.7p as=2.04p pd=13.4u ps=16.1u $ 25 uA
XMQA qn fp ptail2 ptail2 sg13_lv_pmos w=8u l=0.25u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u $ small gate load on the first stage
XMQB qp fn ptail2 ptail2 sg13_lv_pmos w=8u l=0.25u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u $ as XMQA
XMLC qp ocm vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long L, high output resistance
XMLD qn ocm vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long L, high output resistance
XRLC qp ocm vss rppd w=0.5u l=38.5u b=0 $ 20 kOhm against the storage and third stage load
XRLD qn ocm vss rppd w=0.5u l=38.5u b=0 $ as XRLC
CW7 qp vss 4f $ wire and storage bottom plate
CW8 qn vss 4f $ wire and storage bottom plate

* first offset storage
XCOA lp qp cap_cmim w=16.3u l=16.3u $ 0.4 pF
XCOB ln qn cap_cmim w=16.3u l=16.3u $ 0.4 pF
XSR0 lp sref vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small charge on the stored level
XSR1 lp sref_b vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balances the NMOS charge
XSR2 ln sref vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small charge on the stored level
XSR3 ln sref_b vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balances the NMOS charge
XRSA lp vref vss rhigh w=0.5u l=338u b=0 $ 1 MOhm, 0.4 MHz high-pass with XCOA
XRSB ln vref vss rhigh w=0.5u l=338u b=0 $ as XRSA
CW21 lp vss 3f $ wire
CW22 ln vss 3f $ wire

* third stage
* XRSA and XRSB give the third stage's gates a DC level in the .ac trim search, where the
* storage switches are open. The stored offset sits across XCOA, so they leave it alone.
* Its input sits on vref while the first storage is closed, and its own output offset goes
* onto the second storage, so the latch offset is divided by the gain of all three stages.
XMT3 ptail3 pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8 ad=1.36p as=1.7p pd=10.7u ps=13.4u $ 20 uA
XMRA on lp ptail3 ptail3 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u $ small gate load on the first storage
XMRB op ln ptail3 ptail3 sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u $ as XMRA
XMLE op ocm3 vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ long L, high output resistance
XMLF on ocm3 vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ long L, high output resistance
XRLE op ocm3 vss rppd w=0.5u l=48u b=0 $ 25 kOhm, pole near 120 MHz for little lag
XRLF on ocm3 vss rppd w=0.5u l=48u b=0 $ as XRLE
CW25 op vss 4f $ wire and storage bottom plate
CW26 on vss 4f $ wire and storage bottom plate

* second offset storage
* It opens on the delayed az, after the first storage has opened and the third stage has
* taken up that switch charge, and before the input switches turn.
XCPA mp op cap_cmim w=16.3u l=16.3u $ 0.4 pF
XCPB mn on cap_cmim w=16.3u l=16.3u $ 0.4 pF
XSP0 mp zs vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small charge on the stored level
XSP1 mp zs_b vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balances the NMOS charge
XSP2 mn zs vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small charge on the stored level
XSP3 mn zs_b vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balances the NMOS charge
CW23 mp vss 3f $ wire
CW24 mn vss 3f $ wire

* StrongARM latch, evaluates while lclk_b is low
* The tail sets how long the pair integrates after the edge, and so when the latch samples. The
* 0.5u/1u tail before sampled 1.5 to 2.6 ns late over the corners, 20 to 34 degrees at 36 MHz.
* This one takes 1.0 ns at tt and 1.25 ns at ss_1p08V_m20C. Tails of 2u and 4u at 0.13u sampled
* within 0.75 ns, but left about 1 mV of offset at the inputs, and the 4u tail stopped the
* operating point at ss_1p08V_m20C.
XLT ltail lclk_b vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ integration of about 1 ns
XLIA xp mp ltail vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u $ 12 um2, the main offset term, and its gate load sets the third stage's pole
XLIB xn mn ltail vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20u $ 12 um2, the main offset term, and its gate load sets the third stage's pole
XLPA outp outn xp vdd sg13_lv_pmos w=8u l=0.6u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u $ 4.8 um2 for offset
XLPB outn outp xn vdd sg13_lv_pmos w=8u l=0.6u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u $ 4.8 um2 for offset
XLNA outp outn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ 4 um2, next to the input pair in offset
XLNB outn outp vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ 4 um2, next to the input pair in offset
XLRA xp lclk_b vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset
XLRB xn lclk_b vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset
XLRC outp lclk_b vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset
XLRD outn lclk_b vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset
CW11 xp vss 1f $ wire
CW12 xn vss 1f $ wire
CW13 outp vss 2f $ wire
CW14 outn vss 2f $ wire

* set and reset drive
XOA set_b outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal load on both outputs
XOB set_b outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ equal load on both outputs
XOC reset_b outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal load on both outputs
XOD reset_b outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ equal load on both outputs

* SR latch, cmp = 0 when disabled
XQA q set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XQB q hold_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XQC q set_b qm vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ matches the reset side load
XQD qm hold_b vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ matches the reset side load
XQE hold_b reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XQF hold_b q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XQG hold_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XQH hold_b reset_b qn1 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ three in series
XQI qn1 q qn2 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ three in series
XQJ qn2 en vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ three in series
XQK cmp hold_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the logic input
XQL cmp hold_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the logic input
CW15 cmp vss 5f $ wire

* enable
XEA en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XEB en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum

* clock, gated by en, for the storage switches
XKA clk_b clk kn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND with en
XKB kn en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND with en
XKC clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND with en
XKD clk_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND with en
XKE k1 clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XKF k1 clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum
* The latch fires only while sample is high, over the deciding cycle of each trial.
XLKA lk_b clk lka vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND3 of clk, en and sample
XLKB lka en lkb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND3 of clk, en and sample
XLKC lkb sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND3 of clk, en and sample
XLKD lk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND3 of clk, en and sample
XLKE lk_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND3 of clk, en and sample
XLKF lk_b sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND3 of clk, en and sample
XLKG lk1 lk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XLKH lk1 lk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum
XKK lclk_b lk1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives tail and resets
XKL lclk_b lk1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives tail and resets
CW16 lclk_b vss 3f $ wire

* storage switch drive, on during auto-zero while clk is low
* Opening on the clock edge rather than on az makes the stored sample
* independent of where az falls within the cycle.
XAA az_b az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XAB az_b az vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum
XAC sref az_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR with the clock
XAD sref k1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR with the clock
XAE sref az_b ar vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR with the clock
XAF ar k1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR with the clock
XAG sref_b sref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XAH sref_b sref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum

* second storage and input switch drive, slow so that the first storage opens first
XDA d1 az vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDB d1 az vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDC d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDD d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XZA zs_b d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the second storage
XZB zs_b d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the second storage
XZC zs zs_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the second storage
XZD zs zs_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the second storage
XDE d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDF d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDK d4 d3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDL d4 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDM d5 d4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDN d5 d4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDG az_d d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the switches
XDH az_d d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the switches
XDI az_db az_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the switches
XDJ az_db az_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the switches

.ends comparator
