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
control let a long step hide the start of the slice's transition. The cause is the one of the next entry:
the charge tolerance. trtol=1 only hid it.

## Timestep too small at the crossing
Long transients of the core stopped with "Timestep too small" where X crosses the threshold, at every
corner. ngspice named a quiet node (EN, the slice's enable inverse, a chain node), and the time of the
failure moved with any small change of the circuit or the options.

What was found (build/work runs of the core at 1 MOhm and 10 kOhm, typ; not committed):
- The named node means little: ngspice's convergence test stops at the first node, in netlist order, that
  has not converged, so a quiet node near the top of the list is named whatever failed.
- The failure stays with the kit's MOS devices alone: with rhigh, the hv driver and cap_cmim replaced by
  ideal parts the core still stopped, at 2.5 us. Every failure sat where a slice's first stage was
  switching and the kick was about to regenerate, after an accepted 10 ns step.
- ngspice's charge tolerance (chgtol) defaults to 10 fC. A minimum device's gate holds about 0.4 fC
  over the whole swing, so the truncation-error control did not see the slices' edges at all: it took
  full-length steps up to the regeneration, where Newton then had to find the whole edge in one step,
  failed, and failed again at every shorter step down to 1e-20 s. The same blindness made the 10 kOhm
  periods scatter (previous entry).

Fix: a charge tolerance of 1e-17 C in the sign-off options, which leaves the current tolerance
(abstol plus reltol of the device current) in charge of every small device, with the step still held to
10 ns. The way there, each step a run of the project's decks or of the core alone:
- chgtol=1e-15 with trtol=1: the core ran 200 us at 1 MOhm at typ, slow and fast, and 200 us at
  50 MOhm at fast, with no failure.
- chgtol=1e-16 with the default trtol: the ratio bench at typ and fast, the settle bench at every
  corner and the current bench at typ completed; the 10 kOhm period came out 290.34 ns with a spread
  of 0.013 ns, against 290.48 ns with trtol=1 and 2 ns steps. trtol=1 was dropped, as it cost 1.6
  times the run time. The ratio bench at slow still stopped once, at 125 us into the one-slice 2 MOhm
  run.
- That slow run completed with chgtol=1e-17 (ratio 97.06, one slice 96.94), with chgtol=1e-16 and
  trtol=1 (97.08, 96.96) and with 5 ns steps (97.08, 96.96). chgtol=1e-17 was the cheapest of the
  three, at 1.25 times the failing run's time.
- With a 50 ns step limit one 1 MOhm run at typ failed again, and a 200 ns limit put 13 % on the
  reference period, so every bench keeps the 10 ns limit.

## Operating point of the one-slice run at slow
With each ratio run started after a reset, the operating point of the one-slice 2 MOhm run at slow did
not converge: gmin and source stepping both failed, and the cause was not isolated. The ratio deck now changes the sensor and SL with alter, so that each
operating point starts from the one before; only the switch to the reference oscillator resets.

## Converter decks read the wrong periods
Three measure errors in the converter decks voided figures of runs that had converted correctly. The
second window's periods were read from 4.6 periods before DONE, where five clock edges do not always
fit before the run's stop; whole10k took 230 times a ten-period time as its start, so T_meas and T_ref
came from the first periods after EN; and the register flag was a comparison inside let, which ngspice
leaves undefined. The decks now read 5.5 (6.1 at 1.1 MOhm) periods before DONE, scale the ten-period
time, and set the flag with if.

## Converter decks at a third of the speed
With any XSPICE device in the deck (the logic's bridges), ngspice cuts trtol to 1, which more than
doubled the time points at each oscillator edge: about 500 against 285 on the core at 1 MOhm. The
converter decks set xtrtol=7, the default for the rest of the circuit.

## Test mode at slow: no operating point
The testmode deck at slow stopped before its first time point: gmin stepping, source stepping and the
transient operating point all failed (on the CI machine the same run went on until its 60-minute
time-out). whole at slow, with TM low, found its operating point. Fix: the converter decks ramp the
supply and the static pins from 0 V over 1 us and start every pulse 1 us later, so the operating point
is the one at 0 V. The testmode deck, run in plain ngspice with the sign-off options, then gave code
127 at slow (T_meas/T_ref = 3.974) and, at typ, the same code and T_meas/T_ref (3.986) as without the
ramp.

## Converter decks too slow for CI: looser tolerances fail
A whole sign-off run of commit c885e68 on 8 cores had not ended after 1 h 40 min. The runs that had
ended by then added up to 37,400 CPU seconds, three quarters of them in the test-mode mismatch
samples: each is a full N = 5 conversion of about 410 us and took 25 to 30 minutes under full load. A 12 us stretch of the test-mode deck at typ shows where the time
goes: each oscillator edge takes about 290 time points, 165 of them in the half nanosecond around the
kick, with steps down to 0.6 ps; the slow ramps between edges take the 10 ns steps. Cheaper settings
were tried on that deck, a 40 us start each, then whole runs:
- reltol=1e-3: 2.7 times faster over 40 us, with the reference period 0.24 % shorter; the whole
  run then stopped with 'timestep too small' at 72 us at typ and at 28 us at slow.
- reltol=1e-3 with a 20 ns or a 50 ns step limit: stopped at 29 us and at 10 us.
- chgtol=1e-15: stopped at 26 us. chgtol=1e-16 was 1.16 times faster and completed at typ, but it
  had already failed once in the ratio bench at slow (entry above).
- KLU in place of SPARSE, with reltol=1e-3: the whole run was cut short at 210 us by 'Too many
  iterations without convergence'; with reltol=1e-4 it was stopped early and gave no figure.
- itl4=40, with reltol=1e-3 and a 20 ns or 50 ns step limit: the same failures at the same times.
Kept: reltol=1e-4, chgtol=1e-17 and 10 ns steps everywhere. The CI time stays in the pending list.

A second round, on the test-mode deck of commit aec360a (with the supply ramp), 40 us from the start in
plain ngspice, one thread each: at typ with the mismatch models of sample seed 8, and at slow without
mismatch. The reference for accuracy is the same deck with trtol=1. Every figure below is from these
runs (not committed); times are for 40 us of circuit.
- perf on a 10 us typ run of the deck before the ramp: about 80 % of the time is in the PSP model's
  evaluation and the maths library under it, about 5 % in factoring and solving. Cost goes with time
  points and the number of MOS devices; the solver hardly matters, so KLU at reltol=1e-4 took the same
  time as SPARSE on that deck (134 s against 136 s for 40 us).
- trtol=7 (kept): 147 s and 24,081 points at typ; 79 s at slow. The trtol=1 reference: T_ref 2.445576 us
  at typ and 3.898218 us at slow; trtol=7 is within 9 ppm of it, and within 1 ppm on the test-mode period.
- trtol=20: 1.3 times faster; at slow one reference period came out about 3 ns off (spread of the last
  eight 922 ps, against 4 ps) and the test-mode period 0.10 % short.
- trtol=40: 1.6 times faster; at typ one reference period off (spread 1.15 ns); at slow 'timestep too
  small' at 20.6 us. With trtol=70 (on the deck before the ramp) the oscillators stopped at typ.
- method=trap with trtol=7: 1.5 times faster at both corners and within 4 ppm of the reference at typ,
  but at slow the test-mode period came out 0.04 % short and the reference periods spread 13 ps against
  4 ps. A whole sign-off run with trap (not committed) then stopped with 'timestep too small' in the
  testmode deck at slow at 55.8 us and in the whole deck at slow at 20.7 us; it was stopped there. With
  trtol=14 or more (deck before the ramp) a reference period broke at typ.
- maxord=3 or 4 and newtrunc, 10 us of the deck before the ramp: the same points and time as the default.
- The kit's cap_cmim puts 55 mOhm in series with each 2.5 pF plate (a 0.14 ps pole); with ideal plates
  10 us of the deck before the ramp took 6 % fewer points, so that pole is not what holds the step down.
- The mismatch models cost 1.56 times the run time of the nominal deck (94 s, 17,446 points): 1.38 times
  the points and 1.13 times the time a point; the cause was not isolated.
The floor that follows: a mismatch sample is a full N = 5 conversion (8 skipped test-mode periods, as
the architecture sets, then a 32-period window: about 410 us of circuit), about 1,400 CPU seconds at
trtol=7 under full load, so the 20 samples of the locked mismatch row alone take about 28,000 CPU
seconds, an hour on 8 cores, before any other bench. The fastest setting that held its figures at typ
(trap) would still take about 940 a sample, 18,800 CPU seconds or 39 minutes for the 20, and it fails
at slow. Kept, as before: reltol=1e-4, gear, chgtol=1e-17, trtol=7 and 10 ns steps.

## Planted fault that stalls its bench
The first planted fault returned the measurement oscillator's kick capacitor to VSS. Without the
kick, X no longer steps away from the threshold after a switch, so the oscillator rings at the loop
delay; the first 4.5 us run of the ratio bench under that patch had not ended after 5 minutes
(the whole bench, unpatched, takes 3), so every fault run would have lasted until its bench's
time-out. It is replaced by a slip that leaves the oscillator running at its normal rate: the NMOS
of the A driver left unsized, 0.3 um wide instead of 24 um.

## make sim swept instead of setting
`make sim` passed its settings to `signoff sim` as one `--at rsens=1e6,n_window=2`, which signoff
reads as a sweep of rsens over two values, so it started two runs, one of them with a nonsense
sensor. The Makefile now passes one `--at` for each setting.

## make sim printed no expected count
The sim deck wrote its power of two as `2 ** n_taken` and its edge count with `min()` inside the
control section, where nutmeg has neither, so the code came out (46 at 1 MOhm, typ) but the periods
and the expected count did not. It now writes `2 ^ n_taken` and caps the edge count with if.

## Ratio bench operating point at slow
At full supply the operating point of the ratio bench's four-slice 2 MOhm run at slow failed gmin and
source stepping and came only from ngspice's transient fallback; from scratch, the one-slice one failed
that too. The measurement oscillator's operating point at slow with EN low (build/work runs, not
committed) converges with 1 TOhm from every node to ground and fails again with 100 TOhm, and the nodes
that move between 1 and 10 TOhm are the middle nodes of stacks whose two devices are off: the slices'
enable NAND with SL low (one slice is worse than four), the chain's NANDs of the release latch (h and
EN low) and of B (y2 and h low), the gating PMOS pair of A, and both stacks of the hv driver with TM
low. At -40 C only femtoamperes define them. Fix: the ratio deck ramps the supply and SL from 0 V, as
the converter decks do, so every run starts from the operating point at 0 V; SL changes by alterparam
and reset. At typ every period is the one of the old deck to seven digits; at fast the rhigh vmax
warnings are gone (next entry). With a 1 us ramp the one-slice 2 MOhm run at slow stopped with
'timestep too small' at its first crossing, at 32.3 us; with 2 us it ran through. That only moved the
time points: a 560 us run of the four-slice 2 MOhm oscillator at slow with the 1 us ramp stopped the
same way at 404 us, so the failure of "Timestep too small at the crossing" is still there at slow.
The same run gave successive 2 MOhm periods of 61.9951, 61.9990, 62.0049, 61.9951 and 61.9891 us:
a scatter of about 0.01 % from the integration alone. The bench averages two of them, so the slow
ratio moved from 97.0573 to 97.0726 with the start, against its limit of 97.

