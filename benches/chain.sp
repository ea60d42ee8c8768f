benzol_chain alone: delays, drive resistances, B hold after EN, supply charge per cycle
* Z from the joined slices, a current-limited source; Y is the chain's node after its taper.
* A into the 1 pF pin and 10 kOhm to an X node of C1 10 pF, pin 1 pF and C2 10 pF to B.
* 0-20 ns EN low; EN rises at 20 ns with Y high (X above the threshold, open sensor):
* B must stay low; Y low at 120 ns releases it; Y toggles every 20 ns from 160 ns;
* 320-440 ns Y static, 0.5 mA steps into A and B read their resistances.

.csparam vddc={vdd}
vdd vdd 0 {vdd}

* EN through 1 kOhm, 1 ns edge
ven enr 0 pwl(0 0 20n 0 21n {vdd})
ren enr en 1k

* slices: s1 and Z are antiphase to Y
vs1 s1 0 pwl(0 0 120n 0 120.02n {vdd} 160n {vdd} 160.02n 0 180n 0 180.02n {vdd}
+ 200n {vdd} 200.02n 0 220n 0 220.02n {vdd} 240n {vdd} 240.02n 0 260n 0 260.02n {vdd}
+ 280n {vdd} 280.02n 0 300n 0 300.02n {vdd} 320n {vdd} 320.02n 0 380n 0 380.02n {vdd})
rz s1 z 50k                                        $ Z from the joined slices: current-limited
cz z 0 2f                                           $ four slices' drains and wire
xdut z en a b ck vdd 0 benzol_chain

* loads, through 0 V sources that count the charge each output delivers
vma a al 0
vmb b bl 0
cpin al 0 1.01p
rsen al x 10k
c1 x 0 11p
c2 x bl 10p
cck ck 0 20f

* test currents for the drive resistances
ia 0 al pwl(0 0 340n 0 341n 0.5m 360n 0.5m 361n 0 400n 0 401n -0.5m 420n -0.5m 421n 0)
ib 0 bl pwl(0 0 340n 0 341n -0.5m 360n -0.5m 361n 0 400n 0 401n 0.5m 420n 0.5m 421n 0)

* charge from VDD into the loads while their pull-up conducts
bqa 0 qa i=max(i(vma),0)
cqa qa 0 1
rqa qa 0 1t                                         $ DC path for the operating point
bqb 0 qb i=max(i(vmb),0)
cqb qb 0 1
rqb qb 0 1t

.control
set num_threads=1
save xdut.y z a b ck en x vdd#branch qa qb
tran 10p 440n
let vh = $&vddc/2
let bad = 1e3
* EN low
meas tran a_en_low find v(a) at=15n
meas tran b_en_low find v(b) at=15n
meas tran ck_en_low find v(ck) at=15n
meas tran y_en_low find v(xdut.y) at=15n
* hold: B low while Y is high after EN, then released by Y low
meas tran b_held_max max v(b) from=21n to=119n
meas tran y_held find v(xdut.y) at=100n
meas tran b_released find v(b) at=175n
* delays, third cycle
let ar = bad
let af = bad
let br = bad
let bf = bad
let ckr = bad
meas tran ar trig v(xdut.y) val=vh rise=3 targ v(a) val=vh fall=2
meas tran af trig v(xdut.y) val=vh fall=3 targ v(a) val=vh rise=3
meas tran br trig v(xdut.y) val=vh rise=3 targ v(b) val=vh rise=2
meas tran bf trig v(xdut.y) val=vh fall=3 targ v(b) val=vh fall=2
meas tran ckr trig v(xdut.y) val=vh rise=3 targ v(ck) val=vh rise=3
meas tran tb10 when v(b)=$&vddc*0.1 rise=2
meas tran tb90 when v(b)=$&vddc*0.9 rise=2
* drive resistances
meas tran val0 find v(a) at=339n
meas tran val1 find v(a) at=359n
meas tran vbh0 find v(b) at=339n
meas tran vbh1 find v(b) at=359n
meas tran vah0 find v(a) at=399n
meas tran vah1 find v(a) at=419n
meas tran vbl0 find v(b) at=399n
meas tran vbl1 find v(b) at=419n
* supply charge over one cycle, 240-280 ns
meas tran qdd integ vdd#branch from=240n to=280n
meas tran qa0 find v(qa) at=240n
meas tran qa1 find v(qa) at=280n
meas tran qb0 find v(qb) at=240n
meas tran qb1 find v(qb) at=280n
let qall = -qdd
let qload = (qa1 - qa0) + (qb1 - qb0)
let qchain = qall - qload
let i1m = qchain/28e-6
echo "a_en_low_v = $&a_en_low"
echo "b_en_low_v = $&b_en_low"
echo "ck_en_low_v = $&ck_en_low"
echo "y_en_low_v = $&y_en_low"
echo "y_held_v = $&y_held"
echo "b_held_max_v = $&b_held_max"
echo "b_released_v = $&b_released"
let v1 = ar*1e9
echo "td_a_fall_ns = $&v1"
let v1 = af*1e9
echo "td_a_rise_ns = $&v1"
let v1 = br*1e9
echo "td_b_rise_ns = $&v1"
let v1 = bf*1e9
echo "td_b_fall_ns = $&v1"
let v1 = ckr*1e9
echo "td_ck_rise_ns = $&v1"
let v1 = (tb90-tb10)*1e9
echo "b_rise_10_90_ns = $&v1"
let v1 = (ar + af + (br + bf)/2)*1e9
echo "period_delay_ns = $&v1"
let v1 = (val1-val0)/0.5e-3
echo "ron_a_low_ohm = $&v1"
let v1 = (vah0-vah1)/0.5e-3
echo "ron_a_high_ohm = $&v1"
let v1 = (vbl1-vbl0)/0.5e-3
echo "ron_b_low_ohm = $&v1"
let v1 = (vbh0-vbh1)/0.5e-3
echo "ron_b_high_ohm = $&v1"
let v1 = qall*1e12
echo "q_cycle_pc = $&v1"
let v1 = qload*1e12
echo "q_loads_pc = $&v1"
let v1 = qchain*1e12
echo "q_chain_pc = $&v1"
let v1 = i1m*1e6
echo "i_chain_1meg_ua = $&v1"
.endc
.end
