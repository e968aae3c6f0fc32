closed dpp_switch with A at VCC, one operating point

xon a b on_n on_p on_off on_offb vcc 0 dpp_switch
ib 0 b dc 10u
va a 0 dc {vdd}
vcc vcc 0 dc {vdd}
von_n on_n 0 dc {vdd}
von_p on_p 0 dc 0
von_off on_off 0 dc 0
von_offb on_offb 0 dc {vdd}
.option reltol=1e-6

.control
op
let bn_minus_a = v(xon.bn) - v(a)
let bp_minus_a = v(xon.bp) - v(a)
echo "bn_minus_a = $&bn_minus_a"
echo "bp_minus_a = $&bp_minus_a"
.endc
.end
