* 7-bit current-steering DAC in four segments of 4/3, one core mirrored to five outputs
.subckt dac vdd vss b0 b1 b2 b3 b4 b5 b6 half iref itail1 itail2 ineg1 ineg2 iin

* reference
* The top two bits scale the unit current through the number of reference fingers that share iref
* (128, 96, 72 and 54 for segments 0 to 3), so each segment of 32 codes is the one below times 4/3.
* The low five bits and the base then keep the relative step between 1/127 and 1/96 in every segment,
* where a plain binary DAC would go from 1/base down to 1/(base+127).
* Each group's cascode drain goes through a switch, so the switch drop sits above the cascode.
XMRA n n vss vss sg13_lv_nmos w=54u l=20u ng=54 ad=5.4p as=5.4p pd=64.8u ps=64.8u ; 54 unit cells, always on
XMRCA iref iref n vss sg13_lv_nmos w=54u l=0.5u ng=14 ad=5.4p as=5.4p pd=63u ps=63u ; cascode unit 1u/0.5u per cell
XMR6 m6 n vss vss sg13_lv_nmos w=42u l=20u ng=42 ad=4.2p as=4.2p pd=50.4u ps=50.4u ; 42 cells, on while b6 is low
XMRC6 r6 iref m6 vss sg13_lv_nmos w=42u l=0.5u ng=11 ad=4.2p as=4.2p pd=49u ps=49u ; cascode units
XSR6 iref b6n r6 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; under 5 mV at 1 uA
XMR5 m5 n vss vss sg13_lv_nmos w=18u l=20u ng=18 ad=1.8p as=1.8p pd=21.6u ps=21.6u ; 18 cells, on while b5 is low
XMRC5 r5 iref m5 vss sg13_lv_nmos w=18u l=0.5u ng=5 ad=1.8p as=1.8p pd=21u ps=21u ; cascode units
XSR5 iref b5n r5 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; under 5 mV at 0.5 uA
XMR56 m56 n vss vss sg13_lv_nmos w=14u l=20u ng=14 ad=1.4p as=1.4p pd=16.8u ps=16.8u ; 14 cells, on while both are low
XMRC56 r56 iref m56 vss sg13_lv_nmos w=14u l=0.5u ng=4 ad=1.4p as=1.4p pd=16.6u ps=16.6u ; cascode units
XSR56A iref b5n s56 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pair
XSR56B s56 b6n r56 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pair

* cascode bias
* The branch copies the reference in the same groups and through the same switches, so its current
* stays near 1 uA in every segment.
XRS vdd a5 vss rhigh w=0.5u l=74u b=0 ; about 0.2 V at 1 uA across the PMOS mirror devices
XMBA db n vss vss sg13_lv_nmos w=22u l=20u ng=22 ad=2.2p as=2.2p pd=26.4u ps=26.4u ; 0.41 of XMRA
XMBCA vcp iref db vss sg13_lv_nmos w=22u l=0.5u ng=6 ad=2.2p as=2.2p pd=25.6u ps=25.6u ; cascode units
XMB6 db6 n vss vss sg13_lv_nmos w=17u l=20u ng=17 ad=1.7p as=1.7p pd=20.4u ps=20.4u ; 0.40 of XMR6
XMBC6 c6 iref db6 vss sg13_lv_nmos w=17u l=0.5u ng=4 ad=1.7p as=1.7p pd=19.6u ps=19.6u ; cascode units
XSB6 vcp b6n c6 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XSR6
XMB5 db5 n vss vss sg13_lv_nmos w=7u l=20u ng=7 ad=0.7p as=0.7p pd=8.4u ps=8.4u ; 0.39 of XMR5
XMBC5 c5 iref db5 vss sg13_lv_nmos w=7u l=0.5u ng=2 ad=0.7p as=0.7p pd=8.2u ps=8.2u ; cascode units
XSB5 vcp b5n c5 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XSR5
XMB56 db56 n vss vss sg13_lv_nmos w=6u l=20u ng=6 ad=0.6p as=0.6p pd=7.2u ps=7.2u ; 0.43 of XMR56
XMBC56 c56 iref db56 vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=0.6p as=0.6p pd=7.2u ps=7.2u ; cascode units
XSB56A vcp b5n t56 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pair
XSB56B t56 b6n c56 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pair
XMV vcp vcp a5 vdd sg13_lv_pmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; replica of one cascode unit at the same density

* bit inverters, true and inverted switch drive
XNb0N b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, no static current
XNb0P b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XTb0N b0t b0n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XTb0P b0t b0n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XNb1N b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, no static current
XNb1P b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XTb1N b1t b1n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XTb1P b1t b1n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XNb2N b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, no static current
XNb2P b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XTb2N b2t b2n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XTb2P b2t b2n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XNb3N b3n b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, no static current
XNb3P b3n b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XTb3N b3t b3n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XTb3P b3t b3n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XNb4N b4n b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, no static current
XNb4P b4n b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XTb4N b4t b4n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XTb4P b4t b4n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XNb5N b5n b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, no static current
XNb5P b5n b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XTb5N b5t b5n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XTb5P b5t b5n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XNb6N b6n b6 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, no static current
XNb6P b6n b6 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XTb6N b6t b6n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XTb6P b6t b6n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XNhalfN halfn half vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, no static current
XNhalfP halfn half vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XThalfN halft halfn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XThalfP halft halfn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum

