* jitter: interface noise at the crossing from .noise, I and dV/dt from a transient, for python3 -m benzol.jitter
.include $ROOT/spice/benzol_oscm.sp
.csparam vddc={vdd}
.options sparse
* Every operating point here fails plain Newton and is found by gmin stepping, so noopiter skips the
* first try. At slow (-40 C) the stepping's last solve, with gmin removed, needs 200 to 250 Newton
* iterations (itl1, 100 by default; it failed at 200 and completed at 250): with the default the
* transient's operating point fell back to a transient one, which left stack nodes held by leakage
* alone up to 0.19 V off (failure notes, "Jitter at slow computed with the supply at 0 V").
.options noopiter itl1=500

* .noise needs a fixed operating point at the crossing, so the loop through the kick is
* opened: X is rebuilt here around four slices with C2 on a quiet rail and the sensor as a
* noiseless 1 MOhm (a VCCS). The oscillator itself gives T, I and dV/dt below.

* The replicas run from a constant supply. The oscillator has a supply of its own, 0 V in the DC,
* AC and noise analyses and a ramp from 0 V over 2 us in the transient: with the oscillator at full
* supply and EN low the operating point at slow (-40 C) does not converge, and ngspice's transient
* fallback then solved the whole deck with the supplies at 0 V, replicas included (failure notes).
vdd vdd 0 dc {vdd}
vhi hi_src 0 dc {vdd}
rhi hi_src hi 1k
vddo vddo 0 dc 0 pwl(0 0 2u {vdd})
vhio hio_src 0 dc 0 pwl(0 0 2u {vdd})
rhio hio_src hio 1k
vlo lo_src 0 0
rlo lo_src lo 1k

* threshold and threshold noise: X set by an ideal source, output at the joined node Z (ya). For the
* noise analysis a noiseless low-pass from Z back to X (gain efb = 1) self-biases the slices at their
* trip point, since Z's gain is too high for an operating point set from outside; it is open above
* a microhertz, and switched off (gain 0) for the transient. The threshold itself is found in the
* transient, where X ramps from 0.3 V to 0.8 V over 80 us (6.25 mV/us; Z lags by a few ns, well
* under a millivolt of X): the DC sweep of X that it replaces stopped at slow (failure notes).
vx xs 0 dc 0.3 ac 1 pwl(0 0.3 4u 0.3 84u 0.8)
efb xa xs f 0 0
rfb ya f 1g noisy=0
cfb f 0 1
xsa0 xa ya hi hi vdd 0 benzol_slice
xsa1 xa ya hi hi vdd 0 benzol_slice
xsa2 xa ya hi hi vdd 0 benzol_slice
xsa3 xa ya hi hi vdd 0 benzol_slice
xca ya hi aa ba cka vdd 0 benzol_chain
cwya ya 0 0.5f

* interface current noise: X as in benzol_oscm, loads and test string included
vfar far 0 dc 0.5
gsens far xb far xb 1e-6
iinj 0 xb dc 0 ac 1
xsb0 xb yb hi hi vdd 0 benzol_slice
xsb1 xb yb hi hi vdd 0 benzol_slice
xsb2 xb yb hi hi vdd 0 benzol_slice
xsb3 xb yb hi hi vdd 0 benzol_slice
xcb yb hi ab bb ckb vdd 0 benzol_chain
cwyb yb 0 0.5f
* the array with C2 on the quiet rail and its reference side grounded
xarb xb 0 t 0 0 0 0 benzol_array
cpin xb 0 1p
cwxb xb 0 10f
xtm lo lo t vdd 0 benzol_hvdrv

* chain outputs of the replicas
caa aa 0 1p
cba ba 0 1p
cab ab 0 1p
cbb bb 0 1p

* the measurement oscillator at 1 MOhm, all slices on, from EN
ven en_src 0 pwl(0 0 2.1u 0 2.101u {vdd})
ren en_src en 1k
xosc sx sd bo to lo hio hio hio en ckm vddo 0 benzol_oscm
xaro sx bo to 0 0 0 0 benzol_array
rsens sd sx 1e6
csx sx 0 1p
csd sd 0 1p
cck ckm 0 20f

