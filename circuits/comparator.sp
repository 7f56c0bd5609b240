* Auto-zeroed comparator for the notch search
.subckt comparator vdd vss inp inn clk az en ibias cmp

* bias
XMB0 ibias nbias vss vss sg13_lv_nmos w=4u l=4u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u $ 10 uA diode, 1 um fingers like the mirror
XMB1 ibias en nbias vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ closes the diode, carries no DC
XMB2 ibias en_b nbias vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ closes the diode, carries no DC
XMB3 nbias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mirrors off when disabled
XMB4 pbias nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one finger of the diode, 2.5 uA
XMB5 pbias pbias vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ PMOS diode, tail is 20 times this
XMB6 pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ tail off when disabled

* reference level, a quarter of vdd
XRV1 vdd vref vss rhigh w=0.5u l=152u b=0 $ 450 kOhm, 2 uA in the divider
XRV2 vref vbot vss rhigh w=0.5u l=50.7u b=0 $ 150 kOhm
XMV0 vbot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cuts the divider when disabled
XCV0 vref vss cap_cmim w=20u l=20u $ 0.6 pF holds vref against switch charge
CW0 vref vss 5f $ wire

* lead network, 1 pF and 4 kOhm put the corner near 45 MHz
XCHP ap inp cap_cmim w=25.8u l=25.8u $ bottom plate on the driven side
XCHN an inn cap_cmim w=25.8u l=25.8u $ bottom plate on the driven side
XRHP ap vref vss rppd w=0.5u l=7.7u b=0 $ 4 kOhm: 51 deg of lead at 36 MHz, which the preamplifier and the signal path take back to zero at the notch
XRHN an vref vss rppd w=0.5u l=7.7u b=0 $ 4 kOhm, as XRHP
CW1 ap vss 4f $ wire
CW2 an vss 4f $ wire

* input switches, open toward the preamp during auto-zero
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

* preamplifier
XMT ptail pbias vdd vdd sg13_lv_pmos w=18u l=0.5u ng=18 ad=3.4p as=3.74p pd=26.8u ps=29.5u $ tail, wide for headroom at 1.08 V
XMPA op gp ptail ptail sg13_lv_pmos w=16u l=0.25u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26u $ moderate inversion, small drain load
XMPB on gn ptail ptail sg13_lv_pmos w=16u l=0.25u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26u $ moderate inversion, small drain load
XMLA op ocm vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long L, high output resistance
XMLB on ocm vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long L, high output resistance
XRLA op ocm vss rhigh w=0.5u l=75u b=0 $ sets the gain, rppd for a tight pole
XRLB on ocm vss rhigh w=0.5u l=75u b=0 $ sets the gain, rppd for a tight pole
CW5 op vss 4f $ wire and storage bottom plate
CW6 on vss 4f $ wire and storage bottom plate

* storage capacitors
XCOA lp op cap_cmim w=16.3u l=16.3u $ 30 times the latch gate
XCOB ln on cap_cmim w=16.3u l=16.3u $ 30 times the latch gate
XSR4 lp sref vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small charge on the stored level
XSR5 lp sref_b vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balances the NMOS charge
XSR6 ln sref vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small charge on the stored level
XSR7 ln sref_b vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balances the NMOS charge
CW11 lp vss 3f $ wire
CW12 ln vss 3f $ wire

* track and hold ahead of the latch, keeps the latch kick off the preamplifier
XSH0 lp hold_on hp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ tracks in 0.2 ns
XSH1 lp hold_off hp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balances the NMOS charge
XSH2 ln hold_on hn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ tracks in 0.2 ns
XSH3 ln hold_off hn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ balances the NMOS charge
CWH0 hp vss 3f $ wire
XCHA hp vss cap_cmim w=4.8u l=4.8u $ hold
CWH1 hn vss 3f $ wire
XCHB hn vss cap_cmim w=4.8u l=4.8u $ hold

* StrongARM latch
XLT ltail lclk_b vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak tail keeps the pair near threshold for offset
XLIA xp hp ltail vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.04p as=2.04p pd=16.1u ps=16.1u $ 6 um2 for offset
XLIB xn hn ltail vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.04p as=2.04p pd=16.1u ps=16.1u $ 6 um2 for offset
XLPA outp outn xp vdd sg13_lv_pmos w=4u l=0.3u ng=2 ad=0.68p as=1.36p pd=4.72u ps=9.44u $ cross pair
XLPB outn outp xn vdd sg13_lv_pmos w=4u l=0.3u ng=2 ad=0.68p as=1.36p pd=4.72u ps=9.44u $ cross pair
XLNA outp outn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cross pair
XLNB outn outp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cross pair
XLRA xp lclk_b vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset
XLRB xn lclk_b vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset
XLRC outp lclk_b vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset
XLRD outn lclk_b vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset

CW13 xp vss 1f $ wire
CW14 xn vss 1f $ wire
CW15 outp vss 2f $ wire
CW16 outn vss 2f $ wire

* set and reset drive
XOA set_b outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal load on both outputs
XOB set_b outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ equal load on both outputs
XOC reset_b outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal load on both outputs
XOD reset_b outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ equal load on both outputs

* SR latch, held at cmp = 0 when disabled
XQA q set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XQB q hold_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XQC q set_b qm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XQD qm hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XQE hold_b reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XQF hold_b q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XQG hold_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XQH hold_b reset_b qn1 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ three in series
XQI qn1 q qn2 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ three in series
XQJ qn2 en vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ three in series
XQK cmp hold_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the logic input
XQL cmp hold_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the logic input
CW17 cmp vss 5f $ wire

* enable
XEA en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XEB en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum

* latch clock, gated by en and delayed past the storage switch opening
XKA clk_b clk kn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND with en
XKB kn en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND with en
XKC clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND with en
XKD clk_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND with en
XKE k1 clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay
XKF k1 clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay
XKG k2 k1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay
XKH k2 k1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay
XKI k3 k2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay
XKJ k3 k2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay
XKK lclk_b k3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives tail and resets
XKL lclk_b k3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives tail and resets
CW18 lclk_b vss 3f $ wire

* storage switch drive, on during auto-zero while clk is low
XAA az_b az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XAB az_b az vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum
XAC sref az_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR with the clock
XAD sref k1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR with the clock
XAE sref az_b ar vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR with the clock
XAF ar k1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR with the clock
XAG sref_b sref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XAH sref_b sref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum

* hold switch drive, opens before the latch fires and closes after it is reset
XHA r1 lclk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay
XHB r1 lclk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay
XHC r2 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay
XHD r2 r1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay
XHE r3 r2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay
XHF r3 r2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay
XHG hold_on k1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR of clock and reset
XHH hold_on r3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR of clock and reset
XHI hold_on k1 hr vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR of clock and reset
XHJ hr r3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR of clock and reset
XHK hold_off hold_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum
XHL hold_off hold_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum

* input switch drive, slow so the storage switches open first
XDA d1 az vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDB d1 az vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDC d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDD d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDE d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDF d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L for delay
XDG az_d d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the switches
XDH az_d d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the switches
XDI az_db az_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the switches
XDJ az_db az_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the switches

.ends comparator
