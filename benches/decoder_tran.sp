dpp_decoder shunt non-overlap and switch well junctions on code steps, the decoder driving the b44 string

* decoder
xdec D0 D1 D2 D3 D4 D5 D6 D7 won0 won1 won2 won3
+ won4 won5 won6 won7 won8 won9 won10 won11 won12 won13 won14 won15
+ wonb0 wonb1 wonb2 wonb3 wonb4 wonb5 wonb6 wonb7 wonb8 wonb9 wonb10 wonb11
+ wonb12 wonb13 wonb14 wonb15 lon0 lon1 lon2 lon3 lonb0 lonb1 lonb2 lonb3
+ uon0 uon1 uon2 uon3 uonb0 uonb1 uonb2 uonb3 VCC 0 dpp_decoder

* string, each switch's bulk-tie phases on its gate phases (OFF on ONB, OFFB on ON)
xstring H L W tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 lon0 lonb0 lonb0 lon0 lon1
+ lonb1 lonb1 lon1 lon2 lonb2 lonb2 lon2 lon3 lonb3 lonb3 lon3 won0
+ wonb0 wonb0 won0 won1 wonb1 wonb1 won1 won2 wonb2 wonb2 won2 won3
+ wonb3 wonb3 won3 won4 wonb4 wonb4 won4 won5 wonb5 wonb5 won5 won6
+ wonb6 wonb6 won6 won7 wonb7 wonb7 won7 won8 wonb8 wonb8 won8 won9
+ wonb9 wonb9 won9 won10 wonb10 wonb10 won10 won11 wonb11 wonb11 won11 won12
+ wonb12 wonb12 won12 won13 wonb13 wonb13 won13 won14 wonb14 wonb14 won14 won15
+ wonb15 wonb15 won15 uon3 uonb3 uonb3 uon3 uon2 uonb2 uonb2 uon2 uon1
+ uonb1 uonb1 uon1 uon0 uonb0 uonb0 uon0 VCC 0 dpp_string

* supply, H from its own source, L at ground, W unloaded
vcc VCC 0 dc {vdd}
vh H 0 dc {vdd}
vl L 0 dc 0

* wiring capacitance of the gate nets inside the extracted switch cells
cw0 won0 0 {c_wiper_on}
cwb0 wonb0 0 {c_wiper_onb}
cw1 won1 0 {c_wiper_on}
cwb1 wonb1 0 {c_wiper_onb}
cw2 won2 0 {c_wiper_on}
cwb2 wonb2 0 {c_wiper_onb}
cw3 won3 0 {c_wiper_on}
cwb3 wonb3 0 {c_wiper_onb}
cw4 won4 0 {c_wiper_on}
cwb4 wonb4 0 {c_wiper_onb}
cw5 won5 0 {c_wiper_on}
cwb5 wonb5 0 {c_wiper_onb}
cw6 won6 0 {c_wiper_on}
cwb6 wonb6 0 {c_wiper_onb}
cw7 won7 0 {c_wiper_on}
cwb7 wonb7 0 {c_wiper_onb}
cw8 won8 0 {c_wiper_on}
cwb8 wonb8 0 {c_wiper_onb}
cw9 won9 0 {c_wiper_on}
cwb9 wonb9 0 {c_wiper_onb}
cw10 won10 0 {c_wiper_on}
cwb10 wonb10 0 {c_wiper_onb}
cw11 won11 0 {c_wiper_on}
cwb11 wonb11 0 {c_wiper_onb}
cw12 won12 0 {c_wiper_on}
cwb12 wonb12 0 {c_wiper_onb}
cw13 won13 0 {c_wiper_on}
cwb13 wonb13 0 {c_wiper_onb}
cw14 won14 0 {c_wiper_on}
cwb14 wonb14 0 {c_wiper_onb}
cw15 won15 0 {c_wiper_on}
cwb15 wonb15 0 {c_wiper_onb}
cl0 lon0 0 {c_shunt_on}
clb0 lonb0 0 {c_shunt_onb}
cl1 lon1 0 {c_shunt_on}
clb1 lonb1 0 {c_shunt_onb}
cl2 lon2 0 {c_shunt_on}
clb2 lonb2 0 {c_shunt_onb}
cl3 lon3 0 {c_shunt_on}
clb3 lonb3 0 {c_shunt_onb}
cu0 uon0 0 {c_shunt_on}
cub0 uonb0 0 {c_shunt_onb}
cu1 uon1 0 {c_shunt_on}
cub1 uonb1 0 {c_shunt_onb}
cu2 uon2 0 {c_shunt_on}
cub2 uonb2 0 {c_shunt_onb}
cu3 uon3 0 {c_shunt_on}
cub3 uonb3 0 {c_shunt_onb}

