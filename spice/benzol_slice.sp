* benzol_slice: threshold slice, current-limited inverter on X joined to Y by a gate
.subckt benzol_slice x y en sel vdd vss

* enable, on = en and sel
xnae enb en nand vss sg13_lv_nmos w=0.15u l=0.13u   $ static, minimum
xnas nand sel vss vss sg13_lv_nmos w=0.15u l=0.13u
xpae enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpas enb sel vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnon on enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpon on enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* input inverter between header and footer
xph ph enb vdd vdd sg13_lv_pmos w=0.3u l=0.3u      $ about 25 kOhm, typical crossbar to 1 uA
xpx s1 x ph vdd sg13_lv_pmos w=0.6u l=0.33u        $ 0.2 um2 on X; L past the halo roll-off
xnx s1 x nf vss sg13_lv_nmos w=0.15u l=0.33u       $ 0.05 um2 on X; 7x the current of L = 0.13 at slow
xnf nf on vss vss sg13_lv_nmos w=0.2u l=0.5u       $ about 25 kOhm, trip near mid supply

* unpowered: inner nodes at VSS, so X sees no path whatever its level
xcph ph enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xcs1 s1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xcnf nf enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* restoring taper; s1 carries only the minimum gate
xn2 s2 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u     $ s1 load sets the delay at slow
xp2 s2 s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn3 s3 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp3 s3 s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn4 so s3 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ drives Y: chain input and three idle gates
xp4 so s3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* output gate
xtn y on so vss sg13_lv_nmos w=0.3u l=0.13u        $ small, its drain loads the shared Y
xtp y enb so vdd sg13_lv_pmos w=0.6u l=0.13u

* estimated wire loads
cws1 s1 vss 0.2f                                   $ short: the taper sits against the input pair
cws2 s2 vss 1f                                     $ taper nets, conservative: sharper edges stall ngspice
cws3 s3 vss 1f
cwso so vss 1f
cwph ph vss 0.2f
cwnf nf vss 0.2f
cwenb enb vss 0.3f                                 $ static gates of the slice
cwon on vss 0.3f

.ends benzol_slice
