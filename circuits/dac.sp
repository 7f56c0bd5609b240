* 7-bit current-steering DAC in eight segments of about 15 %, one core mirrored to five outputs
.subckt dac vdd vss b0 b1 b2 b3 b4 b5 b6 half iref itail1 itail2 ineg1 ineg2 iin
* The top three bits pick a segment and the low four bits step within it. Each segment has its own
* binary cells, sized so that the relative step stays near 1 % of the current, and once the code
* passes a segment its cells stay on. Only a small step cell changes state at a segment boundary,
* so those steps match as well as any other, and the core current never jumps. Cells that are off
* are dumped to vdd, so nodes n and nq never move with the code.

* reference
* A unit cell is 1u/20u and carries iref/76, 33 nA at 2.5 uA. The stacked diode at iref biases every
* cell cascode, because even at long L the unit cells change their current by about 30 %/V.
XMR n n vss vss sg13_lv_nmos w=76u l=20u ng=76 ad=7.6p as=7.6p pd=91.2u ps=91.2u ; 76 unit cells
XMRC iref iref n vss sg13_lv_nmos w=76u l=0.5u ng=19 ad=8p as=8p pd=84u ps=84u ; cascode unit 1u/0.5u per cell

* fine reference
* An eighth cell is 0.5u/10u at an eighth of the unit current. The steps need resolution finer than
* one unit cell, and eighth cells at this size keep the added gate area of node nq small.
XFA fa n vss vss sg13_lv_nmos w=32u l=20u ng=32 ad=3.2p as=3.2p pd=38.4u ps=38.4u ; 32 unit cells, 1.05 uA
XFAC fq iref fa vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=3.2p as=3.2p pd=38.4u ps=38.4u ; cascode units
XFP fs fq vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; two mirror units of the output kind
XFPC fq vcp fs vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.2p as=0.2p pd=2.4u ps=2.4u ; cascode units
XFO fo fq vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; matches XFP
XFOC qd vcp fo vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.2p as=0.2p pd=2.4u ps=2.4u ; cascode units
XQ nq nq vss vss sg13_lv_nmos w=128u l=10u ng=256 ad=12.8p as=12.8p pd=154u ps=154u ; 256 eighth cells
XQC qd qd nq vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=6.4p as=6.4p pd=76.8u ps=76.8u ; cascode, 0.25u/0.5u per eighth cell

* cascode bias
XRS vdd a5 vss rhigh w=0.5u l=74u b=0 ; about 0.2 V at 1 uA across the PMOS mirror devices
XMB db n vss vss sg13_lv_nmos w=30u l=20u ng=30 ad=3p as=3p pd=36u ps=36u ; 30 unit cells, 1 uA
XMBC vcp iref db vss sg13_lv_nmos w=30u l=0.5u ng=7 ad=3.429p as=3.429p pd=35.89u ps=35.89u ; cascode units
XMV vcp vcp a5 vdd sg13_lv_pmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; replica of one cascode unit at the same density

* bit inverters, true and inverted drive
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

* segment decoder, t<k> is high from segment k upward and s<k> in segment k alone
XD1P1 d1a b4t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD1P2 d1b b5t d1a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD1P3 t1n b6t d1b vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD1N1 t1n b4t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD1N2 t1n b5t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD1N3 t1n b6t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD2P1 d2a b5t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD2P2 t2n b6t d2a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD2N1 t2n b5t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD2N2 t2n b6t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD3P1 d3a b6t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD3P2 t3n b5t d3a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD3P3 t3n b4t d3a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD3N1 t3n b6t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD3N2 t3n b5t d3b vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD3N3 d3b b4t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD5P1 t5n b6t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD5P2 d5a b5t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD5P3 t5n b4t d5a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD5N1 t5n b6t d5b vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD5N2 d5b b5t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD5N3 d5b b4t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD6P1 t6n b6t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD6P2 t6n b5t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD6N1 t6n b6t d6a vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD6N2 d6a b5t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD7P1 t7n b6t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD7P2 t7n b5t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD7P3 t7n b4t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD7N1 t7n b6t d7a vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD7N2 d7a b5t d7b vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD7N3 d7b b4t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XI1N t1 t1n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XI1P t1 t1n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XI2N t2 t2n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XI2P t2 t2n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XI3N t3 t3n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XI3P t3 t3n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XI5N t5 t5n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XI5P t5 t5n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XI6N t6 t6n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XI6P t6 t6n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XI7N t7 t7n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XI7P t7 t7n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XS1P1 s1a t1n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XS1P2 s1 t2 s1a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XS1N1 s1 t1n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XS1N2 s1 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XR1N s1n s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XR1P s1n s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XS2P1 s2a t2n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XS2P2 s2 t3 s2a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XS2N1 s2 t2n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XS2N2 s2 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XR2N s2n s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XR2P s2n s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XS3P1 s3a t3n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XS3P2 s3 b6t s3a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XS3N1 s3 t3n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XS3N2 s3 b6t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XR3N s3n s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XR3P s3n s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XS4P1 s4a b6n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XS4P2 s4 t5 s4a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XS4N1 s4 b6n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XS4N2 s4 t5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XR4N s4n s4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XR4P s4n s4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XS5P1 s5a t5n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XS5P2 s5 t6 s5a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XS5N1 s5 t5n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XS5N2 s5 t6 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XR5N s5n s5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XR5P s5n s5 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XS6P1 s6a t6n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XS6P2 s6 t7 s6a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XS6N1 s6 t6n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XS6N2 s6 t7 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XR6N s6n s6 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XR6P s6n s6 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum

