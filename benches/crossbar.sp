* crossbar: supply current of four joined slices against V(X), DC, with the chain on Z
.csparam vddc={vdd}

* supplies: slices, chain
vsl vsl 0 {vdd}
vch vch 0 {vdd}

* static pins through 1 kOhm
vhi hi_src 0 {vdd}
rhi hi_src hi 1k

* four slices on, as in the reference, X forced
vx x 0 0
xs0 x z hi hi vsl 0 benzol_slice
xs1 x z hi hi vsl 0 benzol_slice
xs2 x z hi hi vsl 0 benzol_slice
xs3 x z hi hi vsl 0 benzol_slice
cwz z 0 0.5f
xchain z hi a b ck vch 0 benzol_chain
ca a 0 1p
cb b 0 1p

.control
set num_threads=1
save i(vsl) i(vch) v(z)
dc vx 0 $&vddc 1m
let isl = -i(vsl)
let ich = -i(vch)
meas dc isl_pk max isl
meas dc ich_pk max ich
meas dc x_trip when v(z)=$&vddc/2
let v1 = isl_pk*1e6
echo "slices_peak_ua = $&v1"
let v1 = ich_pk*1e6
echo "chain_peak_ua = $&v1"
echo "x_trip_v = $&x_trip"
.endc
.end
