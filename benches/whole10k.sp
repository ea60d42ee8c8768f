* whole10k: the converter on transistors at 10 kOhm, N = 8
.param n_window=8 tm_level=0 sl_level=1 t_start=200n
.include $ROOT/benches/converter.inc
.csparam vddc={vdd}

rsensor sd sx 10k

.tran 1n 150u 0 10n
.control
* ngspice cuts trtol to 1 when XSPICE devices are present; 7 is its default and was
* checked on the core alone against trtol=1 (doc/failures.md)
set xtrtol=7
save v(ckm) v(ckr) v(count) v(done) v(nc)
let half = vddc / 2
* stop 1.5 us after DONE rises; the .tran stop time is only a bound
stop when v(done) > $&half
run
delete all
let t_end = time[length(time) - 1] + 1.5u
stop when time > $&t_end
resume

meas tran t_done when v(done)=half rise=1
let t_read = t_done + 1u
meas tran count find v(count) at=$&t_read
meas tran nc_taken find v(nc) at=$&t_read

* Block periods over the 200 measurement periods and 20 reference periods before DONE
meas tran t_rough trig v(ckm) val=half rise=10 targ v(ckm) val=half rise=20
let t_from = t_done - 23 * t_rough
meas tran tma when v(ckm)=half rise=1 td=$&t_from
meas tran tmb when v(ckm)=half rise=201 td=$&t_from
meas tran tra when v(ckr)=half rise=1 td=$&t_from
meas tran trb when v(ckr)=half rise=21 td=$&t_from
let t_meas = (tmb - tma) / 200
let t_ref = (trb - tra) / 20

let expected = 256 * t_meas / t_ref
let err = floor(count + 0.5) - expected
let t_meas_ns = t_meas * 1e9
echo "t_meas_ns = $&t_meas_ns"
echo "count = $&count"
echo "expected = $&expected"
echo "nc = $&nc_taken"
echo "err = $&err"
.endc
.end
