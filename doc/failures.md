# Design failures

Each failure met while building the first cut, with its cause and the fix. Figures are from schematic runs
(transistors with estimated wire loads) unless a line says otherwise.

## Slice too slow for the period ratio
The first slice draft gave a period ratio of 95.0 at the typical corner. Its current-limited input node made
the X-to-Y delay about 10 ns, so the period at 20 kOhm carried an offset of 29.6 ns. The slice now has a
short input pair with header and footer of a few tens of kOhm and a restoring taper inside the slice; the
offset at 20 kOhm is 8.8 ns and the ratio 98.5 at typical (ratio bench, typ).

## Kick above VDD at fast
With the first slice draft, X was kicked about 23 mV above VDD at the fast corner, because the threshold sat
at 0.714 V against VDD/2 = 0.66 V. The revised slice trips at 0.61 V there.

## First chain too slow
The first chain took 0.63 ns to A and 1.07 ns to B at slow: a NOR sat at the input, and the 16/56 um B driver
was slew-limited into 5.2 pF. Y now drives a plain inverter, the EN gating devices are wide with static gates,
and the B driver is sized for the kick edge (chain bench, slow).

## Fan-out table optimistic
The first inverter table drove the device under test with a fan-out-of-one edge, so its delays were about
40 % low. The shaping stage now carries the same fan-out load.

## Chain bench operating point
The chain bench's charge-counting node was a floating capacitor, so its operating point failed at typical.
It now has 1 TOhm to ground.

## First-cut slice too slow
Header and footer of 0.15/2 um and 0.15/8 um gave 7.3 ns at typical and 10.8 ns at slow at the 10 kOhm
slope. Both sat in triode as about 150 kOhm of degeneration, so the stage's gain was only about 20. The
slice now has light degeneration, 0.33 um input devices (which carry several times the current of 0.13 um at
slow in the kit's tables) and a minimum-gate taper (slice bench).

## Second inverter loading the slow node
A wider second inverter added delay, because its gate loads the first stage's output, which is weak at slow.
A minimum gate followed by a taper of four inversions took the delay at slow from 4.24 ns to 3.69 ns.

## Negative delays in the slice bench
The slice bench first read the threshold from the open-loop 1 MOhm run, where the kick jumps X past it. The
threshold now comes from a DC sweep.

## Jitter deck
.noise saved nothing behind an explicit save list, and the deck's transient under the sparse solver ran into
the 30-minute limit. The deck now clears the save list before .noise, switches to KLU for the transient, and
reads the slopes over the 0.4 us before each crossing, so the kick edge is not taken for the ramp.

## Integration error at 10 kOhm
Measured at the clock, the 10 kOhm period of the measurement oscillator scattered between 250 ns and 288 ns
from period to period with a 20 ns step limit, against a steady 306.0 ns with 2 ns. The truncation-error
control let a long step hide the start of the slice's transition. Every bench now runs with trtol=1 in the
sign-off options and a step limit of at most 10 ns, which gave a steady 305.9 ns (ngspice, typ, oscm alone).

## Timestep too small at the crossing (open)
Long transients of the core stop with "Timestep too small" where X crosses the threshold, at the typical
corner too. ngspice names a quiet, static node (the slice's enable inverse, EN, or a chain node), and the
time of the failure moves with any small change of the circuit or the options. Tried without a cure: step
limits of 20, 10, 5, 2 and 1 ns; trtol 1 and 7; trap and gear of order 1; rshunt 1e10 and 1e12; abstol
1e-10; vntol 1e-5; KLU; pivot tolerances; more capacitance on the enable nodes; a narrower B driver. The
whole, whole10k and testmode benches, the current bench and the 1 MOhm runs of the ratio and settle benches
are blocked by it; their rows stand in signoff/pending with this reason.

The shortest repeat case found: benzol_core alone at the typical corner, SL = 111, TM low, 1 MOhm from SD to
SX with 1 pF at each pin, EN through 1 kOhm at 100 ns, reltol=1e-4, Gear, trtol=1 and a 10 ns step limit.
It stops at about 24 us. At the moment of the failure the waveforms show nothing switching: both X nodes are
on their slow ramps near the threshold, so the fault looks numerical rather than a fast edge.