.control
set num_threads=1
let half = $&vddc / 2
set vth = -1
set sv = -1
set si = -1
set tper = -1
set ir = -1
set if = -1
set sr = -1
set sf = -1
set fk = -1

* threshold, period, and current and slope at both crossings of one period; KLU for speed, and
* the interface replica parked at ground so that no node of it sits at its trip point
option klu
alter vfar dc = 0
save v(sx) v(sd) v(ckm) v(xa) v(ya)
tran 10n 90u 0 5n
let vtx = -1
meas tran vtx find v(xa) when v(ya)=half fall=1 td=5u
if vtx > 0
  set vth = "$&vtx"
end
let t1 = -1
let t2 = -1
meas tran t1 when v(ckm)=half rise=2
meas tran t2 when v(ckm)=half rise=3
if t1 > 0 & t2 > t1
  let p = t2 - t1
  set tper = "$&p"
  let tr = -1
  let tf = -1
  meas tran tr when v(sx)=$vth rise=2
  meas tran tf when v(sx)=$vth fall=2
  if tr > 0 & tf > 0
    * slopes over the last 0.4 us before each crossing, ahead of the kick edge
    let isen = (v(sd) - v(sx)) / 1e6
    let tr1 = tr - 0.5u
    let tr2 = tr - 0.1u
    let tf1 = tf - 0.5u
    let tf2 = tf - 0.1u
    meas tran xr1 find v(sx) at=$&tr1
    meas tran xr2 find v(sx) at=$&tr2
    meas tran xf1 find v(sx) at=$&tf1
    meas tran xf2 find v(sx) at=$&tf2
    meas tran irv find isen at=$&tr2
    meas tran ifv find isen at=$&tf2
    let srv = (xr2 - xr1) / 0.4u
    let sfa = (xf1 - xf2) / 0.4u
    let ifa = abs(ifv)
    set sr = "$&srv"
    set sf = "$&sfa"
    set ir = "$&irv"
    set if = "$&ifa"
  end
end

* noise from this corner's own 1/T upwards, under the sparse solver again (KLU breaks .noise)
* and with the save list cleared (.noise saves nothing behind one)
if t1 > 0 & t2 > t1
  let fa = 1 / p
  let fb = 2 / p
  let fk = fa / 1k
  set f1 = "$&fa"
  set f2 = "$&fb"
  set fk = "$&fk"
  option sparse
  delete all
  alter vx dc = 0
  alter @efb[gain] = 1
  alter vfar dc = $vth

  * the operating point of the noise analyses: X of the threshold replica within 10 mV of the
  * threshold from the transient, or no noise figure (a fallback that solved the deck at 0 V)
  op
  let xop = v(xa)
  set xopv = "$&xop"
  echo noise_op_x_v = $xopv
  let dop = abs(xop - $vth)
  if dop > 10m
    echo noise operating point off the threshold: no noise figure
  else
    * gain and output noise of the threshold
    ac lin 1 $f1 $f1
    let gain = mag(v(ya))
    set gainv = "$&gain"
    noise v(ya) vx dec 20 $f1 100g
    let sig = onoise_total / $gainv
    set sv = "$&sig"

    * interface current noise at X, one-sided, over one octave above 1/T
    noise v(xb) iinj lin 3 $f1 $f2
    let s = inoise_total * inoise_total / $f1
    set si = "$&s"
  end
end

echo vth_v = $vth
echo "s_i = $si" > jitter_in.txt
echo "sigma_v = $sv" >> jitter_in.txt
echo "period = $tper" >> jitter_in.txt
echo "i_rise = $ir" >> jitter_in.txt
echo "i_fall = $if" >> jitter_in.txt
echo "slope_rise = $sr" >> jitter_in.txt
echo "slope_fall = $sf" >> jitter_in.txt
echo f_noise_khz = $fk
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
