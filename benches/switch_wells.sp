dpp_switch well potentials over terminal voltage, closed and open, each from two starting states

* closed: 10 uA forced from B to A, A swept from GND to VCC through x = V(A)/VCC
xonlo a bonlo on_n on_p on_off on_offb vcc 0 dpp_switch
xonhi a bonhi on_n on_p on_off on_offb vcc 0 dpp_switch
ibonlo 0 bonlo dc 10u
ibonhi 0 bonhi dc 10u

* open: B held at GND and at VCC
xofflo0 a boff0 off_n off_p off_off off_offb vcc 0 dpp_switch
xoffhi0 a boff0 off_n off_p off_off off_offb vcc 0 dpp_switch
xofflo1 a boff1 off_n off_p off_off off_offb vcc 0 dpp_switch
xoffhi1 a boff1 off_n off_p off_off off_offb vcc 0 dpp_switch
vb0 boff0 0 dc 0
vb1 boff1 0 dc {vdd}

vx x 0 dc 0
ea a 0 x 0 {vdd}
vcc vcc 0 dc {vdd}

* gate phases, the ties on them as the decoder drives them (OFF = ONB, OFFB = ON)
von_n on_n 0 dc {vdd}
von_p on_p 0 dc 0
von_off on_off 0 dc 0
von_offb on_offb 0 dc {vdd}
voff_n off_n 0 dc 0
voff_p off_p 0 dc {vdd}
voff_off off_off 0 dc {vdd}
voff_offb off_offb 0 dc 0

* opposite starting states of the wells: each well held at its start rail through a conductance that
* the .dc sweep of rel releases, so that the start holds also where an operating point steps gmin
vrel rel 0 dc 1
bstart_onlo_bn xonlo.bn 0 i = pwr(v(rel), 8) * v(xonlo.bn)
bstart_onlo_bp xonlo.bp 0 i = pwr(v(rel), 8) * v(xonlo.bp)
bstart_onhi_bn xonhi.bn 0 i = pwr(v(rel), 8) * (v(xonhi.bn) - {vdd})
bstart_onhi_bp xonhi.bp 0 i = pwr(v(rel), 8) * (v(xonhi.bp) - {vdd})
bstart_offlo0_bn xofflo0.bn 0 i = pwr(v(rel), 8) * v(xofflo0.bn)
bstart_offlo0_bp xofflo0.bp 0 i = pwr(v(rel), 8) * v(xofflo0.bp)
bstart_offhi0_bn xoffhi0.bn 0 i = pwr(v(rel), 8) * (v(xoffhi0.bn) - {vdd})
bstart_offhi0_bp xoffhi0.bp 0 i = pwr(v(rel), 8) * (v(xoffhi0.bp) - {vdd})
bstart_offlo1_bn xofflo1.bn 0 i = pwr(v(rel), 8) * v(xofflo1.bn)
bstart_offlo1_bp xofflo1.bp 0 i = pwr(v(rel), 8) * v(xofflo1.bp)
bstart_offhi1_bn xoffhi1.bn 0 i = pwr(v(rel), 8) * (v(xoffhi1.bn) - {vdd})
bstart_offhi1_bp xoffhi1.bp 0 i = pwr(v(rel), 8) * (v(xoffhi1.bp) - {vdd})

.option reltol=1e-6

.control
* a fresh sweep of the start conductances at every step, so that each copy starts from its own rail
let steps = 25
let k = 0
while k <= steps
  let xv = k / steps
  alter vx dc = $&xv
  dc vrel 1 0 -0.25
  let last = length(v(a)) - 1
  let va = v(a)[last]
  let ron = (v(bonlo)[last] - v(a)[last]) / 10u
  let onlo_bn = v(xonlo.bn)[last] - v(a)[last]
  let onlo_bp = v(xonlo.bp)[last] - v(a)[last]
  let onhi_bn = v(xonhi.bn)[last] - v(a)[last]
  let onhi_bp = v(xonhi.bp)[last] - v(a)[last]
  let off0lo_bn = v(xofflo0.bn)[last]
  let off0lo_bp = v(xofflo0.bp)[last] - v(vcc)[last]
  let off0hi_bn = v(xoffhi0.bn)[last]
  let off0hi_bp = v(xoffhi0.bp)[last] - v(vcc)[last]
  let off1lo_bn = v(xofflo1.bn)[last]
  let off1lo_bp = v(xofflo1.bp)[last] - v(vcc)[last]
  let off1hi_bn = v(xoffhi1.bn)[last]
  let off1hi_bp = v(xoffhi1.bp)[last] - v(vcc)[last]
  let released = v(rel)[last]
  echo "released $&released"
  echo "wells $&va $&ron $&onlo_bn $&onlo_bp $&onhi_bn $&onhi_bp $&off0lo_bn $&off0lo_bp $&off0hi_bn $&off0hi_bp $&off1lo_bn $&off1lo_bp $&off1hi_bn $&off1hi_bp"
  let k = k + 1
end
.endc
.end
