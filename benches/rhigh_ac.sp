* rhigh unit Ru: capacitance to substrate seen at a driven end, the other end grounded


* one Ru unit, and the same strip cut into eight pieces in series
vone one 0 dc 1 ac 1
xone one 0 0 rhigh w=3u l=182.4u
vcut c0 0 dc 0 ac 1
xcut1 c0 c1 0 rhigh w=3u l=22.8u
xcut2 c1 c2 0 rhigh w=3u l=22.8u
xcut3 c2 c3 0 rhigh w=3u l=22.8u
xcut4 c3 c4 0 rhigh w=3u l=22.8u
xcut5 c4 c5 0 rhigh w=3u l=22.8u
xcut6 c5 c6 0 rhigh w=3u l=22.8u
xcut7 c6 c7 0 rhigh w=3u l=22.8u
xcut8 c7 0 0 rhigh w=3u l=22.8u

* test string and R_ref, far ends grounded
vstr s0 0 dc 0 ac 1
xstr1 s0 s1 0 rhigh w=3u l=182.4u
xstr2 s1 s2 0 rhigh w=3u l=182.4u
xstr3 s2 s3 0 rhigh w=3u l=182.4u
xstr4 s3 0 0 rhigh w=3u l=182.4u
vref r0 0 dc 0 ac 1
xref1 r0 m1 0 rhigh w=3u l=182.4u
xref2 m1 0 0 rhigh w=3u l=182.4u
xref3 r0 m2 0 rhigh w=3u l=182.4u
xref4 m2 0 0 rhigh w=3u l=182.4u

* A strip with its capacitance C spread along it shows C/3 at the driven end at low
* frequency; one lumped at its two ends shows C/2. The area figure is 0.09 fF/um2 on
* 3 um x 182.4 um plus 0.025 fF/um on the edges. Distributed, the test string and R_ref
* would both load their X with a third of their 4 C; lumped per unit they differ.
.control
set num_threads=1
op
let r_unit_kohm = 1e-3 / abs(i(vone))
set r_unit = "$&r_unit_kohm"
ac dec 5 100k 10meg
let c_unit = imag(-i(vone)) / (2 * pi * frequency)
let c_cut = imag(-i(vcut)) / (2 * pi * frequency)
let c_string = imag(-i(vstr)) / (2 * pi * frequency)
let c_ref = imag(-i(vref)) / (2 * pi * frequency)
let c_string_ff = c_string[5] * 1e15
let c_ref_ff = c_ref[5] * 1e15
let c_in_ff = c_unit[5] * 1e15
let c_in_cut_ff = c_cut[5] * 1e15
let c_area_ff = (0.09 * 3 * 182.4 + 0.025 * 2 * (182.4 + 3))
let c_total_lumped_ff = 2 * c_in_ff
let c_total_distributed_ff = 3 * c_in_cut_ff
echo "r_unit_kohm = $r_unit"
echo "c_in_ff = $&c_in_ff"
echo "c_in_cut_ff = $&c_in_cut_ff"
echo "c_total_lumped_ff = $&c_total_lumped_ff"
echo "c_total_distributed_ff = $&c_total_distributed_ff"
echo "c_area_ff = $&c_area_ff"
echo "c_string_ff = $&c_string_ff"
echo "c_ref_ff = $&c_ref_ff"
.endc
.end
