* gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, W = 1 um, Vds = VDD/2

.csparam vddc={vdd}

* gate sweep, PMOS gate mirrored about VDD
vg g 0 0
e_gp gp 0 vol='vdd - v(g)'
vdn dn 0 {vdd/2}
vdp dp 0 {vdd/2}
vhi hi 0 {vdd}

* one device a length
xn0p13 dn g 0 0 sg13_lv_nmos w=1u l=0.13u
xn0p33 dn g 0 0 sg13_lv_nmos w=1u l=0.33u
xn0p5 dn g 0 0 sg13_lv_nmos w=1u l=0.5u
xn1 dn g 0 0 sg13_lv_nmos w=1u l=1u
xn2 dn g 0 0 sg13_lv_nmos w=1u l=2u
xn4 dn g 0 0 sg13_lv_nmos w=1u l=4u
xp0p13 dp gp hi hi sg13_lv_pmos w=1u l=0.13u
xp0p33 dp gp hi hi sg13_lv_pmos w=1u l=0.33u
xp0p5 dp gp hi hi sg13_lv_pmos w=1u l=0.5u
xp1 dp gp hi hi sg13_lv_pmos w=1u l=1u
xp2 dp gp hi hi sg13_lv_pmos w=1u l=2u
xp4 dp gp hi hi sg13_lv_pmos w=1u l=4u

* columns: |Vgs|, gm/ID, ID/W, gm/gds, Cgg/W, all SI units
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save @n.xn0p13.nsg13_lv_nmos[ids] @n.xn0p13.nsg13_lv_nmos[gm] @n.xn0p13.nsg13_lv_nmos[gds] @n.xn0p13.nsg13_lv_nmos[cgg]
save @n.xn0p33.nsg13_lv_nmos[ids] @n.xn0p33.nsg13_lv_nmos[gm] @n.xn0p33.nsg13_lv_nmos[gds] @n.xn0p33.nsg13_lv_nmos[cgg]
save @n.xn0p5.nsg13_lv_nmos[ids] @n.xn0p5.nsg13_lv_nmos[gm] @n.xn0p5.nsg13_lv_nmos[gds] @n.xn0p5.nsg13_lv_nmos[cgg]
save @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[cgg]
save @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[cgg]
save @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[cgg]
save @n.xp0p13.nsg13_lv_pmos[ids] @n.xp0p13.nsg13_lv_pmos[gm] @n.xp0p13.nsg13_lv_pmos[gds] @n.xp0p13.nsg13_lv_pmos[cgg]
save @n.xp0p33.nsg13_lv_pmos[ids] @n.xp0p33.nsg13_lv_pmos[gm] @n.xp0p33.nsg13_lv_pmos[gds] @n.xp0p33.nsg13_lv_pmos[cgg]
save @n.xp0p5.nsg13_lv_pmos[ids] @n.xp0p5.nsg13_lv_pmos[gm] @n.xp0p5.nsg13_lv_pmos[gds] @n.xp0p5.nsg13_lv_pmos[cgg]
save @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[cgg]
save @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[cgg]
save @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[cgg]
save v(g)
dc vg 0 $&vddc 5m
let vgate = v(g)
foreach size 0p13 0p33 0p5 1 2 4
  setplot dc1
  let id = abs(@n.xn{$size}.nsg13_lv_nmos[ids])
  let gm = abs(@n.xn{$size}.nsg13_lv_nmos[gm])
  let gds = abs(@n.xn{$size}.nsg13_lv_nmos[gds])
  let cgg = abs(@n.xn{$size}.nsg13_lv_nmos[cgg])
  setplot new
  let vgs = dc1.vgate
  let gm_id = dc1.gm / dc1.id
  let id_w = dc1.id / 1e-6
  let gm_gds = dc1.gm / dc1.gds
  let cgg_w = dc1.cgg / 1e-6
  wrdata nmos_l{$size}.txt gm_id id_w gm_gds cgg_w
end
foreach size 0p13 0p33 0p5 1 2 4
  setplot dc1
  let id = abs(@n.xp{$size}.nsg13_lv_pmos[ids])
  let gm = abs(@n.xp{$size}.nsg13_lv_pmos[gm])
  let gds = abs(@n.xp{$size}.nsg13_lv_pmos[gds])
  let cgg = abs(@n.xp{$size}.nsg13_lv_pmos[cgg])
  setplot new
  let vgs = dc1.vgate
  let gm_id = dc1.gm / dc1.id
  let id_w = dc1.id / 1e-6
  let gm_gds = dc1.gm / dc1.gds
  let cgg_w = dc1.cgg / 1e-6
  wrdata pmos_l{$size}.txt gm_id id_w gm_gds cgg_w
end
.endc
.end
