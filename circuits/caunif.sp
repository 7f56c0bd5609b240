* caunif: image-reject filter, top level
.subckt caunif vdd vss inp inn outp outn clk cmp d0 d1 d2 d3 d4 d5 d6 dhalf daz den dsample

* code and control from the search logic, through kit buffers
XU0 b0 d0 vdd vss sg13g2_buf_1
XU1 b1 d1 vdd vss sg13g2_buf_1
XU2 b2 d2 vdd vss sg13g2_buf_1
XU3 b3 d3 vdd vss sg13g2_buf_1
XU4 b4 d4 vdd vss sg13g2_buf_1
XU5 b5 d5 vdd vss sg13g2_buf_1
XU6 b6 d6 vdd vss sg13g2_buf_1
XU7 half dhalf vdd vss sg13g2_buf_1
XU8 az daz vdd vss sg13g2_buf_1
XU9 en den vdd vss sg13g2_buf_1
XU10 sample dsample vdd vss sg13g2_buf_1

* bias and trim
XBIAS vdd vss iref ib1 ib2 ib3 ib4 ib5 ib6 bias
XDAC vdd vss b0 b1 b2 b3 b4 b5 b6 half iref itail1 itail2 ineg1 ineg2 iin dac

* signal path
XIN vdd vss inp inn xp xn iin ib3 en gm_input
XGYR vdd vss xp xn tp tn itail1 itail2 ineg1 ineg2 ib1 ib2 gyrator
XBUF vdd vss xp xn outp outn ib4 buffer
XCMP vdd vss outp outn clk az en ib5 cmp sample comparator

* spare bias output, parked in a diode
XMS ib6 ib6 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=2.6u ps=2.6u ; sinks the bias block's spare output

* wire
CW1 xp vss 30f
CW2 xn vss 30f
CW3 outp vss 50f
CW4 outn vss 50f
.ends