* base, always steered to the core
XUB ub n vss vss sg13_lv_nmos w=72u l=20u ng=72 ad=7.2p as=7.2p pd=86.4u ps=86.4u ; 72 unit cells
XCB xb iref ub vss sg13_lv_nmos w=72u l=0.5u ng=18 ad=7.2p as=7.2p pd=86.4u ps=86.4u ; cascode units
XFB fb nq vss vss sg13_lv_nmos w=3.5u l=10u ng=7 ad=0.35p as=0.35p pd=4.2u ps=4.2u ; 7 eighth cells
XGB xb qd fb vss sg13_lv_nmos w=1.75u l=0.5u ad=0.35p as=0.35p pd=3.9u ps=3.9u ; cascode at the fine density
XSB g vdd xb vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; always on, keeps the cell drains alike

* segment steps, on from their segment upward
XFE1 fE1 nq vss vss sg13_lv_nmos w=3u l=10u ng=6 ad=0.3p as=0.3p pd=3.6u ps=3.6u ; 6 eighth cells
XGE1 xE1 qd fE1 vss sg13_lv_nmos w=1.5u l=0.5u ad=0.3p as=0.3p pd=3.4u ps=3.4u ; cascode at the fine density
XSE1 xE1 g vdd vss t1 t1n dac_steer_one ; 6/8 unit, step into segment 1
XFE2 fE2 nq vss vss sg13_lv_nmos w=3.5u l=10u ng=7 ad=0.35p as=0.35p pd=4.2u ps=4.2u ; 7 eighth cells
XGE2 xE2 qd fE2 vss sg13_lv_nmos w=1.75u l=0.5u ad=0.35p as=0.35p pd=3.9u ps=3.9u ; cascode at the fine density
XSE2 xE2 g vdd vss t2 t2n dac_steer_one ; 7/8 unit, step into segment 2
XFE3 fE3 nq vss vss sg13_lv_nmos w=4u l=10u ng=8 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; 8 eighth cells
XGE3 xE3 qd fE3 vss sg13_lv_nmos w=2u l=0.5u ad=0.4p as=0.4p pd=4.4u ps=4.4u ; cascode at the fine density
XSE3 xE3 g vdd vss t3 t3n dac_steer_one ; 8/8 unit, step into segment 3
XFE4 fE4 nq vss vss sg13_lv_nmos w=4.5u l=10u ng=9 ad=0.45p as=0.45p pd=5.4u ps=5.4u ; 9 eighth cells
XGE4 xE4 qd fE4 vss sg13_lv_nmos w=2.25u l=0.5u ad=0.45p as=0.45p pd=4.9u ps=4.9u ; cascode at the fine density
XSE4 xE4 g vdd vss b6t b6n dac_steer_one ; 9/8 unit, step into segment 4
XFE5 fE5 nq vss vss sg13_lv_nmos w=5.5u l=10u ng=11 ad=0.55p as=0.55p pd=6.6u ps=6.6u ; 11 eighth cells
XGE5 xE5 qd fE5 vss sg13_lv_nmos w=2.75u l=0.5u ad=0.55p as=0.55p pd=5.9u ps=5.9u ; cascode at the fine density
XSE5 xE5 g vdd vss t5 t5n dac_steer_one ; 11/8 unit, step into segment 5
XFE6 fE6 nq vss vss sg13_lv_nmos w=6.5u l=10u ng=13 ad=0.65p as=0.65p pd=7.8u ps=7.8u ; 13 eighth cells
XGE6 xE6 qd fE6 vss sg13_lv_nmos w=3.25u l=0.5u ad=0.65p as=0.65p pd=6.9u ps=6.9u ; cascode at the fine density
XSE6 xE6 g vdd vss t6 t6n dac_steer_one ; 13/8 unit, step into segment 6
XFE7 fE7 nq vss vss sg13_lv_nmos w=7.5u l=10u ng=15 ad=0.75p as=0.75p pd=9u ps=9u ; 15 eighth cells
XGE7 xE7 qd fE7 vss sg13_lv_nmos w=3.75u l=0.5u ad=0.75p as=0.75p pd=7.9u ps=7.9u ; cascode at the fine density
XSE7 xE7 g vdd vss t7 t7n dac_steer_one ; 15/8 unit, step into segment 7

