* ideal cells, a fixed unit and switches that conduct while ON is above ONB
.subckt dpp_unit P N GND
r1 P N 195
.ends dpp_unit
.subckt dpp_switch A B ON ONB OFF OFFB VCC GND
b1 A B i = (v(ON) > v(ONB)) * (v(A) - v(B)) / 40
.ends dpp_switch
.subckt dpp_shunt A B ON ONB OFF OFFB VCC GND
b1 A B i = (v(ON) > v(ONB)) * (v(A) - v(B)) / 11
.ends dpp_shunt
