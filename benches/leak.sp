* Interface current into the measurement X against V(X), TM low, and the 50 MOhm period shift it implies

.include $ROOT/spice/benzol_oscm.sp
.csparam vddc={vdd}

* supply and static pins through 1 kOhm
vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
vtm tm_s 0 0
rtm tm_s tm 1k
vsl sl_s 0 {vdd}
rsl0 sl_s sl0 1k
rsl1 sl_s sl1 1k
rsl2 sl_s sl2 1k

* X forced, no sensor; the drive pin keeps its load
vx sx 0 0.6
csd sd 0 1p
xoscm sx sd bm sm tm sl0 sl1 sl2 en ck vdd 0 benzol_oscm

* the array with its reference side idle
xarray sx bm sm xr br fr 0 benzol_array
rbr br 0 1
rfr fr 0 1

* State held by forcing the slices' joined output Z, and the chain then sets A and B.
* Z high is the rising half (A high, B low), Z low the falling half (A low, B high).
vz zf 0 {vdd}
rz zf xoscm.z 1

.control
set num_threads=1
save v(sx) i(vx) v(xoscm.z)

* current out of the interface into X, in both states
dc vx 0.05 1.27 0.01
set low = $curplot
alter vz dc = 0
dc vx 0.05 1.27 0.01
set high = $curplot

* threshold, Y left to the slices
alter rz = 1e12
dc vx 0.05 1.27 0.001
let vt = -1
meas dc vt when v(xoscm.z)=$&vddc/2 cross=1
set threshold = "$&vt"

* Half periods at 50 MOhm with and without the interface current I(V), from
* C dV/dt = (VDD - V)/R + I rising and C dV/dt = -V/R + I falling, between the
* threshold and the kicked levels Vth -+ k VDD (k = 10/21). C cancels in the ratio.
setplot new
let v = {$low}.v(sx)
let ilow = {$low}.i(vx)
let ihigh = {$high}.i(vx)
let r = 50e6
let k = 10 / 21
let vtop = $&vddc
let vth = $threshold
let rising = (v ge vth - k * vtop) * (v le vth)
let falling = (v ge vth) * (v le vth + k * vtop)
let den_rise = vtop - v + r * ilow
let den_fall = v - r * ihigh
let stuck = vecmin(den_rise * rising + 1 - rising) le 0 or vecmin(den_fall * falling + 1 - falling) le 0
let t_leak = mean(rising / (den_rise * rising + 1 - rising)) + mean(falling / (den_fall * falling + 1 - falling))
let t_ideal = mean(rising / (vtop - v)) + mean(falling / (v + 1 - falling))
let leak_shift_50m_pct = 100 * (t_leak / t_ideal - 1)
if stuck or vth le 0
  let leak_shift_50m_pct = 1000
end

* currents over the swing, both states
let i_low_min_na = vecmin(ilow) * 1e9
let i_low_max_na = vecmax(ilow) * 1e9
let i_high_min_na = vecmin(ihigh) * 1e9
let i_high_max_na = vecmax(ihigh) * 1e9
echo "leak_shift_50m_pct = $&leak_shift_50m_pct"
echo "vth_v = $&vth"
echo "i_low_min_na = $&i_low_min_na"
echo "i_low_max_na = $&i_low_max_na"
echo "i_high_min_na = $&i_high_min_na"
echo "i_high_max_na = $&i_high_max_na"
.endc
.end
