* Inverter delay against fan-out, and driver on-resistance per um, sg13_lv
* Written into the corner's folder as inverter.txt and ron.txt

.param wn=1u wp=2.5u
.csparam vddc={vdd}

* unit inverter
.subckt tinv in out vdd vss k=1
xn out in vss vss sg13_lv_nmos w={k*wn} l=0.13u
xp out in vdd vdd sg13_lv_pmos w={k*wp} l=0.13u
.ends

vdd vdd 0 {vdd}
vin in0 0 pulse(0 {vdd} 0.2n 50p 50p 1.95n 4n)
xpre in0 in vdd 0 tinv k=4

* shaping stage loaded like the device under test, so its input edge is an FO-k edge
.subckt fo in s o vdd k=2
xs in s vdd 0 tinv k=1
xsd s sd vdd 0 tinv k={k-1}
xd s o vdd 0 tinv k=1
xl o l vdd 0 tinv k={k}
xll l ll vdd 0 tinv k={4*k}
.ends
.subckt fo1 in s o vdd
xs in s vdd 0 tinv k=1
xd s o vdd 0 tinv k=1
xl o l vdd 0 tinv k=1
xll l ll vdd 0 tinv k=4
.ends
x1 in s1 o1 vdd fo1
x2 in s2 o2 vdd fo k=2
x4 in s4 o4 vdd fo k=4
x8 in s8 o8 vdd fo k=8
x16 in s16 o16 vdd fo k=16

* gate charge of a 10 um unit inverter (1 um NMOS, 2.5 um PMOS, four times), Miller included
vcg cgi 0 pwl(0 0 0.2n 0 0.25n {vdd})
xcg cgi cgo vdd 0 tinv k=4
xcgl cgo cgl vdd 0 tinv k=4

* on-resistance at 50 mV, one finger of 10 um and eight of 40 um as the drivers
vdsn dn 0 0.05
xrn dn vdd 0 0 sg13_lv_nmos w=10u l=0.13u
vdsn8 dn8 0 0.05
xrn8 dn8 vdd 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
vdsp dp 0 {vdd-0.05}
xrp dp 0 vdd vdd sg13_lv_pmos w=10u l=0.13u
vdsp8 dp8 0 {vdd-0.05}
xrp8 dp8 0 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let rn_um = vector(2)
let rp_um = vector(2)
let rn_um[0] = 0.05/abs(i(vdsn))*10
let rp_um[0] = 0.05/abs(i(vdsp))*10
let rn_um[1] = 0.05/abs(i(vdsn8))*40
let rp_um[1] = 0.05/abs(i(vdsp8))*40
tran 2p 4.2n
meas tran qg integ i(vcg) from=0.15n to=1.5n
setplot new
let w_um = vector(2)
let w_um[0] = 10
let w_um[1] = 40
let rn_ohm_um = op1.rn_um
let rp_ohm_um = op1.rp_um
let cg_ff_um = w_um*0 - tran1.qg/$&vddc/14*1e15
wrdata ron.txt rn_ohm_um rp_ohm_um cg_ff_um
setplot tran1
let vh = $&vddc/2
let fan = vector(5)
let dhl_s = vector(5)
let dlh_s = vector(5)
let tf_s = vector(5)
let tr_s = vector(5)
let kk = 0
foreach k 1 2 4 8 16
  meas tran dhl trig v(s$k) val=vh rise=1 targ v(o$k) val=vh fall=1
  meas tran dlh trig v(s$k) val=vh fall=1 targ v(o$k) val=vh rise=1
  meas tran tf trig v(o$k) val=$&vddc*0.8 fall=1 targ v(o$k) val=$&vddc*0.2 fall=1
  meas tran tr trig v(o$k) val=$&vddc*0.2 rise=1 targ v(o$k) val=$&vddc*0.8 rise=1
  let fan[kk] = $k
  let dhl_s[kk] = dhl
  let dlh_s[kk] = dlh
  let tf_s[kk] = tf
  let tr_s[kk] = tr
  let kk = kk + 1
end
setplot new
let fo = tran1.fan
let tphl = tran1.dhl_s
let tplh = tran1.dlh_s
let tfall = tran1.tf_s
let trise = tran1.tr_s
wrdata inverter.txt tphl tplh tfall trise
.endc
.end