## rhigh vmax warnings at fast
The kit's rhigh model warned "V(i1,c) voltage is greater than specified by vmax" 23 times in the ratio
bench at fast. ngspice names the instances: the four test-string units on the measurement X, at both
ends, and only while it solved the operating points of the 2 MOhm runs at full supply, before their
first time point. The kit's model card sets no vmax, so r3_cmc's default of 9.9e9 V holds (showmod at
fast): a Newton iterate of that operating point crossed it, not a bias of the circuit. The converged
operating point has X and the string at 0.3 mV, and a 20 kOhm transient at fast takes X from -12 mV
to 1.236 V (84 mV below VDD), at most 0.59 V across one unit. rhigh has no junction current in the
kit (isa = isp = 0), only fixed capacitance to the substrate terminal, so the figures do not depend on
the excursion. With the operating point from 0 V the ratio bench at fast gives no warning and the
same periods.

## Runt clock pulse at EN
With the slice and chain of commit 6a1f026, CKM crossed VDD/2 within 0.6 ns after EN rose, at every
corner: a pulse of about 0.3 ns that reached 1.24 V at typ, so the settle bench counted a first
"period" of under 1 ns (period 1 error -99.8 % at typ). Y rose to 1.23 V as EN released its hold,
before the slices' outputs had taken X's level (X near ground), and CK follows Y; B stayed held
(below 1 mV), so X was not kicked. The logic takes such a pulse as a clock edge; it falls within the
two edges of the CKM reset synchroniser, so no window includes it. Fix: the slices joined at their
current-limited node (revision 4). With that slice, a plain run of the measurement oscillator at
10 kOhm (build/work, not committed) keeps CKM below 40 uV for the first 20 ns after EN at typ,
slow and fast, and its first rising edge ends the half period from X near ground.