* segment 0: LSB of 5/8 unit, bits follow the code in segment 0 and stay on above it
XF00 f00 nq vss vss sg13_lv_nmos w=2.5u l=10u ng=5 ad=0.25p as=0.25p pd=3u ps=3u ; 5 eighth cells
XG00 x00 qd f00 vss sg13_lv_nmos w=1.25u l=0.5u ad=0.25p as=0.25p pd=2.9u ps=2.9u ; cascode at the fine density
XS00 x00 g vdd vss b0t t1 b0n t1n dac_steer_or ; bit 0, 5/8 unit
XF01 f01 nq vss vss sg13_lv_nmos w=5u l=10u ng=10 ad=0.5p as=0.5p pd=6u ps=6u ; 10 eighth cells
XG01 x01 qd f01 vss sg13_lv_nmos w=2.5u l=0.5u ad=0.5p as=0.5p pd=5.4u ps=5.4u ; cascode at the fine density
XS01 x01 g vdd vss b1t t1 b1n t1n dac_steer_or ; bit 1, 10/8 unit
XF02 f02 nq vss vss sg13_lv_nmos w=9.5u l=10u ng=19 ad=0.95p as=0.95p pd=11.4u ps=11.4u ; 19 eighth cells
XG02 x02 qd f02 vss sg13_lv_nmos w=4.75u l=0.5u ad=0.95p as=0.95p pd=9.9u ps=9.9u ; cascode at the fine density
XS02 x02 g vdd vss b2t t1 b2n t1n dac_steer_or ; bit 2, 19/8 unit
XU03 u03 n vss vss sg13_lv_nmos w=4u l=20u ng=4 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; 4 unit cells
XC03 x03 iref u03 vss sg13_lv_nmos w=4u l=0.5u ad=0.8p as=0.8p pd=8.4u ps=8.4u ; cascode units
XF03 f03 nq vss vss sg13_lv_nmos w=3.5u l=10u ng=7 ad=0.35p as=0.35p pd=4.2u ps=4.2u ; 7 eighth cells
XG03 x03 qd f03 vss sg13_lv_nmos w=1.75u l=0.5u ad=0.35p as=0.35p pd=3.9u ps=3.9u ; cascode at the fine density
XS03 x03 g vdd vss b3t t1 b3n t1n dac_steer_or ; bit 3, 39/8 unit
XFH0 fH0 nq vss vss sg13_lv_nmos w=1u l=10u ng=2 ad=0.1p as=0.1p pd=1.2u ps=1.2u ; 2 eighth cells
XGH0 xH0 qd fH0 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.1p as=0.1p pd=1.4u ps=1.4u ; cascode at the fine density
XSH0 xH0 g vdd vss halft t1n halfn t1 dac_steer_and ; half LSB, 2/8 unit

