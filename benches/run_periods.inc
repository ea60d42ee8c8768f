* Control lines of the converter decks: mean periods of both clocks in the converter run before
* DONE at t_done: $nm measurement periods from the first edge after t_from, and $nr reference
* periods that end about three before DONE. Sets t_meas_run and t_ref_run.
meas tran t_rough_ref trig v(ckr) val=half rise=3 targ v(ckr) val=half rise=4
let t_from_ref = t_done - ($nr + 3) * t_rough_ref
let nm1 = $nm + 1
let nr1 = $nr + 1
meas tran tma when v(ckm)=half rise=1 td=$&t_from
meas tran tmb when v(ckm)=half rise=$&nm1 td=$&t_from
meas tran tra when v(ckr)=half rise=1 td=$&t_from_ref
meas tran trb when v(ckr)=half rise=$&nr1 td=$&t_from_ref
let t_meas_run = (tmb - tma) / $nm
let t_ref_run = (trb - tra) / $nr
