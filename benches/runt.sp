* runt: one clock edge per crossing of the threshold, at sensor slopes of 10 to 100 MOhm
.include $ROOT/spice/benzol_oscm.sp
.csparam vddc={vdd}

* The sensor is 200 kOhm except within 10 mV of the threshold, where it takes the value of the
* slope under test, so each crossing is approached at that slope and the run stays short. A
* counter of CKM rising edges steps that value: the first rising crossing and each period after
* it (falling crossing, then rising crossing) take the next resistance of the list.
* Part 1 finds the threshold, X where the chain decides with the plain 200 kOhm sensor; part 2 runs
* the crossings. sl_on chooses four slices or one. python3 -m benzol.runt reads what both parts
* write: it counts the edges and sets the chain's hold against how long the kick-back lasts at Z.
.param part=1 sl_on=1 vth=0.6 t_up=2u
.param r_out=200k win=10m wedge=1m
.param r0=10meg r1=10meg r2=20meg r3=35meg r4=50meg r5=100meg
.csparam t_upc={t_up}

* supply, SL and EN as in the ratio deck: ramped from 0 V, EN 10 ns after the ramp
vdd vdd 0 pwl(0 0 {t_up} {vdd})
ven en_s 0 pwl(0 0 {t_up + 10n} 0 {t_up + 11n} {vdd})
ren en_s en 1k
vtm tm_s 0 0
rtm tm_s tm 1k
vsl sl_s 0 pwl(0 0 {t_up} {vdd * sl_on})
rsl0 sl_s sl0 1k
rsl1 sl_s sl1 1k
rsl2 sl_s sl2 1k

* the oscillator on the array, the reference side idle
xoscm sx sd bm sm tm sl0 sl1 sl2 en ckm vdd 0 benzol_oscm
rbr br 0 1
rfr fr 0 1
xarray sx bm sm xr br fr 0 benzol_array
csx sx 0 1p
csd sd 0 1p

.if (part == 1)
rsens sd sx {r_out}

.else
* counter of CKM rising edges, three ripple T flip-flops
aclk [ckm] [dck] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n
aone one high
.model high d_pullup
at0 one dck null null q0 q0n tff
at1 one q0n null null q1 q1n tff
at2 one q1n null null q2 q2n tff
.model tff d_tff ic=0 clk_delay=1n
abits [q0 q1 q2] [b0 b1 b2] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* window around the threshold, and the resistance of this crossing in Ohm
bwin wn 0 v = 0.25 * (1 + tanh((v(sx) - {vth} + {win}) / {wedge})) * (1 + tanh(({vth} + {win} - v(sx)) / {wedge}))
bidx idx 0 v = v(b0) + 2 * v(b1) + 4 * v(b2)
bres rk 0 v = v(idx) < 0.5 ? {r0} : v(idx) < 1.5 ? {r1} : v(idx) < 2.5 ? {r2} : v(idx) < 3.5 ? {r3} : v(idx) < 4.5 ? {r4} : {r5}
bsens sd sx i = (v(sd) - v(sx)) * (1 / {r_out} + (1 / v(rk) - 1 / {r_out}) * v(wn))
.endif

.control
set num_threads=1
set xtrtol=7
set filetype=ascii
let half = vddc / 2
let ten = t_upc + 10n
echo "vdd = $&vddc" > runt_in.txt
echo "t_en = $&ten" >> runt_in.txt

foreach ns 4 1
  if $ns = 4
    alterparam sl_on=1
  else
    alterparam sl_on=0
  end

  * part 1: X at the decision (q2 at VDD/2, before the kick moves X), rising and falling
  alterparam part=1
  reset
  save v(sx) v(xoscm.xchain.q2)
  let tstop = t_upc + 14u
  tran 5n $&tstop 0 5n
  let tdr = -1
  let tdf = -1
  meas tran tdr when v(xoscm.xchain.q2)=half fall=2
  meas tran tdf when v(xoscm.xchain.q2)=half rise=2
  meas tran xr find v(sx) at=$&tdr
  meas tran xf find v(sx) at=$&tdf
  let vt = (xr + xf) / 2
  set vth = "$&vt"
  echo "vth_$ns = $vth" >> runt_in.txt
  delete all

  * part 2: every crossing, up to the sixth rising clock edge
  alterparam vth=$vth
  alterparam part=2
  reset
  save v(ckm) v(sx) v(xoscm.z) v(xoscm.xchain.q2) v(xoscm.xchain.d) v(idx)
  stop when v(idx) > 5.5
  tran 5n 2m 0 5n
  write runt_raw_$ns v(ckm) v(sx) v(xoscm.z) v(xoscm.xchain.q2) v(xoscm.xchain.d)
  delete all
end
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
