* peak: supply current of the core in test mode, its peak, charge per driver edge and dI/dt
* TM high, SL = 111, no sensor, 1 pF on each pin. The supply and the static pins ramp up from
* 0 V over t_up and EN comes 10 ns later, so that the operating point is the one at 0 V.
* l_bond (with r_bond in series) and c_dec put a bond wire and an on-chip decoupling capacitor
* between the source and the core; at 0 (the default) the core sees the ideal source.
.include $ROOT/spice/benzol_oscm.sp
.include $ROOT/spice/benzol_oscr.sp
.include $ROOT/spice/benzol_core.sp
.csparam vddc={vdd}
.param t_up=1u l_bond=0 r_bond=0.1 c_dec=0

* supply: source, optional bond wire and decoupling, then a 0 V source that reads the core's current
vsup vsup 0 pwl(0 0 {t_up} {vdd})
.if (l_bond > 0)
lbond vsup vbw {l_bond}
rbond vbw vddp {r_bond}
.else
vbond vsup vddp 0
.endif
.if (c_dec > 0)
cdec vddp 0 {c_dec}
.endif
vcore vddp vdd 0

xcore vdd 0 sx sd tm sl0 sl1 sl2 en ckm ckr benzol_core

* no sensor: the pins keep their 1 pF loads; clock wires to the logic as in the converter
csx sx 0 1p
csd sd 0 1p
cckm ckm 0 5f
cckr ckr 0 5f

* static pins through 1 kOhm: TM and SL high with the supply, EN 10 ns after it, 1 ns edge
vtm tm_s 0 pwl(0 0 {t_up} {vdd})
rtm tm_s tm 1k
vsl sl_s 0 pwl(0 0 {t_up} {vdd})
rsl0 sl_s sl0 1k
rsl1 sl_s sl1 1k
rsl2 sl_s sl2 1k
ven en_s 0 pwl(0 0 {t_up + 10n} 0 {t_up + 11n} {vdd})
ren en_s en 1k

* Figures over three measurement periods from the third rising CKM edge (about twelve
* reference periods). A rising clock edge is the B driver's rising edge, which charges B's
* 5.2 pF from VDD; a falling one is the A driver's rising edge. An edge's charge is the supply
* charge from 4 ns before to 8 ns after the clock's crossing, less the current of the 50 ns
* before that; only edges with no edge of the other oscillator in that time are taken.
* Steps are held to 5 ns (doc/failures.md).
.control
set num_threads=1
let half = vddc / 2
save v(ckm) v(ckr) vcore#branch v(vdd)
tran 10n 75u 0 5n
let idd = vcore#branch
* dI/dt from step to step, within the window
let np = length(time)
let didt = (idd[1,np-1] - idd[0,np-2]) / (time[1,np-1] - time[0,np-2])
let tmid = time[1,np-1]

meas tran t3 when v(ckm)=half rise=3
meas tran t6 when v(ckm)=half rise=6
meas tran ipk max idd from=$&t3 to=$&t6
meas tran iavg avg idd from=$&t3 to=$&t6
meas tran vmin min v(vdd) from=$&t3 to=$&t6
meas tran vmax max v(vdd) from=$&t3 to=$&t6
let didtmax = vecmax(abs(didt) * (tmid gt t3) * (tmid lt t6))
let td0 = t3 - 100n

* largest charge of the clear edges of each kind, and how many were clear
foreach kind 1 2 3 4
  * 1, 2: measurement rising and falling edges; 3, 4: reference
  if $kind < 3
    set osc = ckm
    set other = ckr
    let last = 3
  else
    set osc = ckr
    set other = ckm
    let last = 10
  end
  if $kind = 1 or $kind = 3
    set dir = rise
  else
    set dir = fall
  end
  let q_max = -1
  let clear = 0
  let j = 1
  while j <= last
    meas tran tc when v($osc)=half $dir=$&j td=$&td0
    let w1 = tc - 4n
    let w2 = tc + 8n
    let b1 = tc - 54n
    meas tran olo min v($other) from=$&b1 to=$&w2
    meas tran ohi max v($other) from=$&b1 to=$&w2
    if ohi - olo < half
      meas tran qe integ idd from=$&w1 to=$&w2
      meas tran ib avg idd from=$&b1 to=$&w1
      let q = qe - ib * 12n
      if q > q_max
        let q_max = q
      end
      let clear = clear + 1
    end
    let j = j + 1
  end
  let q_$kind = q_max
  let n_$kind = clear
end
let q_ckm_rise = q_1
let q_ckm_fall = q_2
let q_ckr_rise = q_3
let q_ckr_fall = q_4

let ipk_ma = ipk * 1e3
let iavg_ua = iavg * 1e6
let didt_ma_ns = didtmax * 1e-6
let q_meas_b_pc = q_ckm_rise * 1e12
let q_meas_a_pc = q_ckm_fall * 1e12
let q_ref_b_pc = q_ckr_rise * 1e12
let q_ref_a_pc = q_ckr_fall * 1e12
let edges_clear = n_1 + n_2 + n_3 + n_4
* decoupling for the worst case: both oscillators' B edges at once, as they run freely
let q_both = q_ckm_rise + q_ckr_rise
let c_dec_20mv_pf = q_both / 20m * 1e12
let c_dec_50mv_pf = q_both / 50m * 1e12
let droop_mv = (vddc - vmin) * 1e3
let overshoot_mv = (vmax - vddc) * 1e3
echo "ipk_ma = $&ipk_ma"
echo "iavg_ua = $&iavg_ua"
echo "didt_ma_ns = $&didt_ma_ns"
echo "q_meas_b_pc = $&q_meas_b_pc"
echo "q_meas_a_pc = $&q_meas_a_pc"
echo "q_ref_b_pc = $&q_ref_b_pc"
echo "q_ref_a_pc = $&q_ref_a_pc"
echo "edges_clear = $&edges_clear"
echo "c_dec_20mv_pf = $&c_dec_20mv_pf"
echo "c_dec_50mv_pf = $&c_dec_50mv_pf"
echo "droop_mv = $&droop_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