* segment 1: LSB of 6/8 unit, bits follow the code in segment 1 and stay on above it
XF10 f10 nq vss vss sg13_lv_nmos w=3u l=10u ng=6 ad=0.3p as=0.3p pd=3.6u ps=3.6u ; 6 eighth cells
XG10 x10 qd f10 vss sg13_lv_nmos w=1.5u l=0.5u ad=0.3p as=0.3p pd=3.4u ps=3.4u ; cascode at the fine density
XS10 x10 g vdd vss t1 b0t t2 t1n b0n t2n dac_steer ; bit 0, 6/8 unit
XF11 f11 nq vss vss sg13_lv_nmos w=6u l=10u ng=12 ad=0.6p as=0.6p pd=7.2u ps=7.2u ; 12 eighth cells
XG11 x11 qd f11 vss sg13_lv_nmos w=3u l=0.5u ad=0.6p as=0.6p pd=6.4u ps=6.4u ; cascode at the fine density
XS11 x11 g vdd vss t1 b1t t2 t1n b1n t2n dac_steer ; bit 1, 12/8 unit
XF12 f12 nq vss vss sg13_lv_nmos w=11.5u l=10u ng=23 ad=1.15p as=1.15p pd=13.8u ps=13.8u ; 23 eighth cells
XG12 x12 qd f12 vss sg13_lv_nmos w=5.75u l=0.5u ad=1.15p as=1.15p pd=11.9u ps=11.9u ; cascode at the fine density
XS12 x12 g vdd vss t1 b2t t2 t1n b2n t2n dac_steer ; bit 2, 23/8 unit
XU13 u13 n vss vss sg13_lv_nmos w=5u l=20u ng=5 ad=0.5p as=0.5p pd=6u ps=6u ; 5 unit cells
XC13 x13 iref u13 vss sg13_lv_nmos w=5u l=0.5u ad=1p as=1p pd=10.4u ps=10.4u ; cascode units
XF13 f13 nq vss vss sg13_lv_nmos w=3u l=10u ng=6 ad=0.3p as=0.3p pd=3.6u ps=3.6u ; 6 eighth cells
XG13 x13 qd f13 vss sg13_lv_nmos w=1.5u l=0.5u ad=0.3p as=0.3p pd=3.4u ps=3.4u ; cascode at the fine density
XS13 x13 g vdd vss t1 b3t t2 t1n b3n t2n dac_steer ; bit 3, 46/8 unit
XFH1 fH1 nq vss vss sg13_lv_nmos w=1.5u l=10u ng=3 ad=0.15p as=0.15p pd=1.8u ps=1.8u ; 3 eighth cells
XGH1 xH1 qd fH1 vss sg13_lv_nmos w=0.75u l=0.5u ad=0.15p as=0.15p pd=1.9u ps=1.9u ; cascode at the fine density
XSH1 xH1 g vdd vss halft s1 halfn s1n dac_steer_and ; half LSB, 3/8 unit

* segment 2: LSB of 7/8 unit, bits follow the code in segment 2 and stay on above it
XF20 f20 nq vss vss sg13_lv_nmos w=3.5u l=10u ng=7 ad=0.35p as=0.35p pd=4.2u ps=4.2u ; 7 eighth cells
XG20 x20 qd f20 vss sg13_lv_nmos w=1.75u l=0.5u ad=0.35p as=0.35p pd=3.9u ps=3.9u ; cascode at the fine density
XS20 x20 g vdd vss t2 b0t t3 t2n b0n t3n dac_steer ; bit 0, 7/8 unit
XF21 f21 nq vss vss sg13_lv_nmos w=7u l=10u ng=14 ad=0.7p as=0.7p pd=8.4u ps=8.4u ; 14 eighth cells
XG21 x21 qd f21 vss sg13_lv_nmos w=3.5u l=0.5u ad=0.7p as=0.7p pd=7.4u ps=7.4u ; cascode at the fine density
XS21 x21 g vdd vss t2 b1t t3 t2n b1n t3n dac_steer ; bit 1, 14/8 unit
XU22 u22 n vss vss sg13_lv_nmos w=3u l=20u ng=3 ad=0.3p as=0.3p pd=3.6u ps=3.6u ; 3 unit cells
XC22 x22 iref u22 vss sg13_lv_nmos w=3u l=0.5u ad=0.6p as=0.6p pd=6.4u ps=6.4u ; cascode units
XF22 f22 nq vss vss sg13_lv_nmos w=1.5u l=10u ng=3 ad=0.15p as=0.15p pd=1.8u ps=1.8u ; 3 eighth cells
XG22 x22 qd f22 vss sg13_lv_nmos w=0.75u l=0.5u ad=0.15p as=0.15p pd=1.9u ps=1.9u ; cascode at the fine density
XS22 x22 g vdd vss t2 b2t t3 t2n b2n t3n dac_steer ; bit 2, 27/8 unit
XU23 u23 n vss vss sg13_lv_nmos w=6u l=20u ng=6 ad=0.6p as=0.6p pd=7.2u ps=7.2u ; 6 unit cells
XC23 x23 iref u23 vss sg13_lv_nmos w=6u l=0.5u ad=1.2p as=1.2p pd=12.4u ps=12.4u ; cascode units
XF23 f23 nq vss vss sg13_lv_nmos w=3u l=10u ng=6 ad=0.3p as=0.3p pd=3.6u ps=3.6u ; 6 eighth cells
XG23 x23 qd f23 vss sg13_lv_nmos w=1.5u l=0.5u ad=0.3p as=0.3p pd=3.4u ps=3.4u ; cascode at the fine density
XS23 x23 g vdd vss t2 b3t t3 t2n b3n t3n dac_steer ; bit 3, 54/8 unit
XFH2 fH2 nq vss vss sg13_lv_nmos w=1.5u l=10u ng=3 ad=0.15p as=0.15p pd=1.8u ps=1.8u ; 3 eighth cells
XGH2 xH2 qd fH2 vss sg13_lv_nmos w=0.75u l=0.5u ad=0.15p as=0.15p pd=1.9u ps=1.9u ; cascode at the fine density
XSH2 xH2 g vdd vss halft s2 halfn s2n dac_steer_and ; half LSB, 3/8 unit