## Slices fought on Y under mismatch
Each slice of the first cut was a whole comparator: a tiny input pair, a restoring taper and a strong
output gate onto the shared Y. Under mismatch the four slices trip at different levels of X, and
while X crosses that spread they drive Y both ways. A DC sweep of X with four slices on and the
chain on their output (crossbar bench, plain ngspice at typ, build/work, not committed) drew a slice
supply peak of 30.6 uA nominal and 126 to 133 uA in each of eight mismatch samples (seeds 1 to 8).
Fix (revision 4): the slices are joined at their current-limited output Z, so they average their
thresholds, and the restoring taper moves into the chain, after the join. The same sweep now peaks at
14.90 uA nominal and 14.98 to 15.16 uA over the eight samples. An unpowered slice leaves its inner
nodes to the input pair, since a clamp to a rail there would pull Z through it; a minimum device joins
ph and nf while the slice is off, so both follow Z.

## One slice slower on the joined node
With the slices joined, one slice alone charges the whole of Z (the drains of four input pairs, the
taper gate, the hold device and wire, about 3 fF), so its crossing delay at the 10 kOhm slope grew at
slow from 5.17 ns to 7.72 ns, while four slices went from 5.00 ns to 3.78 ns (delay deck from X at
the threshold to the chain's clock, plain ngspice, build/work, not committed). In the ratio deck at
slow the four-slice ratio rose from 97.06 to 97.77 and the one-slice ratio fell from 96.94 to 95.49.
Three attempts at the one-slice delay, each at slow:
- header and footer twice as wide (0.6/0.3 um and 0.4/0.5 um): 7.67 ns against 7.72 ns, since at
  -40 C the input pair, not its degeneration, sets the current;
- transmission gates between each slice and Z, so that an unpowered slice adds only a gate's
  diffusion: one slice 7.99 ns, four slices 5.27 ns, worse on both counts;
- input PMOS narrowed to 0.45 um: 7.69 ns.
The input pair is at its gate-area budget on X, so gm cannot grow without more tunnelling at fast.
The joined node without gates is kept for the four-slice ratio and the current; ratio_one_slice at
slow stays in the pending list.

## Timestep too small where Z crosses the taper
With the joined slices, the reference oscillator alone at slow stopped at 4.93 us with 'timestep too
small' under the sign-off options (chgtol 1e-17, 10 ns step limit; plain ngspice, build/work, not
committed). The last accepted point came after a 10 ns step in which Z rose by 80 mV to 0.485 V,
where the taper's first inverter starts to switch. What was tried on that deck:
- trtol=1000 still stops (at 12.7 us), so truncation-error control is not what shrinks the step;
- itl4 of 3, 10 or 100 stop at the same point with the same iteration count, and so does gmin=1e-10;
- abstol=1e-10 or 1e-11 runs through, but the reference period comes out 0.6 % and 0.13 % short;
- the kit's cap_cmim and rhigh replaced by ideal parts: still stops, with 10 ns and with 20 ns steps;
- trap integration stops later (32 us); gear of order 1 runs through at 15 times the cost;
- a 5 ns step limit runs through, at chgtol 1e-17, 1e-16 and 1e-15.
So the failure sits in the MOS devices of the chain's front when a long step ends inside the taper's
switching; no circuit node without a solution was found.

