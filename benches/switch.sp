dpp_switch on-resistance and off-leakage over terminal voltage

* on: 10 uA forced from B to A, A swept from GND to VCC through x = V(A)/VCC
xon a b on_n on_p on_off on_offb vcc 0 dpp_switch
ib 0 b dc 10u
vx x 0 dc 0
ea a 0 x 0 {vdd}

* off: A swept, B held at GND and at VCC
xoff0 a0 b0 off_n off_p off_off off_offb vcc0 0 dpp_switch
xoff1 a1 b1 off_n off_p off_off off_offb vcc1 0 dpp_switch
vsense0 a a0 dc 0
vsense1 a a1 dc 0
vb0 b0 0 dc 0
vb1 b1 0 dc {vdd}

* one supply for each switch, so that each one's VCC current is seen alone
vcc vcc 0 dc {vdd}
vcc0 vcc0 0 dc {vdd}
vcc1 vcc1 0 dc {vdd}

* gate and bulk-tie phases
von_n on_n 0 dc {vdd}
von_p on_p 0 dc 0
von_off on_off 0 dc 0
von_offb on_offb 0 dc {vdd}
voff_n off_n 0 dc 0
voff_p off_p 0 dc {vdd}
voff_off off_off 0 dc {vdd}
voff_offb off_offb 0 dc 0

.control
dc vx 0 1 0.004
let ron = (v(b) - v(a)) / 10u
let ron_max = vecmax(abs(ron))
let ioff_max = vecmax(abs(i(vb0)))
foreach source vb1 vsense0 vsense1
  let leak = vecmax(abs(i($source)))
  if leak > ioff_max
    let ioff_max = leak
  end
end
let ivcc_max = vecmax(abs(i(vcc)))
foreach source vcc0 vcc1
  let supply = vecmax(abs(i($source)))
  if supply > ivcc_max
    let ivcc_max = supply
  end
end
wrdata switch_curve.txt v(a) ron abs(i(vb0)) abs(i(vb1)) abs(i(vsense0)) abs(i(vsense1)) abs(i(vcc)) abs(i(vcc0))
echo "ron_max_ohm = $&ron_max"
echo "ioff_max_a = $&ioff_max"
echo "ivcc_max_a = $&ivcc_max"
.endc
.end
