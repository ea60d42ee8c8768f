* Control lines of the converter decks: run the converter until DONE has toggled $toggles times
* (1 or 2), then 1.5 us more; the .tran stop time is only a bound. Leaves half = VDD/2.
* ngspice cuts trtol to 1 when XSPICE devices are present; 7 is its default and was
* checked on the core alone against trtol=1 (doc/failures.md)
set xtrtol=7
let half = vddc / 2
stop when v(done) > $&half
run
if $toggles > 1
  delete all
  stop when v(done) < $&half
  resume
end
delete all
let t_end = time[length(time) - 1] + 1.5u
stop when time > $&t_end
resume
