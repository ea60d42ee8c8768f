* Model bench, block runs: the interface current into the measurement X against V(X) in both
* halves, the threshold, and R_ref of the drawn array, all DC at the corner's temperature

.include $ROOT/spice/benzol_oscm.sp
.csparam vddc={vdd}

* supply and static pins through 1 kOhm: EN high, TM low (the test-string driver off), SL = 111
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

* the array; its reference side carries VDD/2 across R_ref
xarray sx bm sm xr br fr 0 benzol_array
vfr fr 0 {vdd}
vxr xr 0 {vdd / 2}
rbr br 0 1

* The state is held by forcing the slices' joined output Z, and the chain then sets A and B:
* Z high is the rising half (A high, B low), Z low the falling half (A low, B high)
vz zf 0 {vdd}
rz zf xoscm.z 1

.control
set num_threads=1
set wr_singlescale
save v(sx) i(vx) i(vxr) v(xoscm.z)
let r_ref = -1
op
let r_ref = (vddc / 2) / i(vxr)
set r_ref = "$&r_ref"

* current out of the interface into X, in both states
let vstart = -0.05
let vstop = vddc + 0.05
dc vx $&vstart $&vstop 0.01
wrdata interface_rise.txt i(vx)
alter vz dc = 0
dc vx $&vstart $&vstop 0.01
wrdata interface_fall.txt i(vx)

* threshold, Z left to the slices
alter rz = 1e12
dc vx 0.05 $&vddc 0.001
let vt = -1
meas dc vt when v(xoscm.z)=$&vddc/2 cross=1
echo "r_ref = $r_ref"
echo "vth_dc = $&vt"
echo "cpu_seconds = `ps h -o times -p $$`"
.endc
.end
