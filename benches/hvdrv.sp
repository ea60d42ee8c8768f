* benzol_hvdrv: on-resistance at both levels and off current over V(OUT)

.csparam vddc={vdd}

* supply and static pins through 1 kOhm
vdd vdd 0 {vdd}
vin in_s 0 {vdd}
rin in_s in 1k
voe oe_s 0 {vdd}
roe oe_s oe 1k

* device under test, OUT forced
xdut in oe out vdd 0 benzol_hvdrv
vout out 0 0

.control
set num_threads=1
save i(vout)

* on, high: OUT 50 mV below VDD
alter vout dc = $&vddc - 0.05
op
let ron_high = 0.05 / abs(i(vout))
let ron_high_kohm = ron_high / 1e3
echo "ron_high_kohm = $&ron_high_kohm"

* on, low: OUT 50 mV above VSS
alter vin dc = 0
alter vout dc = 0.05
op
let ron_low = 0.05 / abs(i(vout))
let ron_low_kohm = ron_low / 1e3
echo "ron_low_kohm = $&ron_low_kohm"

* off: OE low, both input levels, OUT from rail to rail
alter voe dc = 0
dc vout 0 $&vddc 0.01 vin 0 $&vddc $&vddc
let ioff_max_na = vecmax(abs(i(vout))) * 1e9
echo "ioff_max_na = $&ioff_max_na"
.endc
.end
