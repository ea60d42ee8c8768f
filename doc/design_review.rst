Design review
=============

The plan of benzol-count went through two review rounds before any circuit was drawn. The table keeps
every serious finding with its failing case, the fix now in the design, and the bench, row or recorded
run that shows it. Figures are from the schematic (transistors with estimated wire loads) unless a row
says otherwise. "Not shown yet" names the part that will show it.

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
       -0.77 % (schematic). The model_50m row is not shown yet (model).
   * - DR2
     - The first window opens before the reference domain leaves reset: 10 kOhm, N = 8 loses one or two
       reference edges.
     - serious
     - The reference domain raises READY after 8 of its periods; the first window waits for it.
     - Icarus case 10k_n8. whole10k bench at typical, sign-off run of commit 1326afd: COUNT 30 with
       N = 8 against 256·T_meas/T_ref = 30.48, main_typical -0.48 (schematic).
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
     - ratio bench: 20 kOhm offset 9.2 ns at typical and 18.8 ns at slow; period_ratio 98.40 at
       typical, 98.73 at fast and 97.06 at slow (schematic).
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
     - Not shown yet: the watchdog comes with the next logic step (pending row watchdog).
   * - DR7
     - The test-mode code moves 1.3 % per pF at SX: a 3 pF fixture gives +3.9 %.
     - serious
     - Every bench keeps the 1 pF pin load that the reference's dummy replicates; the datasheet states
       the sensitivity and that SX stays uncontacted in test mode.
     - testmode bench with 1 pF at each pin; the recorded runs at 0.5 pF and 1.5 pF are not made yet.
   * - DR8
     - N sampled as four unsynchronised bits: a change from 7 to 8 reads 15.
     - serious
     - Two flops per bit; N is taken only when two successive samples agree.
     - Icarus case n_change_after_done (a change near a window start); the logic bench is not written
       yet.
   * - DR9
     - A count of 1.56 M at 50 MOhm, N = 11 wraps to 0.51 M and looks valid.
     - serious
     - The counter saturates at 2^20 - 1 and OVF marks it.
     - RTL saturation; the bench case comes with the watchdog (not shown yet).
   * - DR10
     - The test-mode budget missed the driver's Ron, the slice inputs and the pin dummy at the cap
       corners.
     - serious
     - hv driver units matched between the string and R_ref, four always-on slice inputs on both X
       nodes, the pin load kept in the bench.
     - testmode bench, sign-off run of commit 1326afd: code 127 at typical and slow, 128 at fast
       (T_meas/T_ref = 3.986, 3.974, 3.991); over 20 mismatch samples at typical, 127 or 128, with
       32·T_meas/T_ref from 127.13 to 128.16 (schematic).
   * - DR11
     - The N = 6 step row had no quantisation margin at slow (first count 417).
     - serious
     - R_ref = 85 kOhm, so T_meas(1 MOhm)/T_ref >= 8 at slow.
     - ratio bench: T_meas(1 MOhm)/T_ref = 11.6 at typical, 7.96 at slow and 18.5 at fast, so the
       N = 6 step counts about 510 at slow (schematic); model_step is not shown yet (model).
   * - DR15
     - Input transmission gates pass a mid-rail level with tens of kOhm at slow, and the load on X
       changes with SL.
     - serious
     - Slice inputs are always on X; a slice is powered by header and footer and joined at its output.
     - ratio bench: period_ratio 98.40, 98.73 and 97.06 and ratio_one_slice 98.32, 98.67 and 96.94
       at typical, fast and slow (schematic); one slice at slow is open.
   * - DR16
     - The resistors' distributed capacitance differs between the oscillators in test mode (about 0.5 %).
     - serious
     - R_ref is four Ru in 2x2 series-parallel, with the same C/3 and C/6 as the string.
     - The rhigh AC run: one Ru unit carries 58.8 fF to substrate in ngspice, against 58.5 fF from
       its area, lumped half at each end. testmode bench: T_meas/T_ref = 3.974 to 3.991 over the
       three corners, against 4 (schematic, sign-off run of commit 1326afd).
   * - DR17
     - The test-mode driver and any lv switch on X leak tens of nA at ff, 105 °C, more than a 50 MOhm
       sensor supplies.
     - serious
     - No switch on X; the string's driver and the reference's four drivers are sg13_hv tri-state units.
     - The leak bench at fast: hv driver off current 0.135 nA, period shift -0.77 % at 50 MOhm
       (schematic); the model_50m row is not shown yet.
   * - DR18
     - After a time-out the late window end either stores a wrong count or is never acknowledged.
     - serious
     - The late end is acknowledged without storing or toggling DONE.
     - Not shown yet: comes with the watchdog (pending rows watchdog and logic).
   * - DR19
     - The host cannot tell which N a count used after changing N right after DONE.
     - serious
     - NC carries each count's N; TM and SL travel with it; DVALID needs the same N, TM and SL.
     - Icarus case n_change_after_done.
   * - DR20
     - Thin-oxide gates on X tunnel: 8 µm² of NMOS gate draws 22 nA at fast.
     - serious
     - A small input pair in each slice, its current set by long header and footer devices.
     - The leak bench at fast, which includes the four slices' gate current; model_50m not shown yet.
   * - DR21
     - One current-limited slice is too slow at 20 kOhm (ratio 95.2 at slow).
     - serious
     - A second small inverter inside each slice keeps the slow node off the shared Y.
     - ratio bench, ratio_one_slice (the project's own row): 98.32 at typical and 98.67 at fast, met;
       96.94 at slow, below 97 (schematic). The slow corner is open.
   * - DR22
     - The reference's comparator delay does not cancel in test mode (code 126.4 at fast with one
       reference slice).
     - serious
     - The reference has four slices, always on.
     - testmode bench, sign-off run of commit 1326afd: code 127 at typical and slow and 128 at fast
       (schematic).
   * - DR23
     - A sensor open for 1 s in mid-window stores a large count with OVF low.
     - serious
     - OVF is also set when COUNT exceeds 2^(N+10).
     - Icarus case ckm_stopped_10ms.
   * - DR24
     - An open sensor leaves X near 1.04 V at fast; a kick at EN puts X 0.35 V above VDD.
     - serious
     - B is held low after EN until Y has signalled X below the threshold once.
     - settle bench, open-sensor start at fast: X starts at 0.79 V and is never kicked above it
       (schematic).