* base, 96 units, always steered to the core
* With the cells' gm going as I^a, the largest gm step is a/96 at the start of each segment and the
* span is (4/3)^3 * 127/96 = 3.13 in current. The ratio 4/3 is (96+32)/96, so the base and the
* reference groups change together.
XUB ub n vss vss sg13_lv_nmos w=96u l=20u ng=96 ad=9.6p as=9.6p pd=115.2u ps=115.2u ; unit cells, long L for matching
XCB xb iref ub vss sg13_lv_nmos w=96u l=0.5u ng=24 ad=9.6p as=9.6p pd=112.8u ps=112.8u ; cascode units
XSB g vdd xb vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; always on, keeps the cell drains alike

* binary cells, steered to the core or dumped to vdd
XU0 u0 n vss vss sg13_lv_nmos w=1u l=20u ad=0.2p as=0.2p pd=2.4u ps=2.4u ; 1 unit cell
XC0 x0 iref u0 vss sg13_lv_nmos w=1u l=0.5u ad=0.2p as=0.2p pd=2.4u ps=2.4u ; cascode units
XS0 g b0t x0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XD0 vdd b0n x0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XS0
XU1 u1 n vss vss sg13_lv_nmos w=2u l=20u ng=2 ad=0.2p as=0.2p pd=2.4u ps=2.4u ; 2 unit cells
XC1 x1 iref u1 vss sg13_lv_nmos w=2u l=0.5u ad=0.4p as=0.4p pd=4.4u ps=4.4u ; cascode units
XS1 g b1t x1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XD1 vdd b1n x1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XS1
XU2 u2 n vss vss sg13_lv_nmos w=4u l=20u ng=4 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; 4 unit cells
XC2 x2 iref u2 vss sg13_lv_nmos w=4u l=0.5u ad=0.8p as=0.8p pd=8.4u ps=8.4u ; cascode units
XS2 g b2t x2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XD2 vdd b2n x2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XS2
XU3 u3 n vss vss sg13_lv_nmos w=8u l=20u ng=8 ad=0.8p as=0.8p pd=9.6u ps=9.6u ; 8 unit cells
XC3 x3 iref u3 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=0.8p as=0.8p pd=8.4u ps=8.4u ; cascode units
XS3 g b3t x3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XD3 vdd b3n x3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XS3
XU4 u4 n vss vss sg13_lv_nmos w=16u l=20u ng=16 ad=1.6p as=1.6p pd=19.2u ps=19.2u ; 16 unit cells
XC4 x4 iref u4 vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=1.6p as=1.6p pd=16.8u ps=16.8u ; cascode units
XS4 g b4t x4 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; short switch, small drop
XD4 vdd b4n x4 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches XS4

* half cell
XUH1 uh n uh2 vss sg13_lv_nmos w=1u l=20u ad=0.2p as=0.2p pd=2.4u ps=2.4u ; series pair of unit cells
XUH2 uh2 n vss vss sg13_lv_nmos w=1u l=20u ad=0.2p as=0.2p pd=2.4u ps=2.4u ; series pair of unit cells
XCH xh iref uh vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half a cascode unit
XSH g halft xh vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XDH vdd halfn xh vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XSH

* core mirror input, 5 units of 0.67 uA at code 64
XMI gi g vdd vdd sg13_lv_pmos w=10u l=1u ng=5 ad=1p as=1p pd=12u ps=12u ; mirror unit 2u/1u
XMIC g vcp gi vdd sg13_lv_pmos w=5u l=0.5u ng=5 ad=0.5p as=0.5p pd=6u ps=6u ; cascode unit 1u/0.5u

* gate filter
* The output gates follow g through a low-pass of about 80 ns, so a code step ramps the currents.
XRF g gf vss rppd w=0.5u l=77u b=0 ; about 40 kOhm
XCF gf vdd cap_cmim w=20u l=20u ; 0.6 pF to vdd, adds to about 1.5 pF of gates

* outputs
* Every output copies the one core through matched PMOS units, so all follow the code with the same
* steps and differ only by mirror mismatch.
XMO1 o1 gf vdd vdd sg13_lv_pmos w=82u l=1u ng=41 ad=8.2p as=8.2p pd=98.4u ps=98.4u ; 41 mirror units, 27 uA
XMC1 itail1 vcp o1 vdd sg13_lv_pmos w=41u l=0.5u ng=41 ad=4.1p as=4.1p pd=49.2u ps=49.2u ; 41 cascode units
XMO2 o2 gf vdd vdd sg13_lv_pmos w=82u l=1u ng=41 ad=8.2p as=8.2p pd=98.4u ps=98.4u ; 41 mirror units, 27 uA
XMC2 itail2 vcp o2 vdd sg13_lv_pmos w=41u l=0.5u ng=41 ad=4.1p as=4.1p pd=49.2u ps=49.2u ; 41 cascode units
XMO3 o3 gf vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=0.8p as=0.8p pd=9.6u ps=9.6u ; 4 mirror units, 2.7 uA
XMC3 ineg1 vcp o3 vdd sg13_lv_pmos w=4u l=0.5u ng=4 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; 4 cascode units
XMO4 o4 gf vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=0.8p as=0.8p pd=9.6u ps=9.6u ; 4 mirror units, 2.7 uA
XMC4 ineg2 vcp o4 vdd sg13_lv_pmos w=4u l=0.5u ng=4 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; 4 cascode units
XMO5 o5 gf vdd vdd sg13_lv_pmos w=18u l=1u ng=9 ad=1.8p as=1.8p pd=21.6u ps=21.6u ; 9 mirror units, 6 uA
XMC5 iin vcp o5 vdd sg13_lv_pmos w=9u l=0.5u ng=9 ad=0.9p as=0.9p pd=10.8u ps=10.8u ; 9 cascode units

* wire
C1 g vss 10f
C2 gf vss 10f
C3 vcp vss 10f
C4 iref vss 10f
C5 n vss 15f
.ends dac
