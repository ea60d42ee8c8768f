Design review
=============

The plan of benzol-count went through two review rounds before any circuit was drawn, and the first
cut on transistors went through a third (RV1 to RV7), the drawn array added RV9, and a fourth round
on the drawn array and the joined slices found RV10. A fifth round on the hold, the model, the logic
and the flow found RV11 to RV15, and a reading of the plan's repairs against the requirements found
P1 to P4 before they were built. The table keeps every finding with its
failing case, the fix now in the design, and the bench, row or recorded run that shows it, or says
plainly that nothing shows it yet and why. Figures are from the schematic (transistors with estimated wire loads) unless a row
says otherwise. "Not shown yet" names the part that will show it. The logic bench's cases named
below also pass on the routed netlist of the stock OpenROAD flow (flow bench), in a gate-level
run with 0.1 ns from clock to output on the sequential cells.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - DR1
     - An off transmission gate between X and the test string leaks toward A's level at 105 °C, a
       conductance beside a 50 MOhm sensor (-5 to -20 % at 50 MOhm, fast).
     - serious
     - The string is wired to X for good and driven at its far end by a TM-enabled driver unit of
       sg13_hv devices; no off device sits between A and X.
     - The leak bench at fast: the current into X that changes with X shifts the 50 MOhm period by
       -0.84 % (schematic, joined slices). model_50m in the sign-off run of commit 1b572ed: 1.36 % typ,
       1.63 % slow, 1.92 % fast (model, interface current from the block runs).
   * - DR2
     - The first window opens before the reference domain leaves reset: 10 kOhm, N = 8 loses one or two
       reference edges.
     - serious
     - The reference domain raises READY after 8 of its periods; the first window waits for it.
     - Icarus case 10k_n8. whole10k bench at typical, sign-off run of commit 0503c38: COUNT 30 against 30.30 (error -0.30) against
       256·T_meas/T_ref of the block runs (schematic).
   * - DR3
     - A window shorter than one reference period (N = 0 at 10 kOhm) falls between reference edges and
       locks a level handshake.
     - serious
     - Start and end cross as separate toggles; both seen on one edge count zero and still complete.
     - Icarus case 10k_n0.
   * - DR4
     - The chain delay costs about 3·td a period and does not cancel at 10 kOhm (2.8 % at slow for 2 ns).
     - serious
     - td and the A driver's Ron are budgeted at slow with 3·td per period.
     - ratio bench, sign-off run of commit 0503c38: 20 kOhm offset 6.2 ns typ, 14.1 ns slow, 4.4 ns fast; period_ratio 98.91 typ, 97.77 slow, 99.15 fast (schematic).
   * - DR5
     - START low in mid-window: the restart continues an old window and adds up to 25 %.
     - serious
     - EN low clears divider, window events, synchronisers and counter; results are kept; each domain
       leaves the clear through its own reset synchroniser.
     - Icarus case start_low_mid_window.
   * - DR6
     - An open or stuck sensor stops CKM; the window never closes and the host reads a stale count.
     - serious
     - A watchdog in the reference domain stores a saturated count with OVF after 2^20 reference
       periods.
     - Logic bench cases ckm_stopped_watchdog (CKM stopped about 2.8 s mid-window) and
       ckm_stopped_between_windows: a saturated COUNT with OVF and DONE, then recovery without START.
   * - DR7
     - The test-mode code moves 1.3 % per pF at SX: a 3 pF fixture gives +3.9 %.
     - serious
     - Every bench keeps the 1 pF pin load that the reference's dummy replicates; the datasheet states
       the sensitivity and that SX stays uncontacted in test mode.
     - testmode bench with 1 pF at each pin. Recorded runs at typ with 0.5 and 1.5 pF at SX
       (`signoff sim ... testmode --at cpin_sx=...` of commit 25f30ed, extracted array): 32·T_meas/T_ref
       126.87 and 128.50 against 127.70 at 1 pF, code 127 and 129, so 1.28 % per pF; the datasheet
       states it.
   * - DR8
     - N sampled as four unsynchronised bits: a change from 7 to 8 reads 15.
     - serious
     - Two flops per bit; N is taken only when two successive samples agree.
     - Logic bench case n_change_at_window_start (N between 7 and 8, one group of bits at a time, across
       the first six CKM edges after DONE, so one edge sees 15) and n_change_after_done.
   * - DR9
     - A count of 1.56 M at 50 MOhm, N = 11 wraps to 0.51 M and looks valid.
     - serious
     - The counter saturates at 2^20 - 1 and OVF marks it.
     - Logic bench case saturation_50m_n11: the watchdog's saturated result with OVF, then N = 8
       recovers.
   * - DR10
     - The test-mode budget missed the driver's Ron, the slice inputs and the pin dummy at the cap
       corners.
     - serious
     - hv driver units matched between the string and R_ref, four always-on slice inputs on both X
       nodes, the pin load kept in the bench.
     - testmode bench, sign-off run of commit 0503c38: code 128 typ, 127 slow, 128 fast (32·T_meas/T_ref = 127.72, 127.34, 127.89); over the mismatch samples at typical,
       code 127 in 7, 128 in 13 of 20 samples; 32·T_meas/T_ref from 127.19 to 128.16, standard deviation 0.25 (schematic).
   * - DR11
     - The N = 6 step row had no quantisation margin at slow (first count 417).
     - serious
     - R_ref = 85 kOhm, so T_meas(1 MOhm)/T_ref >= 8 at slow.
     - ratio bench, sign-off run of commit 0503c38: T_meas(1 MOhm)/T_ref = 11.62 typ, 7.97 slow, 18.52 fast, so the N = 6 step
       counts about 510 at slow (schematic). model_step in the sign-off run of commit 1b572ed: 0.0981 typ,
       0.1022 slow, 0.0996 fast (model).
   * - DR12
     - Eight 10 pF halves do not fit the core's area.
     - minor
     - Four halves of four 2.5 pF units each with a dummy ring, core at most 0.06 mm².
     - Not shown for the core, which is not assembled yet (pending row layout-core). The drawn array
       holds all sixteen units and the resistors in 192.48 x 253.54 um, 0.049 mm² (make layout;
       datasheet, Layout).
   * - DR13
     - The jitter factor was 20 % low: σT/T = 2.11·σv/VDD with two crossings.
     - minor
     - σv at most 0.3 mV with four slices at slow; the datasheet says that the estimate leaves out
       the noise each kick carries into the next half period.
     - jitter rows, sign-off run of commit 1b572ed: 0.0337 % typ, 0.0274 % slow (estimate from
       .noise, extracted array); datasheet, Results.
   * - DR14
     - The crossbar's peak and average targets disagreed.
     - minor
     - At most 0.5 uA average a slice at 1 MOhm.
     - Not met as planned: the current bench prints the slices' share, slice_each_ua = 0.98 uA a
       slice at typ (19.07 uA with four, 16.14 with one), sign-off run of commit 1b572ed; the
       interface row holds at 19.07 against 20 uA, and the one-slice stretch row is missed.
   * - DR15
     - Input transmission gates pass a mid-rail level with tens of kOhm at slow, and the load on X
       changes with SL.
     - serious
     - Slice inputs are always on X; a slice is powered by header and footer and joined at its output.
     - ratio bench, sign-off run of commit 0503c38: period_ratio 98.91 typ, 97.77 slow, 99.15 fast; ratio_one_slice 97.60 typ, 95.49 slow, 98.00 fast
       (schematic); one slice at slow is open (RV4).
   * - DR16
     - The resistors' distributed capacitance differs between the oscillators in test mode (about 0.5 %).
     - serious
     - R_ref is four Ru in 2x2 series-parallel, with the same C/3 and C/6 as the string.
     - The rhigh AC run: one Ru unit carries 58.8 fF to substrate in ngspice, against 58.5 fF from
       its area, lumped half at each end. testmode bench, sign-off run of commit 0503c38: 128 typ, 127 slow, 128 fast (32·T_meas/T_ref = 127.72, 127.34, 127.89),
       against 4 x 32 (schematic).
   * - DR17
     - The test-mode driver and any lv switch on X leak tens of nA at ff, 105 °C, more than a 50 MOhm
       sensor supplies.
     - serious
     - No switch on X; the string's driver and the reference's driver of four units are sg13_hv tri-state units.
     - The leak bench at fast: hv driver off current 0.135 nA, period shift -0.84 % at 50 MOhm
       (schematic, joined slices); model_50m as for DR1. The planted fault x_thin_oxide_switch, an lv
       switch held off on X, moves the 50 MOhm code by 18.7 % at fast (model) and fails the row.
   * - DR18
     - After a time-out the late window end either stores a wrong count or is never acknowledged.
     - serious
     - The late end is acknowledged without storing or toggling DONE.
     - Logic bench cases saturation_50m_n11 and ckm_stopped_watchdog: the late end is dropped and the
       next window is right; the planted fault logic_late_end_stored, which stores it, fails both.
   * - DR19
     - The host cannot tell which N a count used after changing N right after DONE.
     - serious
     - NC carries each count's N; TM and SL travel with it; DVALID needs the same N, TM and SL.
     - Icarus case n_change_after_done.
   * - DR20
     - Thin-oxide gates on X tunnel: 8 µm² of NMOS gate draws 22 nA at fast.
     - serious
     - A small input pair in each slice, its current set by long header and footer devices.
     - The leak bench at fast, which includes the four slices' gate current; model_50m as for DR1.
   * - DR21
     - One current-limited slice is too slow at 20 kOhm (ratio 95.2 at slow).
     - serious
     - A second small inverter inside each slice kept the slow node off the shared Y; revision 4
       joins the slices at that node instead (RV1), so one slice charges all of it.
     - ratio bench, ratio_one_slice (the project's own row), sign-off run of commit 0503c38: 97.60 typ, 95.49 slow, 98.00 fast
       (schematic). The slow corner is open (RV4).
   * - DR22
     - The reference's comparator delay does not cancel in test mode (code 126.4 at fast with one
       reference slice).
     - serious
     - The reference has four slices, always on.
     - testmode bench, sign-off run of commit 0503c38: code 128 typ, 127 slow, 128 fast (32·T_meas/T_ref = 127.72, 127.34, 127.89) (schematic).
   * - DR23
     - A sensor open for 1 s in mid-window stores a large count with OVF low.
     - serious
     - OVF is also set when COUNT exceeds 2^(N+10).
     - Icarus case ckm_stopped_10ms.
   * - DR24
     - An open sensor leaves X near 1.04 V at fast; a kick at EN puts X 0.35 V above VDD.
     - serious
     - B is held low after EN until Y has signalled X below the threshold once.
     - settle bench, row open_start (X above VDD when EN rises with the sensor open, from X at
       VDD and after a run), sign-off run of commit 0503c38: -0.000 V typ, 0.000 V slow, -0.000 V fast (schematic).
   * - RV1
     - The slices fought on Y under mismatch: four whole comparators with strong outputs trip 12 to
       40 mV apart and drive Y both ways, so the current row fails on real chips.
     - serious
     - Revision 4: the slices are joined at their current-limited output Z and the restoring taper
       sits in the chain, after the join.
     - crossbar bench, DC sweep of X with four slices on, plain ngspice at typ with the kit's
       mismatch models, seeds 1 to 8: slice supply peak 14.90 uA nominal and 14.98 to 15.16 uA
       over the eight samples, against 30.6 uA and 126 to 133 uA for the first cut. current bench,
       same seeds: 18.71 to 19.13 uA, 18.97 uA nominal (schematic). README, Results.
   * - RV2
     - The window rows took their expected count from the clocks of the run they checked, so they
       could not fail.
     - serious
     - whole and whole10k also run each oscillator alone in the same deck, at the same corner and
       mismatch draw, and take 4·T_meas/T_ref (256·T_meas/T_ref) from those block periods; the
       same-run figure stays printed.
     - window_first, window_second, main_typical in the sign-off run of commit 0503c38.
   * - RV3
     - Each oscillator edge cost about 300 time points and a 50 ns step stopped with 'timestep too
       small'; the 20 mismatch samples took about 28,000 CPU seconds.
     - serious for CI
     - The joined slices halve the slice's devices; steps held to 5 ns, where a 10 ns step had
       stopped at Z's crossing of the taper; chgtol 1e-16 within 40 ppm of trtol=1 at typ and slow;
       no skipped periods after the reset synchroniser (period 3 on within 0.017 %). Cause of the
       Newton failure: one attempt over a long step runs off to NaN, and every shorter retry starts
       from that iterate, since the kit's PSP103 is an OSDI model that ngspice evaluates at the last
       iterate and that has no voltage limiting (failure notes, "Timestep too small where Z crosses
       the taper").
     - CPU table in the README, sign-off run of commit 0503c38; pending row ci-time holds what stays over the
       target.
   * - RV4
     - ratio_one_slice at slow below 97 (96.94).
     - minor
     - Not met: with the slices joined one slice charges all of Z, so its delay at slow grew from
       5.2 to 7.6 ns. Three attempts are in the failure notes ("One slice slower on the joined node").
     - ratio bench, sign-off run of commit 0503c38; pending row ratio_one_slice.
   * - RV5
     - 25 mA supply peaks from the A and B drivers' sub-nanosecond edges, with no decoupling stated.
     - minor
     - The peak current, the charge per edge and the decoupling the IP needs are stated; the kick
       edge stays as fast as it is, since the slow corner's period offset has no room.
     - peak bench at typ, slow and fast (README, Supply and decoupling).
   * - RV6
     - rhigh warns 'V(i1,c) greater than vmax' at fast.
     - minor
     - Only Newton iterates of the 2 MOhm operating points crossed r3_cmc's default vmax; the ratio
       bench now starts from a supply ramp and gives no warning.
     - ratio bench at fast; failure notes, "rhigh vmax warnings at fast".
   * - RV7
     - Sizing comments off the kit, the open-sensor start judged by no row, a fixed noise band, an
       unused measurement module, the ratio bench's operating point from the transient fallback.
     - minor
     - Comments from runs (Ru 83.9 kOhm, header 12.7 and footer 8.6 kOhm in triode at tt, input
       NMOS 6.9 times L = 0.13 um at slow); row open_start; the jitter bench integrates from each
       corner's own 1/T; the module removed; the ratio bench ramps its supply.
     - open_start and jitter rows, sign-off run of commit 0503c38.
   * - RV8
     - Found on the way: the jitter deck's noise analyses at slow ran on an operating point that
       ngspice's transient fallback had solved with the supply at 0 V (0.0491 % reported, row met);
       before that the deck's DC sweep of the threshold had no operating point at slow.
     - serious
     - The threshold comes from the transient, where the replica's X ramps through it; the
       oscillator has a supply of its own, 0 V at DC and ramped in the transient, so every operating
       point of the deck converges at full supply; the deck prints X of the noise operating point and
       gives no noise figure when it is more than 10 mV off the threshold.
     - jitter row, sign-off run of commit 0503c38: 0.0321 % typ, 0.0259 % slow, noise operating point within 0.2 mV (slow) and 1.3 mV (typ) of the threshold; failure notes, "Jitter at slow computed
       with the supply at 0 V".
   * - RV9
     - The pin dummy on the reference X is a cap_cmim and tracks the capacitor corners; the SX pin's
       1 pF (pad, ESD and routing) does not. At the cap corners that alone moves the test-mode time
       constants R_string·C_meas/(4·R_ref·C_ref) by -0.46 % (slow) and +0.48 % (fast), nearly all of
       the ±0.5 % that the array's row allows; the code moves by about 0.27 of it.
     - minor
     - None in this revision: the two X wirings are matched within 2 fF, so the row holds at every
       corner. A pin dummy that tracks the pad (a dummy pad with its ESD structure) would remove it.
     - array bench, row time_constant of signoff/benzol_array.toml, `signoff run` of commit b91797f,
       extracted: -0.03 % typ, -0.45 % slow, +0.49 % fast; `signoff sim ... --schematic` of the
       same bench: -0.03, -0.46, +0.48.
   * - RV10
     - Runt clock edges from about 20 MOhm up at fast: Z sat at the taper's threshold with X moving
       about 1 mV/us, and the chain's own kick-back (the B driver's gate-drain charge through C2
       before the kick, and with one slice the kick's feedthrough in the slices) turned the taper
       back, so CKM fell, rose and fell again and the window closed early.
     - serious
     - Architecture revision 5: after each edge of Y, q1 is driven to Y's new level until a slow
       copy of Y catches up, 4 to 10 ns later, so the decision cannot turn back while the
       kick-back lasts. The hold has no static state, so it leaves the threshold where it was. A
       Schmitt trigger was tried first and stopped the transient (failure notes, "Schmitt
       trigger on the chain stopped the transient").
     - runt bench, rows runt_edges and runt_margin (hold over the time the kick-back lasts at Z) at
       every corner, four slices and one, sensor slopes of 10 to 100 MOhm; planted fault
       chain_no_hold (2 and 4 extra clock crossings at fast). Sign-off run of commit 1b572ed: no extra
       crossing, margin 18.0 typ, 12.2 slow, 23.4 fast (extracted array).
   * - RV11
     - The IP drew 21.7 uA at 1 MOhm and typical: 19.07 uA in the core and 2.65 uA in the routed
       logic (3.18 uW), whose 92 flip-flops all ran on CKR at 408 kHz; the current row read met
       because its bench leaves the logic out.
     - serious
     - Architecture revision 6: only 14 flip-flops see every CKR edge (reset stages, the start, end
       and mode synchronisers, the counter's first four bits, two enables); the counter's upper
       bits, READY and the alive samplers run on a clock gated from CKR that ticks every 16
       periods, the window events and results on one that ticks a few times a window, each AND
       gate's enable changing on the falling edge. The clock tree has no latency balancing.
     - flow bench: logic_current row (0.5 uA, the architecture's budget, not met: best 0.82 uA,
       three attempts in the failure notes, "Logic current over its budget: three attempts") and
       the goal ip_current_ua, the core's current row and the logic's together, at most 20 uA.
       Plain flow runs of commit 73e9db8: 0.98 uW, 0.82 uA, 19.89 uA with the core.
   * - RV12
     - TM raised in mid-window at 1 MOhm, N = 4, typical, with conversions back to back: COUNT
       123 between the clean 186 (TM low) and 63 (TM high), with DVALID high.
     - serious
     - A change of TM or SL inside a window voids it. The CKM side ends the window with an end
       marked void once its agreed settings differ from the window's; the CKR side compares the
       live pins with the window's settings through two flip-flops and keeps a sticky mismatch
       from the window's start. A void window is acknowledged with no store and no DONE.
     - logic bench: settings_1m_n0/n2/n4, settings_10k_n0/n2/n4 (TM and SL changed in mid-window
       and 0.5 to 3.5 periods before the last edge), sl_at_window_start_10k and _21k; RTL and
       model in Icarus: the same case gives 186, 186, then 63 with DVALID low and 63 with DVALID
       high. On transistors, host bench (`signoff sim signoff/benzol.toml host --corner typ` of
       commit b4a0938, schematic blocks with the array extracted, read on DONE's raw time points):
       10 kOhm, N = 4, SL flipped from 111 to 000 at 75.63 us while conversions ran back to back;
       results came every 12.26 us before, the window holding the flip gave none, the next came
       22.07 us after the last with DVALID low and the rest every 12.26 us with DVALID high, COUNT 2
       throughout (16·T_meas/T_ref = 1.9).
   * - RV13
     - SL = 000 at 10 kOhm, N = 13, typical: code 3.35 % above the ideal ratio, with the one-slice
       delay law borrowing the four-slice slope coefficient; the model bench hard-wired SL = 111.
     - serious
     - The one-slice law is fitted to its own block runs at 10 kOhm and 20 kOhm at each corner,
       and two and three slices take shares of 1/3 and 1/9 of it. The model bench prints the
       one-slice monotonicity, linearity, 50 MOhm error and step beside the four-slice ones.
       The one-slice delay itself (8.4 ns at slow at the 10 kOhm slope) is not repaired.
     - model bench rows model_monotonic_one, model_linearity_one, model_50m_one and
       model_step_one at every corner. model_linearity_one is not met at typ (3.15 %) and slow
       (6.39 %), on the pending list; the datasheet states the range in which one slice meets 3 %
       (from 10.4 kOhm at typ, 21.4 kOhm at slow, to 10 MOhm).
   * - RV14
     - The sensor open for 1 s in mid-window at 1 MOhm, N = 10, typical: COUNT 419,662 with OVF low
       and DVALID high (read as about 35 MOhm), since 2^(N+10) reaches the counter's end from
       N = 10 and a shorter stall passes at every N.
     - serious
     - A stalled period sets OVF at every N: three alive toggles from CKM, sampled every 16
       reference periods, and a stall when none has changed between two changes of the counter's
       bit 11, about 2,048 to 4,096 reference periods, over twice the 943 of 50 MOhm at fast.
     - logic bench: stall_mid_window_n10 and _n15, stall_last_period_n9 and _n10 (OVF set), and
       the steady cases steady_meas_943_ref_n10, steady_10k_n15 and the exact ratios of P4 (OVF
       never set). RTL and model in Icarus: the review's case gives COUNT 419,661 with OVF high and
       DVALID low.
   * - RV15
     - 3 pF from SD to SX at typical: the period falls by 21.4 % at 1 MOhm and 20.6 % at 10 kOhm,
       since A's edge couples through it against the kick.
     - moderate
     - None in the circuit: the gain error is nearly constant over the range and the baseline
       ratio cancels it. The model takes Cs (k' = (k·Ctot - Cs)/(Ctot + Cs), Ctot' = Ctot + Cs)
       and the datasheet gives the sensitivity and the condition.
     - sensor_cap bench at typ (recorded, `signoff sim signoff/benzol.toml sensor_cap --corner
       typ` of commit 1513262): 290.604, 272.846 and 230.925 ns at 10 kOhm and 28.486, 26.670
       and 22.389 us at 1 MOhm for 0, 1 and 3 pF, -6.9 and -7.1 % per pF over 3 pF; the model
       gives the same within 0.09 % and 0.16 %.
   * - P1
     - 1 MOhm, N = 2, typical, TM raised 1.5 periods after the window opens: the CKM side's agreed
       value comes after the window's end, so COUNT is about 27 against 46 clean, with DVALID high.
     - serious
     - The CKR side's sampled and sticky mismatch of the live TM and SL (RV12), read on the same
       edges as the end toggle.
     - logic bench: settings_1m_n0/n2 and settings_10k_n0/n2/n4; the planted fault
       logic_mode_sticky_dropped, which drops the CKR side's check, fails the logic_bench row
       (six settings cases fail with it).
   * - P2
     - A restart sent as a second start toggle is missed when no reference edge falls between the
       two (10 kOhm, N = 8); sent as a plain end, the CKR side stores the stub.
     - serious
     - An end marked void: the void level is set a CKM period before the end toggle and held until
       the acknowledge, and a void end is acknowledged with no store and no DONE.
     - logic bench: settings_10k_n0/n2/n4 and sl_at_window_start_10k (every stored result a clean
       count of one setting, no lock-up).
   * - P3
     - A ripple counter loaded during its ripple, or cleared before its load, tears PREV; the
       ripple stage's clock and capture flip-flops were unclocked and unconstrained in OpenSTA.
     - serious
     - The counter stays synchronous: its upper stages run on CKR through a clock gate, so every
       capture and clear is an ordinary CKR path. Every clock is declared, and the flow bench
       counts unclocked and unconstrained endpoints at slow and fast.
     - flow bench: rows flow_unclocked and flow_unconstrained (0 in plain flow runs of commit
       73e9db8), flow_setup_slack and flow_hold_slack at slow and fast; the logic bench's cases on
       the routed netlist.
   * - P4
     - A per-period alive toggle flips four times between CKR samples at T_meas = T_ref/4 (21.3
       kOhm, typical), so N = 14 reads a steady sensor as stalled.
     - moderate
     - Three alive toggles (every 1, 16 and 512 periods), each level at least 16 reference periods
       long for some toggle over the whole range, sampled every 16.
     - logic bench: steady_ref_4_meas_n14/_n15, steady_ref_2_meas_n14/_n15, steady_meas_4_ref_n14
       and steady_meas_2_ref_n14, each at its exact ratio (within 0.2 ppm), OVF never set; a copy
       of the logic with the per-period toggle alone failed two of them.
