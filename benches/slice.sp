* slice: threshold slice alone, delay at the 10 kOhm and 20 kOhm slopes, crossbar and off current at 1 MOhm
.csparam vddc={vdd}
.param ctot=21p k={10/21}
.param tper={2*ln(1+2*k)*1e6*ctot}
.csparam tperc={tper}

* supplies: main, the measured slice, three unpowered slices
vdd vdd 0 {vdd}
vsm vdd_on 0 {vdd}
vso vdd_off 0 {vdd}

* static pins through 1 kOhm
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
vlo lo_src 0 0
rlo lo_src lo 1k

* X stepped through 10 kOhm into Ctot: one slice on, three off
vst step 0 pulse(0 {vdd} 5n 1n 1n 2.5u 5u)
r1 step x1 10k
c1 x1 0 {ctot}
xs1a x1 y1 hi hi vdd 0 benzol_slice
xs1b x1 y1 hi lo vdd 0 benzol_slice
xs1c x1 y1 hi lo vdd 0 benzol_slice
xs1d x1 y1 hi lo vdd 0 benzol_slice
xc1 y1 hi a1 b1 ck1 vdd 0 benzol_chain

* four slices on
r4 step x4 10k
c4 x4 0 {ctot}
xs4a x4 y4 hi hi vdd 0 benzol_slice
xs4b x4 y4 hi hi vdd 0 benzol_slice
xs4c x4 y4 hi hi vdd 0 benzol_slice
xs4d x4 y4 hi hi vdd 0 benzol_slice
xc4 y4 hi a4 b4 ck4 vdd 0 benzol_chain

* one slice at the 20 kOhm slope
r20 step x20 20k
c20 x20 0 {ctot}
xs20a x20 y20 hi hi vdd 0 benzol_slice
xs20b x20 y20 hi lo vdd 0 benzol_slice
xs20c x20 y20 hi lo vdd 0 benzol_slice
xs20d x20 y20 hi lo vdd 0 benzol_slice
xc20 y20 hi a20 b20 ck20 vdd 0 benzol_chain

* X as in the oscillator at 1 MOhm: A through the sensor, the kick through C2
va am 0 pulse({vdd} 0 {tper/2} 1n 1n {tper/2-1n} {tper})
vb bm 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
rm am xm 1e6
cm1 xm 0 10p
cm2 xm bm 10p
cmp xm 0 1p
.ic v(xm)={vdd*(0.5-k)}
xsma xm ym hi hi vdd_on 0 benzol_slice
xsmb xm ym hi lo vdd_off 0 benzol_slice
xsmc xm ym hi lo vdd_off 0 benzol_slice
xsmd xm ym hi lo vdd_off 0 benzol_slice
xcm ym hi am2 bm2 ckm2 vdd 0 benzol_chain

* threshold from a DC sweep of X
vr xr 0 0
xsra xr yr hi hi vdd 0 benzol_slice
xsrb xr yr hi lo vdd 0 benzol_slice
xsrc xr yr hi lo vdd 0 benzol_slice
xsrd xr yr hi lo vdd 0 benzol_slice
xcr yr hi ar br ckr vdd 0 benzol_chain

* joined slice outputs, as in the oscillators
cwz1 y1 0 0.5f
cwz4 y4 0 0.5f
cwz20 y20 0 0.5f
cwzm ym 0 0.5f
cwzr yr 0 0.5f

* chain outputs lightly loaded, only their input matters here
ca1 a1 0 0.2p
ca4 a4 0 0.2p
ca20 a20 0 0.2p
cam am2 0 0.2p
car ar 0 0.2p
cb1 b1 0 0.2p
cb4 b4 0 0.2p
cb20 b20 0 0.2p
cbm bm2 0 0.2p
cbr br 0 0.2p

.control
set num_threads=1
let half = $&vddc / 2
set vthv = -1
set td1 = -1
set td4 = -1
set td20 = -1

* threshold: X where the chain's Y crosses mid supply
save v(xcr.y)
dc vr 0 $&vddc 1m
let vth = -1
meas dc vth when v(xcr.y)=half
if vth > 0
  set vthv = "$&vth"
end

* delays from X at the threshold to the chain's Y at mid supply, mean of both edges
save v(x1) v(xc1.y) v(x4) v(xc4.y) v(x20) v(xc20.y)
tran 0.05n 5.3u 0 0.25n
let d1r = -1
let d1f = -1
let d4r = -1
let d4f = -1
let d20r = -1
let d20f = -1
meas tran d1r trig v(x1) val=$vthv rise=1 targ v(xc1.y) val=half rise=1
meas tran d1f trig v(x1) val=$vthv fall=1 targ v(xc1.y) val=half fall=1
meas tran d4r trig v(x4) val=$vthv rise=1 targ v(xc4.y) val=half rise=1
meas tran d4f trig v(x4) val=$vthv fall=1 targ v(xc4.y) val=half fall=1
meas tran d20r trig v(x20) val=$vthv rise=1 targ v(xc20.y) val=half rise=1
meas tran d20f trig v(x20) val=$vthv fall=1 targ v(xc20.y) val=half fall=1
if d1r > 0 & d1f > 0
  let td = (d1r + d1f) / 2 * 1e9
  set td1 = "$&td"
end
if d4r > 0 & d4f > 0
  let td = (d4r + d4f) / 2 * 1e9
  set td4 = "$&td"
end
if d20r > 0 & d20f > 0
  let td = (d20r + d20f) / 2 * 1e9
  set td20 = "$&td"
end

* supply currents over one period at 1 MOhm
save i(vsm) i(vso)
let tstop = $&tperc + 10n
tran 1n $&tstop 0 20n
let t2 = $&tperc
meas tran i_on avg i(vsm) from=0 to=$&t2
meas tran i_off avg i(vso) from=0 to=$&t2
let iq = -i_on * 1e6
let ioff = -i_off * 1e9 / 3

echo vth_v = $vthv
echo td_one_ns = $td1
echo td_four_ns = $td4
echo td_one_20k_ns = $td20
echo iq_slice_ua = $&iq
echo ioff_slice_na = $&ioff
.endc
.end
