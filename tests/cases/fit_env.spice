* fit test environment: a bank_env with a different chip R and C at each
* position: R 5 + 0.1 k ohm, C (20 + k) pF. Position 3 is written with its
* capacitor first.

.subckt bank_env
+ VDD0 VDD1 VDD2 VDD3 VDD4 VDD5 VDD6 VDD7 VDD8 VDD9
+ VSS0 VSS1 VSS2 VSS3 VSS4 VSS5 VSS6 VSS7 VSS8 VSS9
+ PGATE1 PGATE2 PGATE3 PGATE4 PGATE5 PGATE6 PGATE7 PGATE8
+ NGATE1 NGATE2 NGATE3 NGATE4 NGATE5 NGATE6 NGATE7 NGATE8

RCHIP0 VDD0 chip0 5
CCHIP0 chip0 VSS0 20p
RCHIP1 VDD1 chip1 5.1
CCHIP1 chip1 VSS1 21p
RCHIP2 VDD2 chip2 5.2
CCHIP2 chip2 VSS2 22p
CCHIP3 VSS3 chip3 23p
RCHIP3 chip3 VDD3 5.3
RCHIP4 VDD4 chip4 5.4
CCHIP4 chip4 VSS4 24p
RCHIP5 VDD5 chip5 5.5
CCHIP5 chip5 VSS5 25p
RCHIP6 VDD6 chip6 5.6
CCHIP6 chip6 VSS6 26p
RCHIP7 VDD7 chip7 5.7
CCHIP7 chip7 VSS7 27p
RCHIP8 VDD8 chip8 5.8
CCHIP8 chip8 VSS8 28p
RCHIP9 VDD9 chip9 5.9
CCHIP9 chip9 VSS9 29p

RPG1 PGATE1 VDD1 1k
RNG1 NGATE1 VSS1 1k
RPG2 PGATE2 VDD2 1k
RNG2 NGATE2 VSS2 1k
.ends bank_env
