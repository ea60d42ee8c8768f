* benzol_slice: threshold slice, a current-limited inverter on X whose output joins the other slices at Z
.subckt benzol_slice x z en sel vdd vss

* enable, on = en and sel
xnae enb en nand vss sg13_lv_nmos w=0.15u l=0.13u   $ static, minimum
xnas nand sel vss vss sg13_lv_nmos w=0.15u l=0.13u
xpae enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpas enb sel vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnon on enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpon on enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* input inverter between header and footer
xph ph enb vdd vdd sg13_lv_pmos w=0.3u l=0.3u      $ 12.7 kOhm in triode at tt: limits the crossbar
xpx z x ph vdd sg13_lv_pmos w=0.6u l=0.33u         $ 0.2 um2 on X; L past the halo roll-off
xnx z x nf vss sg13_lv_nmos w=0.15u l=0.33u        $ 0.05 um2 on X; 6.9x the current of L = 0.13 at slow, VDD/2
xnf nf on vss vss sg13_lv_nmos w=0.2u l=0.5u       $ 8.6 kOhm in triode at tt, trip near mid supply

* unpowered: ph and nf joined, so both follow Z through the input pair and nothing floats.
* A clamp to a rail there would pull Z through the input pair.
xjn ph enb nf vss sg13_lv_nmos w=0.15u l=0.13u     $ minimum, static

* Z is shared and current-limited in every slice, so the slices average their thresholds
* instead of fighting.

* estimated wire loads
cwph ph vss 0.2f
cwnf nf vss 0.2f
cwenb enb vss 0.3f                                 $ static gates of the slice
cwon on vss 0.3f

.ends benzol_slice