* code 127, 128, 127, 63, 64, 191, 192, 193, a step every 500 ns with 2 ns edges
vd0 D0 0 pwl(0 {vdd} 500n {vdd} 502n 0 1000n 0 1002n {vdd} 2000n {vdd} 2002n 0 2500n 0 2502n {vdd} 3000n {vdd} 3002n 0 3500n 0 3502n {vdd})
vd1 D1 0 pwl(0 {vdd} 500n {vdd} 502n 0 1000n 0 1002n {vdd} 2000n {vdd} 2002n 0 2500n 0 2502n {vdd} 3000n {vdd} 3002n 0)
vd2 D2 0 pwl(0 {vdd} 500n {vdd} 502n 0 1000n 0 1002n {vdd} 2000n {vdd} 2002n 0 2500n 0 2502n {vdd} 3000n {vdd} 3002n 0)
vd3 D3 0 pwl(0 {vdd} 500n {vdd} 502n 0 1000n 0 1002n {vdd} 2000n {vdd} 2002n 0 2500n 0 2502n {vdd} 3000n {vdd} 3002n 0)
vd4 D4 0 pwl(0 {vdd} 500n {vdd} 502n 0 1000n 0 1002n {vdd} 2000n {vdd} 2002n 0 2500n 0 2502n {vdd} 3000n {vdd} 3002n 0)
vd5 D5 0 pwl(0 {vdd} 500n {vdd} 502n 0 1000n 0 1002n {vdd} 2000n {vdd} 2002n 0 2500n 0 2502n {vdd} 3000n {vdd} 3002n 0)
vd6 D6 0 pwl(0 {vdd} 500n {vdd} 502n 0 1000n 0 1002n {vdd} 1500n {vdd} 1502n 0 2000n 0 2002n {vdd} 2500n {vdd} 2502n 0 3000n 0 3002n {vdd})
vd7 D7 0 pwl(0 0 500n 0 502n {vdd} 1000n {vdd} 1002n 0 2500n 0 2502n {vdd})

.control
tran 10n 4u 0 10n
let supply = v(vcc)[0]
let low = 0.1 * supply
let high = 0.9 * supply
let before = vector(8)
let after = vector(8)
let before[1] = 127
let after[1] = 128
let before[2] = 128
let after[2] = 127
let before[4] = 63
let after[4] = 64
let before[6] = 191
let after[6] = 192
let least = 1

* each step of a coarse bit: from the later of ON under 10 % and ONB over 90 % on the opening shunt
* to the earlier of ON over 10 % and ONB under 90 % on the closing one
foreach k 0 1 2 3
  let pair = 1
  foreach step 1 2 4 6
    let was = floor(before[$step] / 2^($k + 4)) - 2 * floor(before[$step] / 2^($k + 5))
    let now = floor(after[$step] / 2^($k + 4)) - 2 * floor(after[$step] / 2^($k + 5))
    if was ne now
      if was eq 0
        set open = lon
        set openb = lonb
        set close = uon
        set closeb = uonb
      else
        set open = uon
        set openb = uonb
        set close = lon
        set closeb = lonb
      end
      let start = $step * 500n
      let from = before[$step]
      let to = after[$step]
      meas tran open_on when v($open$k)=$&low fall=1 td=$&start
      meas tran open_onb when v($openb$k)=$&high rise=1 td=$&start
      meas tran close_on when v($close$k)=$&low rise=1 td=$&start
      meas tran close_onb when v($closeb$k)=$&high fall=1 td=$&start
      let opened = max(open_on, open_onb)
      let closing = min(close_on, close_onb)
      let gap = closing - opened
      echo "step $&from to $&to pair $k gap $&gap"
      if gap lt pair
        let pair = gap
      end
    end
  end
  echo "nonoverlap_s_$k = $&pair"
  if pair lt least
    let least = pair
  end
end
echo "nonoverlap_min_s = $&least"

* largest forward voltage of a well junction of any switch over the whole run, the off-state ties' drains included
set cells = ( sl0 sl1 sl2 sl3 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 su3 su2 su1 su0 )
set a_nodes = ( L xstring.l1 xstring.l2 xstring.l3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 xstring.wtop xstring.h3 xstring.h2 xstring.h1 )
set b_nodes = ( xstring.l1 xstring.l2 xstring.l3 tap0 W W W W W W W W W W W W W W W W xstring.h3 xstring.h2 xstring.h1 H )
let junction = -supply
let index = 0
foreach cell $cells
  let index = index + 1
  set a = $a_nodes[$&index]
  set b = $b_nodes[$&index]
  let across = vector(8)
  let across[0] = vecmax(v(xstring.x{$cell}.bn) - v($a))
  let across[1] = vecmax(v(xstring.x{$cell}.bn) - v($b))
  let across[2] = vecmax(v(xstring.x{$cell}.bn) - v(vcc))
  let across[3] = vecmax(v($a) - v(xstring.x{$cell}.bp))
  let across[4] = vecmax(v($b) - v(xstring.x{$cell}.bp))
  let across[5] = vecmax(-v(xstring.x{$cell}.bp))
  let across[6] = vecmax(-v(xstring.x{$cell}.bn))
  let across[7] = vecmax(v(xstring.x{$cell}.bp) - v(vcc))
  let largest = vecmax(across)
  echo "junction $cell $&largest"
  if largest gt junction
    let junction = largest
  end
end
echo "junction_forward_max_v = $&junction"
.endc
.end