The cause, found later on the same deck (reference alone at slow, chgtol 1e-16, 10 ns steps, plain
ngspice, build/work, not committed; it stops at 4.93 us): with `set ngdebug` ngspice reports every
retry after the last accepted point as 'non-convergence, node enr is nan', at each step length down
to 1.25e-20 s, with gmin 1e-9, rshunt 1e12 or KLU alike. The last accepted point is sound (Z at
0.487 V and rising, q1 just leaving VDD; the device operating points there, read with `show all` at
a `stop when`, are all finite). So one Newton attempt over the 10 ns step ran off to NaN, and no
shorter step could recover, because of how the kit's MOS model is loaded: PSP103 comes as an OSDI
model, which ngspice's OSDI loader evaluates at the last Newton iterate (its previous solution
vector) in every mode (read in the loader's source in the public ngspice repository, not in this
build's), where ngspice's own devices restart a cut step from the last accepted state; and the PSP103
Verilog-A source has no voltage limiting ($limit) to hold a Newton update back. A long step that
ends inside the regeneration can therefore throw the iterate far out, and every retry starts from
there. This is why no tolerance helped, why the named node meant nothing, and why shorter steps
(5 ns) or gear of order 1 (shorter steps by its error control) run through: the first guess of each
step then stays close enough to the solution. It is not a fault of the circuit; no ngspice option that restores the accepted point before a
retry was found.
Fix: every bench holds steps to 5 ns.

## Converter decks too slow for CI: the second round
The joined slices take the per-slice taper and output gate away (11 devices a slice instead of 21),
and the step limit and charge tolerance were chosen again on the repaired circuit. Each figure below
is from plain ngspice at typ and slow (build/work, not committed), against the same deck with trtol=1,
chgtol 1e-17 and 2 ns steps:
- reference alone, 40 us: chgtol 1e-16 with 5 ns steps within 5 ppm at slow and 0 ppm at typ;
  chgtol 1e-15 within 31 and 8 ppm; the default chgtol (1e-14) 0.45 % short at slow and 0.30 % at typ.
- measurement oscillator alone: at 20 kOhm within 24 ppm (slow) and 38 ppm (typ), at 1 MOhm within
  4 ppm, with chgtol 1e-16 and 5 ns steps.
- test-mode deck with the logic, 41 us at typ: chgtol 1e-16 gives the trtol=1 periods to the last
  digit printed; chgtol 1e-15 put 360 ppm on the test-mode period.
- cost of that 41 us test-mode stretch at typ: 119.5 s for the first cut at its settings (chgtol
  1e-17, 10 ns), 86 s for the joined slices at chgtol 1e-16 and 5 ns.
Kept: reltol=1e-4, gear, chgtol 1e-16, trtol 7 and 5 ns steps. Half of the time points now lie on the
ramps between edges, where only the step limit holds the step, and about 200 lie within a nanosecond
of each oscillator edge, where the chain's stages switch one after another.

## Settle bench operating points at slow
With the slices joined at Z, every operating point of the settle bench at slow (full supply, EN low)
failed: gmin stepping, source stepping and the transient fallback, for the 1 MOhm, reference and
open-sensor runs (the 10 kOhm run got its point from the fallback). The open X is the worst case: in
plain ngspice with the sensor at 1e13 Ohm (build/work, not committed) its operating point puts X at
1.1917 V at typ (8 mV below VDD) and 1.3158 V at fast (4 mV below), but at slow it converges only with
a shunt from every node to ground, and X then moves from 0.18 V to 0.64 V as the shunt goes from 1e12
to 1e14 Ohm, so only femtoamperes set it. Fix: the settle bench ramps the supply and SL from 0 V over
2 us, as the ratio and converter decks do, and starts the open-sensor run from X pulled to VDD
through a bench resistor that opens 1 us before EN: the highest that an open X floats to, so that
start bounds the one from the operating point. At typ and fast the period errors are those of the
runs from full supply to within 0.01 % for period 1 and 0.0002 % from period 2 on.

## Converter deck at slow with 10 ns steps
The whole deck with the joined slices, the logic and chgtol 1e-17 stopped at slow with 'timestep too
small' at 24.5 us, before the first window (typ went through). This is the failure of "Timestep too
small where Z crosses the taper"; with 5 ns steps and chgtol 1e-16 the same deck ran through at typ,
slow and fast.

## Jitter deck at slow: no operating point
In the sign-off run of commit bbb93fe the jitter deck gave no figure at slow: with the slices joined,
its DC operating point at -40 C (full supply, the measurement oscillator's EN low) failed gmin and
source stepping and the transient fallback, as the settle and ratio decks had before their supply
ramps. A supply ramp serves the transient (the supply and the static pins now carry a dc value for
.noise and a ramp for the transient), but the DC sweep and .noise need the operating point at full
supply, and it still fails at slow (signoff sim, build/work, not committed). A third try gave EN a dc value of VDD, so that the DC analyses see the oscillator enabled and its slices powered; the operating point at slow failed the same way, and that change was taken back. At typ a second fault
showed: the operating point set from outside at the threshold found by the DC sweep put Z at 0.14 V
instead of mid supply (gain 0.29 at 1/T), since Z's gain is too high for a threshold given to six
digits. The deck now self-biases its threshold replica for .noise with a noiseless low-pass from Z back
to X, and gives 0.0321 % at typ (0.0327 % before).

The signoff run of that deck at slow then showed which analysis failed: the transient (from its supply
ramp), the AC and the noise analyses got their operating points (the noise ones from the transient
fallback), and only the DC sweep of X that finds the threshold stopped, at its second point, with
'timestep too small' on node hi, the replicas' enable pins. A fourth try closed the loop for that
operating point too, with X = G (Z - VDD/2) and G = 1e4, so that one operating point gives the threshold;
it gave X at -5380 V at slow and 49 V at typ (the fallback cannot settle a loop of 1e9 s with that
gain), and was taken back. Fix: the threshold comes from the transient, which already runs at every
corner: X of the threshold replica ramps from 0.3 V to 0.8 V over 80 us, and the threshold is X where Z
falls through VDD/2. At typ that gives 0.559744 V against 0.559739 V from the DC sweep, and the same
0.0321 % (signoff sim of the jitter deck, build/work, not committed).

## Jitter at slow computed with the supply at 0 V
The sign-off run of commit fee15eb met the jitter row at slow with 0.0491 %, and signoff noted that
the jitter deck's operating point converged only by ngspice's transient fallback. Printing that
operating point (plain ngspice of the run's deck with an op added, build/work, not committed) gave
VDD = 0 V, X and Z of the threshold replica at 1.4 mV: the fallback runs a short transient in which
the supply's ramp is still at 0 V, so the noise analyses at slow had been made on an unpowered
circuit. The replicas alone converge directly at full supply (X = Z = 0.5293 V); what fails is the
measurement oscillator held at full supply with EN low. Fix: the oscillator has a supply of its own,
0 V in the DC, AC and noise analyses and ramped in the transient, and the replicas run from a
constant supply; the noise analyses' operating points then converged without the fallback (the
transient's did not at slow: next paragraph), and the deck
prints X of the noise operating point and gives no noise figure when it is more than 10 mV from the
threshold. Jitter at slow: 0.0259 % (sigma_v 0.133 mV, S_i 19.9 fA^2/Hz) where the unpowered point
had given 0.0491 % (0.252 mV, 15.8 fA^2/Hz); typ and fast unchanged at 0.0321 % and 0.0429 %
(signoff sim of the jitter deck at each corner). Whether earlier figures at slow (0.0097 % for the
first cut) came from such an operating point was not checked.

The first analysis, the transient's operating point (oscillator at 0 V, replicas at full supply,
KLU), still converged at slow only by the transient fallback, after gmin and source stepping failed
(run log of `signoff sim signoff/benzol.toml jitter --corner slow`, commit aa8a105, schematic with the
array extracted). Against the same point converged (plain ngspice of that run's deck, an op under the
sparse solver, not committed), the fallback left 5 of 282 nodes off by 0.5 mV or more, no latch or
logic level among them: the replica's low-pass f (1.4 mV against 1.08 V; 1 GOhm into 1 F, and it feeds
nothing while the transient holds the loop's gain at 0), the stack node xh of the release latch in
both replica chains (-0.3 against 193 mV) and xn and xp of the interface replica's hv driver (295 and
1.5 against 205 and 55 mV), all held by leakage alone. The stepping's last solve, with gmin removed,
needs 200 to 250 Newton iterations there, over ngspice's limit of 100. Fix: the deck sets noopiter
(plain Newton failed first at every corner) and itl1 = 500 (commit d2e54d2); all its operating points
converge by gmin stepping at typ and slow, and the op alone at fast and at 25 points of -55 to -20 C
and 1.04 to 1.12 V around slow, where the old deck had fallen back at 5. Typ: every figure the same.
Slow: jitter 0.02739 % and sigma_v 0.1406 mV the same, the threshold 0.529124 to 0.529135 V (X ramps 31
uV in one 5 ns step, and the transient took other time points from its other start), and with it
S_i 20.99 to 20.98 fA^2/Hz and tr, xf1, xf2 and ifv in their last digit (`signoff sim` of the jitter
deck, typ and slow, before and after). CPU seconds, the two decks side by side in plain ngspice, twice:
80 and 80 before, 83 and 75 after at slow (1,700 op iterations fewer), 67 against 66 at typ.

## Resistor row drawn with the string's units together
The first drawing of benzol_array placed the Ru row as D S S R R R R S S D, because no
interdigitated order can be wired in one layer without a net of one oscillator crossing the other's,
and that drawing allowed no crossing at all. Both groups had their centroid at the row's centre, so a
linear gradient cancelled, but the test string was not interdigitated with R_ref as the specification
asks, and a curved gradient would have cancelled less well. Fix: the row is D S R R S S R R S D,
with R_ref wired as (R1 + R6) in parallel with (R2 + R5) so that each of its branches also has its
centroid at the centre. Every link nests but one: xr crosses the string's node s1 once, at a right
angle on Metal3 over Metal1, under a Metal2 plate tied to VSS. Extracted, xr couples 0.13 fF to s1
there (`signoff extract` of the array, not committed).

## Pin dummy loaded the reference X by 9 fF more than the measurement X
Extracted, xr carried 197.6 fF of wiring against 188.0 fF on xm. The pin dummy, below the resistor
row, took the xr trunk 65 um further than the xm trunk, but moving the dummy beside the trunk's end
left 8.7 fF: the rest is the fringe of the dummy's TopMetal1 plate and its link, which the cap_cmim
model does not hold (it is area only) and Magic extracts. At the fast corner that shifted the
time-constant row by -0.04 % of a margin of 0.01 %. Fix: the pin dummy sits over the right end of the
resistor row, beside the xr trunk, and xm gets a mirror-image TopMetal1 link and a trim plate of
10.8 um on the left end, sized from the extraction: now 197.0 fF on xm and 197.1 fF on xr.

## Runt clock edges at slow sensor slopes
From about 20 MOhm up at fast, CKM fell, came back within 0.2 ns and fell again at some crossings, so
the logic counted an extra measurement period. Z sat at the taper's threshold while X moved about
1 mV/us; the B driver's gate-drain charge lifted B by a few millivolts before the kick, X followed
through C2, Z moved back and turned the taper back, and only then did the real kick win. With one
slice the kick's own feedthrough in the slices moved Z back by 15 to 20 mV as well. The runt bench
(a sensor that takes the slope of 10 to 100 MOhm within 10 mV of the threshold) on the chain of
the first cut, in the planted fault chain_no_hold, gives 2 extra clock crossings with four slices and
4 with one at fast, and none at typ and slow (`signoff sim ... runt` on a patched copy, not
committed). Fix: the hold of the next entry; the same bench gives no extra crossing at any corner.

## Schmitt trigger on the chain stopped the transient
The first repair gave the chain's decision hysteresis: a six-transistor Schmitt trigger as the
stage after q1 (0.2 to 0.29 V of hysteresis at q1, 21 to 38 mV at Z), and before that one directly
on Z (27 mV at fast but 277 mV at slow with long feedback devices, which took the four-slice delay
at slow from 3.46 to 5.11 ns). The trigger on q1 covered the kick-back with a margin of 2.6 to 4.6,
but ngspice stopped with 'timestep too small' in two of three runt runs and two of three ratio runs
(build/work, not committed). With 5 ns steps the slow approach to the trigger's trip point gives
the truncation error control nothing to see, the step lands on the jump, and the Newton attempt over
it runs off as in "Timestep too small where Z crosses the taper". What was tried on the failing
runs: 2 fF on the trigger's inner nodes passed two of them but four of nine whole bench runs still
stopped; itl4 of 5 and 50, maxord=2 and gmin=1e-10 failed; trtol=1 passed on all four at about 1.6
times the CPU time, and a 3 ns step limit on the two it was tried on at 1.15 to 1.3 times. Fix: no
static positive feedback at all. After each edge of Y, q1 is driven to Y's new level until a slow
copy of Y catches up (the next two entries), so the decision cannot turn back while the kick-back
lasts, and since that hold starts from a fast edge and has no state of its own, the transient
resolves it like the rest of the chain.

## Hold's delay loads stopped the operating point at slow
The delay nodes of the first hold, the one-shot of the next entry, were loaded by MOS capacitors (an
NMOS of 2 x 2 um and a PMOS of 1.5 x 1.5 um with source, drain and bulk on a rail). Every run with a ramped supply went through, but the
jitter deck, whose replicas start from a constant supply, and the slice bench lost their operating
point at slow: gmin and source stepping and the transient fallback failed. The chain alone at slow
with Z at 0 V showed the same, and converged with either the MOS capacitors or the two devices that
drive q1 left out (build/work, not committed). Fix: the loads are cap_cmim units of 37 and 24 fF,
which set the hold to 10.8 to 17.8 ns over the corners; the jitter deck then runs at every corner,
though its transient's own operating point at slow still came only from the transient fallback
until the deck's iteration limit was raised ("Jitter at slow computed with the supply at 0 V").

## Hold as a one-shot doubled the converter decks' CPU time
The first hold was a one-shot for each edge: a slow inverter, two squaring inverters and a NAND
(or NOR) making a pulse of 11 to 18 ns, and one device driving q1 during it, 24 devices in all. It
ran through every bench, but in a sign-off run of it (commit 20add83, stopped after 55 minutes) whole
at fast and whole10k at typ had each taken more than 35 CPU minutes and were still running, against
22 and 18 minutes in all before, and test-mode mismatch samples more than 21 minutes against 11. The oscillator at 20 kOhm
(the ratio deck's first run, build/cost, not committed) took 10,550 time points and 28.3 s against
8,169 and 15.7 s for the chain without a hold: the release of each pulse was a second set of sharp
edges, and the extra devices cost at every time point. Fix: seven devices. A slow inverter of yb
with a 24 fF cap_cmim makes d, a copy of Y 4 to 10 ns late, and two series pairs, gated by yb and by
d, drive q1 to Y's level while the two still differ. d ramps without a sharp edge, and nothing but
the pairs' gates follows it; the same oscillator run took 8,908 time points and 19.3 s.


## The seven-device hold still cost more than the 5 % that it was allowed
Side by side on an idle machine (commit eb6a411 against e8a83bf, `signoff sim ... --corner typ`,
runs in /tmp, not committed), the hold took the ratio deck at typ from 298 to 316 CPU s (+6 %) and
the test-mode deck with two mismatch samples from 865 to 1,002 s at nominal and from 866..889 to
986..987 s a sample (+14 %). Cause: each oscillator edge costs about 290 time points, 187 of them
within 1.5 ns of the clock edge; the hold adds about 30 a edge while d ramps (the reference
oscillator alone over 22 us, build/cost2, not committed: 11,258 time points against 10,498), and its
six devices are evaluated at every point. The test-mode deck has both oscillators and many edges, so
it paid most. Fix: the reference oscillator's four driver units are one instance of benzol_hvdrv
whose every device has m = 4, which is the same circuit (the kit scales each device's mismatch by m)
with 36 fewer device evaluations a point. The reference oscillator alone then took 23.1 s against
27.7 s with four instances, and the test-mode deck 849..856 s a sample against 830..837 s before
the hold (+2 %), run side by side.

## Logic bench: no results after a reset without an edge
The first logic bench declared RST_N with the value 0. Icarus applies a declaration's value without an
event, so the asynchronous clears never ran and DONE, READY and the settings stayed unknown. The bench
now leaves RST_N unknown at power-up and drives it low, as the reset test does. The same run showed that
Icarus 13 gives `$isunknown` of a concatenation as 1 even when every bit is known, so both benches look
for X and Z by reduction XOR.

## Logic bench: hang on a design without the watchdog
Against a design whose watchdog never fires, a case waited for a time that had already passed. The
negative delay wrapped to a very long one while CKR kept running, so the bench never ended. The bench
now skips such a wait and stops itself after 30 s of simulated time, which ends with no summary and
fails the run.

## Model: counts from the other oscillator's figures, then a stuck measurement clock
The first model ran both oscillators as two calls of one automatic task that kept the last half
period of each direction in small real arrays. Icarus 13 shares such arrays between concurrent
calls, so each oscillator read the other's cache: every half period was recomputed, and once the
kicked level was cached too, the 1 MOhm code at N = 10 came out 11879 instead of 11864. Each oscillator is now a generate block with its own static
variables. Later, the settled loop counted picoseconds with `$rtoi`, which is 32 bits: past 2.1 ms of simulated
time the start of a half period wrapped, an EN-low pulse put X near VDD in the rising state, and
CKM stopped (the watchdog's saturated count with OVF at 200 kOhm, N = 13, in the model bench at typ).
The count is now a longint, and X found above the threshold after EN rises first falls without a
kick, as the chain does.

## Model bench: linearity at slow, 3.2 % at 10 kOhm against 3 %
The model bench at slow (schematic slices, chain and drivers, drawn array) gave codes 3.22 % above
the ideal ratio 2^N·R_sens/R_ref at 10 kOhm (N = 13), against the model_linearity row's 3 %. Cause:
the model's chain delay was one figure, fitted with Ctot to the 20 kOhm and 2 MOhm periods, so its
period was nearly linear in R; on transistors the chain is faster when X crosses the threshold
steeply. At slow the transistor period at 10 kOhm is 324.46 ns and that fit gave 327.34 ns (+0.9 %).
Fix: the model's delay is td = td_0 - g·|dV/dt| at the threshold, each half's slope from the model's
own current (I_x(VTH)/Ctot), an empirical law fitted with Ctot to three four-slice block runs (10 kOhm,
20 kOhm, 2 MOhm). The reference oscillator takes the same law, and one slice its own td_0 from its
20 kOhm run with the same g. At slow: td_0 = 6.05 ns, g = 0.82 ns per V/us, delay 4.14 ns at
10 kOhm, 6.04 ns at 2 MOhm and 5.90 ns in the reference. The 1 MOhm period, compared and not fitted,
is 0.049 % short. lin_err_pct is 2.31 % at slow (1.31 % typ, 1.67 % fast), and the model's code
error stays within 0.05 % of the transistors' period ratio error, (T(R)/T_ref)/(R/R_ref) - 1, at all three corners at
10 kOhm, 20 kOhm, 1 MOhm and 2 MOhm. What remains is the circuit's: a 4 ns chain delay adds about
3·td to each period, +3.8 % at 10 kOhm, less the reference's gain error of -1.6 %. The same g is a
partial fit for one slice: a one-off slow run of one slice at 10 kOhm (not in the bench) gave
337.40 ns, and the model is 0.77 % long there (2.5 % with a fixed delay). That run and the 20 kOhm
one would give one slice a g of 1.57 ns per V/us, about twice the four slices'.

## Flow: clock-tree root over the kit's fanout limit
The first run of the stock flow (flow/config.mk with CTS_BUF_DISTANCE = 100 um) routed clean and met
timing, but the final report listed two fanout violations: clkbuf_0_CKM and clkbuf_0_CKR each drove
16 buffers against the Liberty limit of 8. Cause: the block is about 240 um across, so the H-tree's
branches are shorter than the buffer distance and the tree put no buffer between the root and the
sixteen leaf clusters. Fix: CTS_BUF_DISTANCE = 40 um, which adds a level; both roots then drive 4.
The tree also took sg13g2_buf_16 for its sinks, sized for GHz clocks; with CTS_BUF_LIST =
sg13g2_buf_2 sg13g2_buf_4 the clock tree's power at the 1 MOhm rates fell from 1.83 to 0.88 uW
(OpenROAD's report_power at typical, inputs static) and no slew limit was reached.

## Flow: asynchronous inputs left nine endpoints unconstrained
The first SDC bounded START, RST_N, N, TM and SL with set_max_delay alone. check_setup in the flow
bench's report then listed ten inputs without an input delay, EN without an output delay and nine
unconstrained endpoints (EN and the first settings flops), so the slack figures left those paths out.
Cause: OpenSTA starts no path at a port that has no input delay, whatever set_max_delay says. Fix:
the inputs get an input delay of 0 on CKM and EN an output delay of 0 on CKM, so the one-period bound
and the false hold path apply to them; check_setup is clean, and the flow bench now fails when
check_setup reports anything.

## Logic bench: settings changes and stalls on the logic before revision 6
The logic bench's revision 6 cases were run on the conversion logic of commit aa8a105 (RTL and the
committed typical model in Icarus). The twelve settings and
stall cases failed there and the eight steady ones passed, as review rows RV12 and RV14 predict. At
1 MOhm, N = 4, TM raised half a period before a window's last edge gave COUNT 182 with DVALID high,
where the clean counts are 185.8 (TM low) and 63.2 (TM high). SL changed as late kept the old
setting's count with DVALID high. A 1 s stop of CKM in mid-window at N = 10 stored COUNT 419,661 with
OVF low and DVALID high, and at N = 9 in the last period COUNT 413,714, under the range limit of
2^19. Cause: the settings were taken at the window start only, and OVF came from the count's range,
which reaches the counter's end from N = 10 up. Fix: the logic of commit d839e72, on which all 32
cases pass. A copy of it whose CKR side watches only the toggle of every period set OVF on every
window of steady_ref_4_meas_n14 and steady_ref_2_meas_n15 (COUNT 4096 and 16,384), so those cases
catch review row P4. The planted fault logic_mode_sticky_dropped fails settings_1m_n0,
settings_1m_n2 and settings_10k_n2.

## Logic bench: the model's measurement clock stopped for good after an open sensor
The first placement of the 1 s stop opened the sensor while CKM was low, in a rising half, at 1 MOhm.
No CKM edge came during the second, and none after the sensor was back (model of commit aa8a105,
committed typical figures). Cause: the bench's open value, 1e13 Ohm, is above the model's open limit
of 1e12 Ohm, to which the model clamps its resistance. Its wait test `r_sens == r` then never holds,
so every event wakes the measurement side, stale alarms included. One woke it 7 ns before the
crossing that the leakage alone brings after 0.48 s, and left X at the threshold with no time to
reach it. The relaxation that followed carried X to 0.65 V, above the threshold in a rising half,
where the model again finds no crossing. With the sensor at exactly 1e12 Ohm the same stop gave one
edge after 0.48 s and a clean restart. Fix in the bench: the stop comes while CKM is high, where X
falls and the leakage holds it above the threshold, and the bench checks that CKM gives no edge in
the stop. Fix in the model: the wait compares r_sens with its value when the wait began, not with
the clamped resistor, so a stale alarm of an open sensor or in test mode no longer wakes it (the
logic bench's 32 cases and the model's tests give the same verdicts with it).

## Model: the fit found a second root in which the delay makes up the period
When the model's fits moved from a hand-written Newton iteration to scipy's hybrid Powell method
(scipy.optimize.root), the test that doubles the 20 kOhm period, as a slip in the deck's divisor
would, stopped failing. The new method found a fit with a chain delay of 230 ns at 20 kOhm, a third
of the half period. Newton's method from a fixed delay had never reached that root and had failed.
Cause: the three periods have a second solution in which the delay, not the capacitor, makes up the
20 kOhm period. Fix: a fit fails when a fitted run's delay is over a tenth of its half period. The
largest real one, one slice at 10 kOhm at slow, is 5 % (8.4 ns against 169 ns). On the block runs
of the model bench at typ (`signoff sim signoff/benzol.toml model --corner typ`) both methods gave
every printed four-slice and reference figure to its printed digit, and the one-slice td_0 with the
four-slice g came out 5.133 ns from both.

## Model bench: one slice misses the linearity row at 10 kOhm at typ and slow
The one-slice delay law now comes from its own block runs at 10 kOhm and 20 kOhm with the
four-slice fit's Ctot (td_0 = 5.41, 12.08 and 3.95 ns, g = 0.42, 1.57 and 0.23 ns per V/us at typ,
slow and fast, against 2.57, 6.05 and 1.72 ns and 0.23, 0.82 and 0.12 ns per V/us for four slices).
With SL = 000 the model bench's codes are then 3.15 % (typ) and 6.39 % (slow) above the ideal ratio
at 10 kOhm, N = 13, against 3 %, and 2.11 % at fast (`signoff sim signoff/benzol.toml model --corner
CORNER` of the model of commit 1513262, schematic slices, chain and drivers with the drawn array).
The borrowed four-slice g had put the typical figure at 3.35 %. Cause: the circuit's. One slice
charges the joined node Z alone, so its delay at the 10 kOhm slope is 8.4 ns at slow against 4.1 ns
with four, and the transistors' own period ratio error at 10 kOhm,
(T_one(10 kOhm)/T_ref)/(10 kOhm/R_ref) - 1, is 3.13 % at typ. The model is right to within its
fit. In one-off block runs outside the bench (the periods deck's oscillator at 100 kOhm and 1 MOhm)
the one-slice model period is 0.13 % (typ) and 0.32 % (slow) short at 100 kOhm and 0.03 % and
0.09 % short at 1 MOhm, against 0.06 % and 0.26 % at 100 kOhm for the four-slice law, whose linear
slope term is the limit in mid-range. Fix: none in the model. From the model's period ratio, the
one-slice mode meets 3 % from 10.4 kOhm (typ), 21.4 kOhm (slow) and over the whole range at fast,
up to 10 MOhm. The codes at those two ends (`python3 -m benzol.model --rsens R --n 13 --sl 000` with
each run's parameters) are 2.97 % and 3.00 % high. The lever is one slice's delay, in the circuit,
after the core is drawn.

## Logic: the routed netlist locked its handshake in a zero-delay gate-level run
With the counter's upper stages, the alive samplers and the window events moved onto clocks gated
from CKR, the logic bench passed its 32 cases on the RTL but failed five of them on the routed
netlist of the stock flow, each at 10 kOhm or 21 kOhm after a TM or SL change: no further result
came (Icarus with the kit's cell models, zero delay, build/work, not committed). Cause: the
simulation's, not the block's. With every cell at zero delay, a flip-flop on CKR's own tree takes its
new value a few zero-delay events before the clock of a flip-flop behind a clock gate and its own
tree buffers arrives, and that flip-flop then samples the new value, a hold race that the routed
block does not have (its hold is timed by the flow with the gates' latency, worst 0.097 ns at fast).
Fix: the flow bench's gate-level runs use a copy of the kit's cell models, made in the run folder,
with 0.1 ns from clock to output on every flip-flop, latch and clock gate; all 32 cases then pass
on the same netlist.

## Logic current over its budget: three attempts
The first routed logic drew 3.18 uW at 1 MOhm and typical (2.65 uA), mostly the clock pins of 92
flip-flops on CKR at 408 kHz, about 24 nW each, and their clock tree. Each attempt below is the
stock flow on rtl/benzol_ctrl.sv with OpenROAD's report_power at typical and the activity of the
gate-level run of back-to-back N = 6 conversions at the 1 MOhm rates (benches/logic/benzol_power_tb.sv;
plain runs of the flow in build/work, not committed):
- the result registers and the window events on a clock gated from CKR that ticks a few times a
  window, and the counter's upper sixteen bits on one that ticks on its first stage's carry (RTL of
  commit d839e72): 1.43 uW (1.19 uA), with 23 flip-flops still on every CKR edge and six delay
  buffers that the clock-tree synthesis added to balance the gated trees' latency, also at 408 kHz;
- the alive toggles sampled on the count clock every 16 reference periods, with a third toggle
  (every 1, 16 and 512 periods, so that every T_meas in range changes one of them at most every
  128 reference periods and none is shorter than the 16-period grid), READY on the count clock and
  the mode's sticky bit on the event clock, which leaves 14 flip-flops on every CKR edge: 1.15 uW
  (0.96 uA);
- the clock-tree synthesis with -no_insertion_delay and without dummy loads, and buf_1 and buf_2 in
  its buffer list (-delay_buffer_derate 0 still inserted the six delay buffers): 0.98 uW (0.82 uA),
  63 % in flip-flops, 17 % in the clock tree, 21 % leakage of about 1,000 cells.
The IP then draws the core's 19.07 uA and the logic's 0.82 uA, 19.89 uA against 20. The logic's
own budget of 0.5 uA is not met: the 14 flip-flops on CKR (the two reset stages, two each for start,
end and the mode mismatch, four for the counter's first stage, two clock-gate enables) take about
0.36 uW and the leakage 0.21 uW. A ripple counter's first stages would save about 0.06 uW; the rest
would take fewer synchronisers than the window's handshake needs.

