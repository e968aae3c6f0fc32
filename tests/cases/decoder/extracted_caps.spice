* a switch cell's capacitors as Magic writes them, for the gate-net wiring sums
.subckt dpp_switch A B ON ONB OFF OFFB VCC GND
C0 ON GND 1.5f
C1 ON__label2xt1 VCC 2f
C2 ONB__label3xt0 ON__label2xt4 0.25f
C3 ONB 0 3.75f
C4 A B 9f
.ends
