* Control lines of the converter decks: the settled period of one oscillator alone, run in the
* same deck at the same corner (converter.inc, part 1 or 2). In: $part (1: measurement oscillator
* with a sensor of $rblk, 2: reference oscillator) and $t_guess, its period in the converter run.
* Out: $t_block, the mean of the four periods that follow the first rising clock edge one period
* after EN, or -1 when an edge is missing. That edge ends the first full period (the one before is
* the half period from X near ground, settle bench), and is about 1.5 periods after EN; the fourth
* period after it ends about 5.5 periods after EN, and the run stops at 5.8.
alterparam part=$part
alterparam rblk=$rblk
reset
if $part = 1
  save v(ckm)
else
  save v(ckr)
end
let t_stop = t_en + 5.8 * $t_guess
tran 5n $&t_stop 0 5n
let half = vddc / 2
let t_from = t_en + $t_guess
let tb0 = -1
let tb4 = -1
if $part = 1
  meas tran tb0 when v(ckm)=half rise=1 td=$&t_from
  meas tran tb4 when v(ckm)=half rise=5 td=$&t_from
else
  meas tran tb0 when v(ckr)=half rise=1 td=$&t_from
  meas tran tb4 when v(ckr)=half rise=5 td=$&t_from
end
let t_blk = -1
if tb0 > 0 and tb4 > tb0
  let t_blk = (tb4 - tb0) / 4
end
set t_block = "$&t_blk"
