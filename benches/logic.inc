* benzol_ctrl in Icarus through d_cosim, with bridges of 0.2 ns
* Results come out as analog nodes: count, prev and nc as their values in volts, done, ovf and dvalid as levels
.subckt benzol_logic ckm ckr rst_n start n3 n2 n1 n0 tm sl2 sl1 sl0 en count prev nc done ovf dvalid vdd

* Inputs
ain [ckm ckr rst_n start n3 n2 n1 n0 tm sl2 sl1 sl0] [dckm dckr drst_n dstart dn3 dn2 dn1 dn0 dtm dsl2 dsl1 dsl0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n

* Logic
actrl [dckm dckr drst_n dstart dn3 dn2 dn1 dn0 dtm dsl2 dsl1 dsl0]
+ [den
+  dc19 dc18 dc17 dc16 dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  dp19 dp18 dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+  dd20 dd19 dd18 dd17 dd16 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+  dnc3 dnc2 dnc1 dnc0 ddone dovf ddvalid] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/benzol_ctrl.vvp"]

* Outputs
aout [den ddone dovf ddvalid] [en done ovf dvalid] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
abits [dc19 dc18 dc17 dc16 dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+      dp19 dp18 dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+      dnc3 dnc2 dnc1 dnc0]
+     [c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+      p19 p18 p17 p16 p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+      nc3 nc2 nc1 nc0] bits
.model bits dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n

* Register values for the measures
bcount count 0 v = v(c19)*524288 + v(c18)*262144 + v(c17)*131072 + v(c16)*65536 + v(c15)*32768
+ + v(c14)*16384 + v(c13)*8192 + v(c12)*4096 + v(c11)*2048 + v(c10)*1024 + v(c9)*512 + v(c8)*256
+ + v(c7)*128 + v(c6)*64 + v(c5)*32 + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0)
bprev prev 0 v = v(p19)*524288 + v(p18)*262144 + v(p17)*131072 + v(p16)*65536 + v(p15)*32768
+ + v(p14)*16384 + v(p13)*8192 + v(p12)*4096 + v(p11)*2048 + v(p10)*1024 + v(p9)*512 + v(p8)*256
+ + v(p7)*128 + v(p6)*64 + v(p5)*32 + v(p4)*16 + v(p3)*8 + v(p2)*4 + v(p1)*2 + v(p0)
bnc nc 0 v = v(nc3)*8 + v(nc2)*4 + v(nc1)*2 + v(nc0)
.ends benzol_logic
