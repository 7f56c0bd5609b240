* Code and control pins from the bench, for decks without the search logic

.param code=64 half=0 enable=0 clocked=0

* bit k of code, 100 ohm drivers from the supply
E0 e0 0 vdd 0 {floor(code/1)-2*floor(code/2)}
E1 e1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
E2 e2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
E3 e3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
E4 e4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
E5 e5 0 vdd 0 {floor(code/32)-2*floor(code/64)}
E6 e6 0 vdd 0 {floor(code/64)-2*floor(code/128)}
Ehalf ehalf 0 vdd 0 {half}
Een een 0 vdd 0 {enable}
R0 e0 d0 100
R1 e1 d1 100
R2 e2 d2 100
R3 e3 d3 100
R4 e4 d4 100
R5 e5 d5 100
R6 e6 d6 100
Rhalf ehalf dhalf 100
Ren een den 100
Raz daz 0 100
Rsample dsample 0 100

* clock, held low unless a deck runs it; rising edge on the pilot's rising zero crossing
Vclk clkd 0 pulse(0 {vdd*clocked} 27.6778n 0.2n 0.2n 13.6889n 27.7778n)
Rclk clkd clk 50
