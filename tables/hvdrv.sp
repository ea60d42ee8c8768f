* sg13_hv on-resistance and off current against length, and the benzol_hvdrv unit against V(OUT)
* Written into the corner's folder as hv_nmos.txt, hv_pmos.txt and hvdrv.txt

.csparam vddc={vdd}
vdd vdd 0 {vdd}

* on-resistance at 50 mV, W = 4 um
.subckt hvnon l=0.45u
vd d 0 0.05
x1 d vdd 0 0 sg13_hv_nmos w=4u l={l}
vdd vdd 0 {vdd}
.ends
.subckt hvpon l=0.4u
vd d 0 {vdd-0.05}
x1 d 0 vdd vdd sg13_hv_pmos w=4u l={l}
vdd vdd 0 {vdd}
.ends

* off current, drain at the far rail, W = 4 um
.subckt hvnoff l=0.45u
vd d 0 {vdd}
x1 d 0 0 0 sg13_hv_nmos w=4u l={l}
.ends
.subckt hvpoff l=0.4u
vd d 0 0
vdd vdd 0 {vdd}
x1 d vdd vdd vdd sg13_hv_pmos w=4u l={l}
.ends

xnon1 hvnon l=0.45u
xnon2 hvnon l=0.6u
xnon3 hvnon l=0.8u
xnon4 hvnon l=1u
xnoff1 hvnoff l=0.45u
xnoff2 hvnoff l=0.6u
xnoff3 hvnoff l=0.8u
xnoff4 hvnoff l=1u
xpon1 hvpon l=0.4u
xpon2 hvpon l=0.5u
xpon3 hvpon l=0.6u
xpon4 hvpon l=0.8u
xpon5 hvpon l=1u
xpoff1 hvpoff l=0.4u
xpoff2 hvpoff l=0.5u
xpoff3 hvpoff l=0.6u
xpoff4 hvpoff l=0.8u
xpoff5 hvpoff l=1u

* the unit, OUT forced
vin in 0 {vdd}
voe oe 0 {vdd}
xdut in oe out vdd 0 benzol_hvdrv
vout out 0 0

* columns: L in um, on-resistance times W in Ohm um, off current per W in A/um
* hvdrv.txt: V(OUT), current out of OUT on high, on low, off with IN low, off with IN high
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
set opplot = $curplot
setplot new
let l_um = vector(4)
let ron_ohm_um = vector(4)
let ioff_a_um = vector(4)
let l_um[0] = 0.45
let l_um[1] = 0.6
let l_um[2] = 0.8
let l_um[3] = 1
let k = 0
foreach n 1 2 3 4
  let ron_ohm_um[k] = 0.05 / abs({$opplot}.i(v.xnon{$n}.vd)) * 4
  let ioff_a_um[k] = abs({$opplot}.i(v.xnoff{$n}.vd)) / 4
  let k = k + 1
end
wrdata hv_nmos.txt ron_ohm_um ioff_a_um
setplot new
let l_um = vector(5)
let ron_ohm_um = vector(5)
let ioff_a_um = vector(5)
let l_um[0] = 0.4
let l_um[1] = 0.5
let l_um[2] = 0.6
let l_um[3] = 0.8
let l_um[4] = 1
let k = 0
foreach n 1 2 3 4 5
  let ron_ohm_um[k] = 0.05 / abs({$opplot}.i(v.xpon{$n}.vd)) * 4
  let ioff_a_um[k] = abs({$opplot}.i(v.xpoff{$n}.vd)) / 4
  let k = k + 1
end
wrdata hv_pmos.txt ron_ohm_um ioff_a_um

* unit sweeps
save i(vout) v(out)
dc vout 0 $&vddc 0.01
set on_high = $curplot
alter vin dc = 0
dc vout 0 $&vddc 0.01
set on_low = $curplot
alter voe dc = 0
dc vout 0 $&vddc 0.01
set off_low = $curplot
alter vin dc = $&vddc
dc vout 0 $&vddc 0.01
set off_high = $curplot
setplot new
let v_out = {$on_high}.v(out)
let i_on_high = {$on_high}.i(vout)
let i_on_low = {$on_low}.i(vout)
let i_off_in_low = {$off_low}.i(vout)
let i_off_in_high = {$off_high}.i(vout)
wrdata hvdrv.txt i_on_high i_on_low i_off_in_low i_off_in_high
.endc
.end