* segment 3: LSB of 8/8 unit, bits follow the code in segment 3 and stay on above it
XF30 f30 nq vss vss sg13_lv_nmos w=4u l=10u ng=8 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; 8 eighth cells
XG30 x30 qd f30 vss sg13_lv_nmos w=2u l=0.5u ad=0.4p as=0.4p pd=4.4u ps=4.4u ; cascode at the fine density
XS30 x30 g vdd vss t3 b0t b6t t3n b0n b6n dac_steer ; bit 0, 8/8 unit
XF31 f31 nq vss vss sg13_lv_nmos w=8u l=10u ng=16 ad=0.8p as=0.8p pd=9.6u ps=9.6u ; 16 eighth cells
XG31 x31 qd f31 vss sg13_lv_nmos w=4u l=0.5u ad=0.8p as=0.8p pd=8.4u ps=8.4u ; cascode at the fine density
XS31 x31 g vdd vss t3 b1t b6t t3n b1n b6n dac_steer ; bit 1, 16/8 unit
XU32 u32 n vss vss sg13_lv_nmos w=3u l=20u ng=3 ad=0.3p as=0.3p pd=3.6u ps=3.6u ; 3 unit cells
XC32 x32 iref u32 vss sg13_lv_nmos w=3u l=0.5u ad=0.6p as=0.6p pd=6.4u ps=6.4u ; cascode units
XF32 f32 nq vss vss sg13_lv_nmos w=3.5u l=10u ng=7 ad=0.35p as=0.35p pd=4.2u ps=4.2u ; 7 eighth cells
XG32 x32 qd f32 vss sg13_lv_nmos w=1.75u l=0.5u ad=0.35p as=0.35p pd=3.9u ps=3.9u ; cascode at the fine density
XS32 x32 g vdd vss t3 b2t b6t t3n b2n b6n dac_steer ; bit 2, 31/8 unit
XU33 u33 n vss vss sg13_lv_nmos w=7u l=20u ng=7 ad=0.7p as=0.7p pd=8.4u ps=8.4u ; 7 unit cells
XC33 x33 iref u33 vss sg13_lv_nmos w=7u l=0.5u ad=1.4p as=1.4p pd=14.4u ps=14.4u ; cascode units
XF33 f33 nq vss vss sg13_lv_nmos w=3u l=10u ng=6 ad=0.3p as=0.3p pd=3.6u ps=3.6u ; 6 eighth cells
XG33 x33 qd f33 vss sg13_lv_nmos w=1.5u l=0.5u ad=0.3p as=0.3p pd=3.4u ps=3.4u ; cascode at the fine density
XS33 x33 g vdd vss t3 b3t b6t t3n b3n b6n dac_steer ; bit 3, 62/8 unit
XFH3 fH3 nq vss vss sg13_lv_nmos w=2u l=10u ng=4 ad=0.2p as=0.2p pd=2.4u ps=2.4u ; 4 eighth cells
XGH3 xH3 qd fH3 vss sg13_lv_nmos w=1u l=0.5u ad=0.2p as=0.2p pd=2.4u ps=2.4u ; cascode at the fine density
XSH3 xH3 g vdd vss halft s3 halfn s3n dac_steer_and ; half LSB, 4/8 unit

