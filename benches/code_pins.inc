* Code and control pins from the bench, for decks without the search logic

.param code=64 half=0 enable=0

* bit k of code, 100 ohm drivers
V0 e0 0 {vdd*(floor(code/1)-2*floor(code/2))}
V1 e1 0 {vdd*(floor(code/2)-2*floor(code/4))}
V2 e2 0 {vdd*(floor(code/4)-2*floor(code/8))}
V3 e3 0 {vdd*(floor(code/8)-2*floor(code/16))}
V4 e4 0 {vdd*(floor(code/16)-2*floor(code/32))}
V5 e5 0 {vdd*(floor(code/32)-2*floor(code/64))}
V6 e6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vhalf ehalf 0 {vdd*half}
Ven een 0 {vdd*enable}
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
Rclk clk 0 50
