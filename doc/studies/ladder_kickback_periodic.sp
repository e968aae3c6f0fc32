ladder kickback at a continuous 10 MS/s, ideal RC study of the second review's case 1
* 16 units of 5 kOhm, 1 pF at each tap, 15 fC drawn from every tap at each decision and returned at reset 50 ns later
vrefp top 0 dc 1.4
vrefn n0 0 dc 0.6
r0 n0 t1 5k
r1 t1 t2 5k
r2 t2 t3 5k
r3 t3 t4 5k
r4 t4 t5 5k
r5 t5 t6 5k
r6 t6 t7 5k
r7 t7 t8 5k
r8 t8 t9 5k
r9 t9 t10 5k
r10 t10 t11 5k
r11 t11 t12 5k
r12 t12 t13 5k
r13 t13 t14 5k
r14 t14 t15 5k
r15 t15 top 5k
c1 t1 0 1p
ifire1 t1 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset1 0 t1 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c2 t2 0 1p
ifire2 t2 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset2 0 t2 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c3 t3 0 1p
ifire3 t3 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset3 0 t3 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c4 t4 0 1p
ifire4 t4 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset4 0 t4 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c5 t5 0 1p
ifire5 t5 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset5 0 t5 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c6 t6 0 1p
ifire6 t6 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset6 0 t6 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c7 t7 0 1p
ifire7 t7 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset7 0 t7 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c8 t8 0 1p
ifire8 t8 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset8 0 t8 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c9 t9 0 1p
ifire9 t9 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset9 0 t9 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c10 t10 0 1p
ifire10 t10 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset10 0 t10 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c11 t11 0 1p
ifire11 t11 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset11 0 t11 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c12 t12 0 1p
ifire12 t12 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset12 0 t12 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c13 t13 0 1p
ifire13 t13 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset13 0 t13 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c14 t14 0 1p
ifire14 t14 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset14 0 t14 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
c15 t15 0 1p
ifire15 t15 0 pulse(0 15u 0 0.1n 0.1n 0.9n 100n)
ireset15 0 t15 pulse(0 15u 50n 0.1n 0.1n 0.9n 100n)
.ic v(t1)=0.650 v(t2)=0.700 v(t3)=0.750 v(t4)=0.800 v(t5)=0.850 v(t6)=0.900 v(t7)=0.950 v(t8)=1.000 v(t9)=1.050 v(t10)=1.100 v(t11)=1.150 v(t12)=1.200 v(t13)=1.250 v(t14)=1.300 v(t15)=1.350
.tran 0.1n 3u uic
.control
run
let err = v(t8) - 1.0
meas tran first_mv find err at=99.9n
meas tran steady_mv find err at=2999.9n
let e1 = 1000 * abs(first_mv)
let e2 = 1000 * abs(steady_mv)
echo "tap8 error after one firing = $&e1 mV"
echo "tap8 error in steady state = $&e2 mV"
.endc
.end