* segment 4: LSB of 9/8 unit, bits follow the code in segment 4 and stay on above it
XF40 f40 nq vss vss sg13_lv_nmos w=4.5u l=10u ng=9 ad=0.45p as=0.45p pd=5.4u ps=5.4u ; 9 eighth cells
XG40 x40 qd f40 vss sg13_lv_nmos w=2.25u l=0.5u ad=0.45p as=0.45p pd=4.9u ps=4.9u ; cascode at the fine density
XS40 x40 g vdd vss b6t b0t t5 b6n b0n t5n dac_steer ; bit 0, 9/8 unit
XF41 f41 nq vss vss sg13_lv_nmos w=9u l=10u ng=18 ad=0.9p as=0.9p pd=10.8u ps=10.8u ; 18 eighth cells
XG41 x41 qd f41 vss sg13_lv_nmos w=4.5u l=0.5u ad=0.9p as=0.9p pd=9.4u ps=9.4u ; cascode at the fine density
XS41 x41 g vdd vss b6t b1t t5 b6n b1n t5n dac_steer ; bit 1, 18/8 unit
XU42 u42 n vss vss sg13_lv_nmos w=4u l=20u ng=4 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; 4 unit cells
XC42 x42 iref u42 vss sg13_lv_nmos w=4u l=0.5u ad=0.8p as=0.8p pd=8.4u ps=8.4u ; cascode units
XF42 f42 nq vss vss sg13_lv_nmos w=1.5u l=10u ng=3 ad=0.15p as=0.15p pd=1.8u ps=1.8u ; 3 eighth cells
XG42 x42 qd f42 vss sg13_lv_nmos w=0.75u l=0.5u ad=0.15p as=0.15p pd=1.9u ps=1.9u ; cascode at the fine density
XS42 x42 g vdd vss b6t b2t t5 b6n b2n t5n dac_steer ; bit 2, 35/8 unit
XU43 u43 n vss vss sg13_lv_nmos w=8u l=20u ng=8 ad=0.8p as=0.8p pd=9.6u ps=9.6u ; 8 unit cells
XC43 x43 iref u43 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=0.8p as=0.8p pd=9.6u ps=9.6u ; cascode units
XF43 f43 nq vss vss sg13_lv_nmos w=3u l=10u ng=6 ad=0.3p as=0.3p pd=3.6u ps=3.6u ; 6 eighth cells
XG43 x43 qd f43 vss sg13_lv_nmos w=1.5u l=0.5u ad=0.3p as=0.3p pd=3.4u ps=3.4u ; cascode at the fine density
XS43 x43 g vdd vss b6t b3t t5 b6n b3n t5n dac_steer ; bit 3, 70/8 unit
XFH4 fH4 nq vss vss sg13_lv_nmos w=2u l=10u ng=4 ad=0.2p as=0.2p pd=2.4u ps=2.4u ; 4 eighth cells
XGH4 xH4 qd fH4 vss sg13_lv_nmos w=1u l=0.5u ad=0.2p as=0.2p pd=2.4u ps=2.4u ; cascode at the fine density
XSH4 xH4 g vdd vss halft s4 halfn s4n dac_steer_and ; half LSB, 4/8 unit

* segment 5: LSB of 11/8 unit, bits follow the code in segment 5 and stay on above it
XF50 f50 nq vss vss sg13_lv_nmos w=5.5u l=10u ng=11 ad=0.55p as=0.55p pd=6.6u ps=6.6u ; 11 eighth cells
XG50 x50 qd f50 vss sg13_lv_nmos w=2.75u l=0.5u ad=0.55p as=0.55p pd=5.9u ps=5.9u ; cascode at the fine density
XS50 x50 g vdd vss t5 b0t t6 t5n b0n t6n dac_steer ; bit 0, 11/8 unit
XF51 f51 nq vss vss sg13_lv_nmos w=11u l=10u ng=22 ad=1.1p as=1.1p pd=13.2u ps=13.2u ; 22 eighth cells
XG51 x51 qd f51 vss sg13_lv_nmos w=5.5u l=0.5u ad=1.1p as=1.1p pd=11.4u ps=11.4u ; cascode at the fine density
XS51 x51 g vdd vss t5 b1t t6 t5n b1n t6n dac_steer ; bit 1, 22/8 unit
XU52 u52 n vss vss sg13_lv_nmos w=5u l=20u ng=5 ad=0.5p as=0.5p pd=6u ps=6u ; 5 unit cells
XC52 x52 iref u52 vss sg13_lv_nmos w=5u l=0.5u ad=1p as=1p pd=10.4u ps=10.4u ; cascode units
XF52 f52 nq vss vss sg13_lv_nmos w=1u l=10u ng=2 ad=0.1p as=0.1p pd=1.2u ps=1.2u ; 2 eighth cells
XG52 x52 qd f52 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.1p as=0.1p pd=1.4u ps=1.4u ; cascode at the fine density
XS52 x52 g vdd vss t5 b2t t6 t5n b2n t6n dac_steer ; bit 2, 42/8 unit
XU53 u53 n vss vss sg13_lv_nmos w=10u l=20u ng=10 ad=1p as=1p pd=12u ps=12u ; 10 unit cells
XC53 x53 iref u53 vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1p as=1p pd=12u ps=12u ; cascode units
XF53 f53 nq vss vss sg13_lv_nmos w=2.5u l=10u ng=5 ad=0.25p as=0.25p pd=3u ps=3u ; 5 eighth cells
XG53 x53 qd f53 vss sg13_lv_nmos w=1.25u l=0.5u ad=0.25p as=0.25p pd=2.9u ps=2.9u ; cascode at the fine density
XS53 x53 g vdd vss t5 b3t t6 t5n b3n t6n dac_steer ; bit 3, 85/8 unit
XFH5 fH5 nq vss vss sg13_lv_nmos w=2.5u l=10u ng=5 ad=0.25p as=0.25p pd=3u ps=3u ; 5 eighth cells
XGH5 xH5 qd fH5 vss sg13_lv_nmos w=1.25u l=0.5u ad=0.25p as=0.25p pd=2.9u ps=2.9u ; cascode at the fine density
XSH5 xH5 g vdd vss halft s5 halfn s5n dac_steer_and ; half LSB, 5/8 unit

