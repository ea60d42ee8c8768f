* array: test-mode time constants of benzol_array, each X's conductance and capacitance from one AC point
* Each copy of the array drives one net with every other port at AC ground, as the drivers hold
* B and the resistors' far ends. X sits at 0 V DC, so rhigh's voltage coefficient stays out of
* it (the testmode bench carries that). SX's 1 pF pin load, the benches' ideal pin, joins C_meas.

* one net driven in each copy
vxm xm 0 dc 0 ac 1
xarm xm 0 0 0 0 0 0 benzol_array
vxr xr 0 dc 0 ac 1
xarr 0 0 0 xr 0 0 0 benzol_array
vbm bm 0 dc 0 ac 1
xabm 0 bm 0 0 0 0 0 benzol_array
vbr br 0 dc 0 ac 1
xabr 0 0 0 0 br 0 0 benzol_array

* the devices alone at the same corner: one capacitor unit, the pin dummy, string and R_ref
vcu cu 0 dc 0 ac 1
xcu cu 0 cap_cmim w=40.77u l=40.77u
vcd cd 0 dc 0 ac 1
xcd cd 0 cap_cmim w=25.765u l=25.765u
vst s0 0 dc 0 ac 1
xst1 s0 s1 0 rhigh w=3u l=182.4u
xst2 s1 s2 0 rhigh w=3u l=182.4u
xst3 s2 s3 0 rhigh w=3u l=182.4u
xst4 s3 0 0 rhigh w=3u l=182.4u
vrf r0 0 dc 0 ac 1
xrf1 r0 m1 0 rhigh w=3u l=182.4u
xrf2 m1 0 0 rhigh w=3u l=182.4u
xrf3 r0 m2 0 rhigh w=3u l=182.4u
xrf4 m2 0 0 rhigh w=3u l=182.4u

.control
set num_threads=1
ac lin 1 10k 10k
let c_pin = 1e-12
let w = 2 * pi * frequency

* conductance and capacitance into each driven net
let g_m = real(-i(vxm))
let c_m = imag(-i(vxm)) / w
let g_r = real(-i(vxr))
let c_r = imag(-i(vxr)) / w
let c_bm = imag(-i(vbm)) / w
let c_br = imag(-i(vbr)) / w
let c_unit = imag(-i(vcu)) / w
let c_dummy = imag(-i(vcd)) / w
let c_str = imag(-i(vst)) / w
let c_rrf = imag(-i(vrf)) / w

* time constants; the pin's 1 pF joins the measurement X
let r_string = 1 / g_m
let r_ref = 1 / g_r
let c_meas = c_m + c_pin
let c_ref = c_r
let tau_err = 100 * (r_string * c_meas / (4 * r_ref * c_ref) - 1)
let c_ratio = c_meas / c_ref
let r_ratio = r_string / (4 * r_ref)

* capacitance beyond the devices' own: wiring and, on B, the bottom plates' parasitic
let cw_xm = 1e15 * (c_m - 8 * c_unit - c_str)
let cw_xr = 1e15 * (c_r - 8 * c_unit - c_dummy - c_rrf)
let cw_bm = 1e15 * (c_bm - 4 * c_unit)
let cw_br = 1e15 * (c_br - 4 * c_unit)

echo "tau_err_pct = $&tau_err"
echo "c_ratio = $&c_ratio"
echo "r_ratio = $&r_ratio"
let c_meas_pf = 1e12 * c_meas
let c_ref_pf = 1e12 * c_ref
let r_string_kohm = 1e-3 * r_string
let r_ref_kohm = 1e-3 * r_ref
echo "c_meas_pf = $&c_meas_pf"
echo "c_ref_pf = $&c_ref_pf"
echo "r_string_kohm = $&r_string_kohm"
echo "r_ref_kohm = $&r_ref_kohm"
echo "wire_xm_ff = $&cw_xm"
echo "wire_xr_ff = $&cw_xr"
echo "wire_bm_ff = $&cw_bm"
echo "wire_br_ff = $&cw_br"
.endc
.end
