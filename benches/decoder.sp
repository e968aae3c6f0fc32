dpp_decoder static outputs and VCC current at every code

* the code through eight bit inputs at VCC levels, stepped by one .dc sweep
xdec D0 D1 D2 D3 D4 D5 D6 D7 won0 won1 won2 won3
+ won4 won5 won6 won7 won8 won9 won10 won11 won12 won13 won14 won15
+ wonb0 wonb1 wonb2 wonb3 wonb4 wonb5 wonb6 wonb7 wonb8 wonb9 wonb10 wonb11
+ wonb12 wonb13 wonb14 wonb15 lon0 lon1 lon2 lon3 lonb0 lonb1 lonb2 lonb3
+ uon0 uon1 uon2 uon3 uonb0 uonb1 uonb2 uonb3 VCC 0 dpp_decoder
vcode code 0 dc 0
bd0 D0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bd1 D1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 D2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 D3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 D4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5 D5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bd6 D6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bd7 D7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
vcc VCC 0 dc {vdd}


.control
dc vcode 0 255 1
let code = v(code)
let fine = code - 16 * floor(code / 16)
let high = 0.9 * v(vcc)
let low = 0.1 * v(vcc)
let wrong = 0

* one-hot wiper phases
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let on = (fine eq $j)
  let bad = (on and (v(won$j) lt high)) or ((not on) and (v(won$j) gt low))
  let wrong = wrong + mean(bad) * length(bad)
  let bad = (on and (v(wonb$j) gt low)) or ((not on) and (v(wonb$j) lt high))
  let wrong = wrong + mean(bad) * length(bad)
end

* shunt phases, bit k of the coarse code opens the lower shunt and closes the upper one
foreach k 0 1 2 3
  let bit = floor(code / 2^($k + 4)) - 2 * floor(code / 2^($k + 5))
  let closed = (bit eq 0)
  let bad = (closed and (v(lon$k) lt high)) or ((not closed) and (v(lon$k) gt low))
  let wrong = wrong + mean(bad) * length(bad)
  let bad = (closed and (v(lonb$k) gt low)) or ((not closed) and (v(lonb$k) lt high))
  let wrong = wrong + mean(bad) * length(bad)
  let bad = ((not closed) and (v(uon$k) lt high)) or (closed and (v(uon$k) gt low))
  let wrong = wrong + mean(bad) * length(bad)
  let bad = ((not closed) and (v(uonb$k) gt low)) or (closed and (v(uonb$k) lt high))
  let wrong = wrong + mean(bad) * length(bad)
end

let iq = vecmax(abs(i(vcc)))
echo "wrong_outputs = $&wrong"
echo "iq_a = $&iq"
.endc
.end