* segment 6: LSB of 13/8 unit, bits follow the code in segment 6 and stay on above it
XF60 f60 nq vss vss sg13_lv_nmos w=6.5u l=10u ng=13 ad=0.65p as=0.65p pd=7.8u ps=7.8u ; 13 eighth cells
XG60 x60 qd f60 vss sg13_lv_nmos w=3.25u l=0.5u ad=0.65p as=0.65p pd=6.9u ps=6.9u ; cascode at the fine density
XS60 x60 g vdd vss t6 b0t t7 t6n b0n t7n dac_steer ; bit 0, 13/8 unit
XF61 f61 nq vss vss sg13_lv_nmos w=13u l=10u ng=26 ad=1.3p as=1.3p pd=15.6u ps=15.6u ; 26 eighth cells
XG61 x61 qd f61 vss sg13_lv_nmos w=6.5u l=0.5u ad=1.3p as=1.3p pd=13.4u ps=13.4u ; cascode at the fine density
XS61 x61 g vdd vss t6 b1t t7 t6n b1n t7n dac_steer ; bit 1, 26/8 unit
XU62 u62 n vss vss sg13_lv_nmos w=6u l=20u ng=6 ad=0.6p as=0.6p pd=7.2u ps=7.2u ; 6 unit cells
XC62 x62 iref u62 vss sg13_lv_nmos w=6u l=0.5u ad=1.2p as=1.2p pd=12.4u ps=12.4u ; cascode units
XF62 f62 nq vss vss sg13_lv_nmos w=1u l=10u ng=2 ad=0.1p as=0.1p pd=1.2u ps=1.2u ; 2 eighth cells
XG62 x62 qd f62 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.1p as=0.1p pd=1.4u ps=1.4u ; cascode at the fine density
XS62 x62 g vdd vss t6 b2t t7 t6n b2n t7n dac_steer ; bit 2, 50/8 unit
XU63 u63 n vss vss sg13_lv_nmos w=12u l=20u ng=12 ad=1.2p as=1.2p pd=14.4u ps=14.4u ; 12 unit cells
XC63 x63 iref u63 vss sg13_lv_nmos w=12u l=0.5u ng=3 ad=1.2p as=1.2p pd=14.4u ps=14.4u ; cascode units
XF63 f63 nq vss vss sg13_lv_nmos w=2.5u l=10u ng=5 ad=0.25p as=0.25p pd=3u ps=3u ; 5 eighth cells
XG63 x63 qd f63 vss sg13_lv_nmos w=1.25u l=0.5u ad=0.25p as=0.25p pd=2.9u ps=2.9u ; cascode at the fine density
XS63 x63 g vdd vss t6 b3t t7 t6n b3n t7n dac_steer ; bit 3, 101/8 unit
XFH6 fH6 nq vss vss sg13_lv_nmos w=3u l=10u ng=6 ad=0.3p as=0.3p pd=3.6u ps=3.6u ; 6 eighth cells
XGH6 xH6 qd fH6 vss sg13_lv_nmos w=1.5u l=0.5u ad=0.3p as=0.3p pd=3.4u ps=3.4u ; cascode at the fine density
XSH6 xH6 g vdd vss halft s6 halfn s6n dac_steer_and ; half LSB, 6/8 unit

