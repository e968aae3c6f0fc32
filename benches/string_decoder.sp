b44 string driven by the decoder, every code in one .dc sweep

xdec D0 D1 D2 D3 D4 D5 D6 D7 won0 won1 won2 won3
+ won4 won5 won6 won7 won8 won9 won10 won11 won12 won13 won14 won15
+ wonb0 wonb1 wonb2 wonb3 wonb4 wonb5 wonb6 wonb7 wonb8 wonb9 wonb10 wonb11
+ wonb12 wonb13 wonb14 wonb15 lon0 lon1 lon2 lon3 lonb0 lonb1 lonb2 lonb3
+ uon0 uon1 uon2 uon3 uonb0 uonb1 uonb2 uonb3 VCC 0 dpp_decoder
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

vcc VCC 0 dc {vdd}
vh H 0 dc {vdd}
vl L 0 dc 0

* the code through eight bit inputs at VCC levels
vcode code 0 dc 0
bd0 D0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bd1 D1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 D2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 D3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 D4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5 D5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bd6 D6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bd7 D7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))

.control
dc vcode 0 255 1
let vw = v(w)
let step = vw[1,255] - vw[0,254]
let least = vecmin(step)
let span = vw[255] - vw[0]
echo "vw_least_step_v = $&least"
echo "vw_span_v = $&span"
rusage totiter
rusage time
.endc
.end
