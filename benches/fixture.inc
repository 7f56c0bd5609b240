* Caunif in its bench: supply, package pins and mixer-input load
* Each deck adds its own source between sp and sn.

* supply, constant unless a deck ramps it from zero
.param ramp_start=1 ramp_time=1n
Vdd vdd 0 pwl(0 {vdd*ramp_start} {ramp_time} {vdd})

* 100 ohm differential source and package pins
Rsp sp a1 50
Rsn sn a2 50
Rground sn 0 1e9
Rpin1 a1 c1 0.0247
Rpin2 a2 c2 0.0247
Lpin1 c1 b1 3.15n
Lpin2 c2 b2 3.15n
Cpin1 b1 0 0.66p
Cpin2 b2 0 0.66p
Cac1 b1 inp 10n
Cac2 b2 inn 10n

XDUT vdd 0 inp inn outp outn clk cmp d0 d1 d2 d3 d4 d5 d6 dhalf daz den dsample caunif

* mixer-input model
Rmix outp outn 10k
Cmix1 outp 0 1p
Cmix2 outn 0 1p