* segment 7: LSB of 15/8 unit, bits follow the code in segment 7 and stay on above it
XF70 f70 nq vss vss sg13_lv_nmos w=7.5u l=10u ng=15 ad=0.75p as=0.75p pd=9u ps=9u ; 15 eighth cells
XG70 x70 qd f70 vss sg13_lv_nmos w=3.75u l=0.5u ad=0.75p as=0.75p pd=7.9u ps=7.9u ; cascode at the fine density
XS70 x70 g vdd vss t7 b0t t7n b0n dac_steer_and ; bit 0, 15/8 unit
XF71 f71 nq vss vss sg13_lv_nmos w=15u l=10u ng=30 ad=1.5p as=1.5p pd=18u ps=18u ; 30 eighth cells
XG71 x71 qd f71 vss sg13_lv_nmos w=7.5u l=0.5u ad=1.5p as=1.5p pd=15.4u ps=15.4u ; cascode at the fine density
XS71 x71 g vdd vss t7 b1t t7n b1n dac_steer_and ; bit 1, 30/8 unit
XU72 u72 n vss vss sg13_lv_nmos w=7u l=20u ng=7 ad=0.7p as=0.7p pd=8.4u ps=8.4u ; 7 unit cells
XC72 x72 iref u72 vss sg13_lv_nmos w=7u l=0.5u ad=1.4p as=1.4p pd=14.4u ps=14.4u ; cascode units
XF72 f72 nq vss vss sg13_lv_nmos w=1u l=10u ng=2 ad=0.1p as=0.1p pd=1.2u ps=1.2u ; 2 eighth cells
XG72 x72 qd f72 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.1p as=0.1p pd=1.4u ps=1.4u ; cascode at the fine density
XS72 x72 g vdd vss t7 b2t t7n b2n dac_steer_and ; bit 2, 58/8 unit
XU73 u73 n vss vss sg13_lv_nmos w=14u l=20u ng=14 ad=1.4p as=1.4p pd=16.8u ps=16.8u ; 14 unit cells
XC73 x73 iref u73 vss sg13_lv_nmos w=14u l=0.5u ng=3 ad=1.4p as=1.4p pd=16.8u ps=16.8u ; cascode units
XF73 f73 nq vss vss sg13_lv_nmos w=2u l=10u ng=4 ad=0.2p as=0.2p pd=2.4u ps=2.4u ; 4 eighth cells
XG73 x73 qd f73 vss sg13_lv_nmos w=1u l=0.5u ad=0.2p as=0.2p pd=2.4u ps=2.4u ; cascode at the fine density
XS73 x73 g vdd vss t7 b3t t7n b3n dac_steer_and ; bit 3, 116/8 unit
XFH7 fH7 nq vss vss sg13_lv_nmos w=3.5u l=10u ng=7 ad=0.35p as=0.35p pd=4.2u ps=4.2u ; 7 eighth cells
XGH7 xH7 qd fH7 vss sg13_lv_nmos w=1.75u l=0.5u ad=0.35p as=0.35p pd=3.9u ps=3.9u ; cascode at the fine density
XSH7 xH7 g vdd vss halft t7 halfn t7n dac_steer_and ; half LSB, 7/8 unit

* core mirror input, 6 units of 0.68 uA at code 64
XMI gi g vdd vdd sg13_lv_pmos w=12u l=1u ng=6 ad=1.2p as=1.2p pd=14.4u ps=14.4u ; mirror unit 2u/1u
XMIC g vcp gi vdd sg13_lv_pmos w=6u l=0.5u ng=6 ad=0.6p as=0.6p pd=7.2u ps=7.2u ; cascode unit 1u/0.5u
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
C1 g vss 30f
C2 gf vss 10f
C3 vcp vss 10f
C4 iref vss 10f
C5 n vss 10f
C6 nq vss 10f
C7 qd vss 10f
.ends dac

* Steering switches of one cell group: to the core g while a and (b or c), else to vdd
.subckt dac_steer x g vdd vss a b c an bn cn
XA y a x vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XB g b y vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XC g c y vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XAN vdd an x vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XA
XBN z bn x vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XB
XCN vdd cn z vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XC
.ends dac_steer

* to g while a and b
.subckt dac_steer_and x g vdd vss a b an bn
XA y a x vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XB g b y vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XAN vdd an x vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XA
XBN vdd bn x vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XB
.ends dac_steer_and

* to g while b or c
.subckt dac_steer_or x g vdd vss b c bn cn
XB g b x vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XC g c x vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XBN z bn x vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XB
XCN vdd cn z vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XC
.ends dac_steer_or

* to g while a
.subckt dac_steer_one x g vdd vss a an
XA g a x vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small drop
XAN vdd an x vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XA
.ends dac_steer_one
