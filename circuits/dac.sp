* 7-bit current-steering DAC, one core mirrored to five outputs
.subckt dac vdd vss b0 b1 b2 b3 b4 b5 b6 half iref itail1 itail2 ineg1 ineg2 iin

* reference
* A unit cell is 1u/20u and carries iref/76, 33 nA at 2.5 uA. The stacked diode at iref biases every
* cell cascode, because even at long L the unit cells change their current by about 30 %/V.
XMR n n vss vss sg13_lv_nmos w=76u l=20u ng=76 ad=7.6p as=7.6p pd=91.2u ps=91.2u ; 76 unit cells
XMRC iref iref n vss sg13_lv_nmos w=76u l=0.5u ng=19 ad=8p as=8p pd=84u ps=84u ; cascode unit 1u/0.5u per cell

* cascode bias
XRS vdd a5 vss rhigh w=0.5u l=74u b=0 ; about 0.2 V at 1 uA across the PMOS mirror devices
XMB db n vss vss sg13_lv_nmos w=30u l=20u ng=30 ad=3p as=3p pd=36u ps=36u ; 30 unit cells, 1 uA
XMBC vcp iref db vss sg13_lv_nmos w=30u l=0.5u ng=7 ad=3.429p as=3.429p pd=35.89u ps=35.89u ; cascode units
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

* base, 100 units, always steered to the core
* The base count alone sets the span and the first step. With the cells' gm going as I^a, the
* span is (1+127/100)^a and the step at code 0 is a/100. To re-centre, change this count only.
XUB ub n vss vss sg13_lv_nmos w=100u l=20u ng=100 ad=10p as=10p pd=120u ps=120u ; unit cells, long L for matching
XCB xb iref ub vss sg13_lv_nmos w=100u l=0.5u ng=25 ad=10.4p as=10.4p pd=109.2u ps=109.2u ; cascode units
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
XU5 u5 n vss vss sg13_lv_nmos w=32u l=20u ng=32 ad=3.2p as=3.2p pd=38.4u ps=38.4u ; 32 unit cells
XC5 x5 iref u5 vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=3.2p as=3.2p pd=33.6u ps=33.6u ; cascode units
XS5 g b5t x5 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; short switch, small drop
XD5 vdd b5n x5 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches XS5
XU6 u6 n vss vss sg13_lv_nmos w=64u l=20u ng=64 ad=6.4p as=6.4p pd=76.8u ps=76.8u ; 64 unit cells
XC6 x6 iref u6 vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=6.4p as=6.4p pd=67.2u ps=67.2u ; cascode units
XS6 g b6t x6 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; short switch, small drop
XD6 vdd b6n x6 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches XS6

* half cell
XUH1 uh n uh2 vss sg13_lv_nmos w=1u l=20u ad=0.2p as=0.2p pd=2.4u ps=2.4u ; series pair of unit cells
XUH2 uh2 n vss vss sg13_lv_nmos w=1u l=20u ad=0.2p as=0.2p pd=2.4u ps=2.4u ; series pair of unit cells
XCH xh iref uh vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half a cascode unit
XSH g halft xh vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XDH vdd halfn xh vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XSH

* core mirror input, 8 units of 0.67 uA at code 64
XMI gi g vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=1.6p as=1.6p pd=19.2u ps=19.2u ; mirror unit 2u/1u
XMIC g vcp gi vdd sg13_lv_pmos w=8u l=0.5u ng=8 ad=0.8p as=0.8p pd=9.6u ps=9.6u ; cascode unit 1u/0.5u

* gate filter
* The output gates follow g through a low-pass of about 80 ns, so a code step ramps the currents.
XRF g gf vss rppd w=0.5u l=77u b=0 ; about 40 kOhm
XCF gf vdd cap_cmim w=20u l=20u ; 0.6 pF to vdd, adds to about 1.5 pF of gates

* outputs
* Every output copies the one core through matched PMOS units, so all follow the code with the same
* steps and differ only by mirror mismatch.
XMO1 o1 gf vdd vdd sg13_lv_pmos w=80u l=1u ng=40 ad=8p as=8p pd=96u ps=96u ; 40 mirror units, 27 uA
XMC1 itail1 vcp o1 vdd sg13_lv_pmos w=40u l=0.5u ng=40 ad=4p as=4p pd=48u ps=48u ; 40 cascode units
XMO2 o2 gf vdd vdd sg13_lv_pmos w=80u l=1u ng=40 ad=8p as=8p pd=96u ps=96u ; 40 mirror units, 27 uA
XMC2 itail2 vcp o2 vdd sg13_lv_pmos w=40u l=0.5u ng=40 ad=4p as=4p pd=48u ps=48u ; 40 cascode units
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
C4 iref vss 5f
C5 n vss 10f
.ends dac
