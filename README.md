# benzol-count

benzol-count is a resistance-to-digital converter hard IP on IHP SG13G2. It turns a metal-oxide gas sensor of 10 kOhm to 50 MOhm into a count, draws about 20 uA from 1.2 V and has a test mode that reads an on-chip resistor with no sensor on the pin.

Two relaxation oscillators of the same design run side by side. The measurement oscillator charges its timing capacitor through the sensor, the reference oscillator an equal capacitor through an on-chip rhigh resistor R_ref. The conversion logic counts reference cycles during a window of 2^N measurement periods, so the code is 2^N·T_meas/T_ref, close to 2^N·R_sens/R_ref and free of the supply and of the capacitor value.

```
 sensor SD/SX --> benzol_oscm: C1, C2 (kick on B), 4 slices on X, chain --CKM--+
   test string 4 x Ru <-- hv driver (TM)                                     |
                                                                             +--> benzol_ctrl --> COUNT, PREV, DIFF, NC,
 R_ref 2x2 Ru <-- 4 hv drivers --> benzol_oscr: same, 4 slices always on --CKR--+                  DONE, OVF, DVALID
```

## Status

This is a first cut on transistors. Every block exists as a hand-written SPICE subcircuit on the kit's devices, the conversion logic runs beside them in ngspice through d_cosim and Icarus, and the benches of the specification's rows are written. In the sign-off run of commit 1326afd every transistor row is met at every corner it names, the test-mode code over 20 mismatch samples included, except the project's own one-slice ratio at slow (96.94 against 97) and the stretch row of the one-slice current. `signoff/pending` lists every row that is not met, with its state, and every part not built yet: the model, the logic bench, the flow, the watchdog and the drawn core. A whole sign-off run takes about 86 minutes on 8 cores, far over the 30 minutes set for CI: the 20 test-mode mismatch samples alone, each a full conversion of about 410 us, take about 28,000 CPU seconds at the tolerances that hold the periods at every corner (doc/failures.md, "Converter decks too slow for CI").

## Results

Every figure is from the schematic: transistors with estimated wire loads, no layout. Unless a row says otherwise, each comes from the sign-off run of commit 1326afd made by `.ci/run` on a clean clone (8 cores, 86 minutes for the rows; the clone sat outside the project's folder, so the lock was not compared); other rows name their run: `signoff sim signoff/benzol.toml BENCH --corner CORNER`, or `make sim`. Figures of the last whole `signoff run` are in `build/signoff/benzol/report.json` and `spec/table.md` beside it after `.ci/run`.

| Figure | Value | Run | Limit |
|---|---|---|---|
| Period ratio T(2 MOhm)/T(20 kOhm), four slices | 98.40 typ, 97.06 slow, 98.72 fast | ratio | 97 to 103 |
| Period ratio, one slice | 98.32 typ, 96.94 slow (not met), 98.67 fast | ratio | 97 to 103 (own row) |
| Period offset at 20 kOhm | 9.2 ns typ, 18.8 ns slow, 6.6 ns fast | ratio | |
| T_meas(1 MOhm)/T_ref | 11.60 typ, 7.96 slow, 18.49 fast | ratio | at least 6 |
| T_meas(1 MOhm), T_ref | 28.28 us, 2.439 us typ | ratio | |
| Settling from EN, measurement | 0.00028 % typ, 0.00104 % slow, 0.00026 % fast | settle | at most 1 % |
| Settling from EN, reference | 0.00041 % typ, 0.00017 % slow, 0.00048 % fast | settle | at most 1 % |
| Highest X at EN with SX open | 0.83 V fast (X started there) | settle, signoff sim of an earlier commit, charge tolerance 1e-16 | below VDD |
| Jitter estimate at 1 MOhm | 0.0112 % typ, 0.0097 % slow | jitter | at most 0.1 % (stretch 0.05 %) |
| Window error, N = 2 at 1 MOhm (COUNT - 4·T_meas/T_ref) | -0.39 typ (46 against 46.39), -0.83 slow, +0.05 fast | whole | -1 to 1 |
| Window error, N = 2 at 1.1 MOhm | -0.03 typ, -0.01 slow, -0.34 fast | whole | -1 to 1 |
| PREV holds the first COUNT after the second window | yes at every corner | whole | yes |
| COUNT at 10 kOhm, N = 8, and 256·T_meas/T_ref | 30 and 30.48 (error -0.48) | whole10k, typ | error -1 to 1 |
| Test-mode code, N = 5 | 127 typ, 127 slow, 128 fast (T_meas/T_ref = 3.986, 3.974, 3.991) | testmode | 125.44 to 130.56 |
| Test-mode code, 20 mismatch samples at typ | 127 in 18 samples, 128 in 2; 32·T_meas/T_ref from 127.13 to 128.16, standard deviation 0.24 | testmode | 125.44 to 130.56 |
| Interface current at 1 MOhm, all slices | 19.23 uA | current, typ | at most 20 uA |
| Interface current at 1 MOhm, one slice | 16.19 uA (stretch row, not met) | current, typ | at most 8 uA |
| Code at 1 MOhm, N = 2, and 4·T_meas/T_ref | 46 and 46.39 | `make sim CORNER=tt RSENS=1e6`, commit 11850d0 | |
| 50 MOhm period shift from the current into X | -0.77 % fast, -0.12 % typ | leak, signoff sim of an earlier commit, charge tolerance 1e-16 | 2.5 % budget |
| hv driver Ron high / low | 4.75 / 3.68 kOhm slow | hvdrv, signoff sim of an earlier commit, charge tolerance 1e-16 | 6 kOhm |
| hv driver off current | 0.135 nA fast | hvdrv, signoff sim of an earlier commit, charge tolerance 1e-16 | 0.3 nA |
| Slice delay at the 10 kOhm slope, one / four slices | 2.17 / 2.11 ns | slice, typ, signoff sim of an earlier commit, charge tolerance 1e-16 | |
| Chain delay Y to A / Y to B | 0.67 / 0.89 ns slow | chain, signoff sim of an earlier commit, charge tolerance 1e-16 | |
| A driver Ron low / high | 31.6 / 27.3 Ohm slow | chain, signoff sim of an earlier commit, charge tolerance 1e-16 | 40 Ohm |

The current bench gives each slice about 1.0 uA (all slices against one). The rest of the one-slice figure was not split between the two oscillators.

## Blocks

| Block | File | Contents |
|---|---|---|
| benzol_slice | spice/benzol_slice.sp | Input pair on X between header and footer, restoring taper, output gate to Y |
| benzol_chain | spice/benzol_chain.sp | Restoring chain, A and B drivers gated by EN, B hold after EN, clock buffer |
| benzol_hvdrv | spice/benzol_hvdrv.sp | Tri-state driver unit, sg13_hv devices on its output |
| benzol_oscm | spice/benzol_oscm.sp | Measurement oscillator: four slices, chain, C1, C2, test string and its driver |
| benzol_oscr | spice/benzol_oscr.sp | Reference oscillator: four slices always on, chain, C1, C2, pin dummy, R_ref and four drivers |
| benzol_core | spice/benzol_core.sp | Both oscillators |
| benzol_ctrl | rtl/benzol_ctrl.sv | Window control, counter and result registers (SystemVerilog) |

## Ports

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| SX | analog | Sensor node X; 1 pF pin load assumed |
| SD | analog | Sensor drive A |
| TM | in | Test mode, static during a conversion |
| SL[2:0] | in | Slices 1 to 3 of the measurement threshold, static during a conversion |
| RST_N | in | Asynchronous reset, low active; clears every register |
| START | in | High runs back-to-back conversions; low stops both oscillators and aborts the window |
| N[3:0] | in | Window of 2^N measurement periods, taken at each window start |
| COUNT[19:0] | out | Reference cycles in the last window, saturating at 2^20 - 1 |
| PREV[19:0] | out | Count of the window before |
| DIFF[20:0] | out | COUNT minus PREV, two's complement |
| NC[3:0] | out | N with which COUNT was taken |
| DONE | out | Toggles when COUNT, NC and DIFF are updated |
| OVF | out | COUNT saturated or above 2^(N+10) |
| DVALID | out | DIFF valid: same run, same N, TM and SL, neither count with OVF |

The test-mode code moves by about 1.3 % per pF at SX, so SX stays uncontacted in test mode. The watchdog for a stopped measurement clock is not in the logic yet.

## Set-up, tests and runs

    python3 -m pip install pytest numpy scipy
    make check

`make check` is the test command that CI runs: it builds the logic for Icarus and runs the pytest tests (measurement code, jitter arithmetic, and the Icarus test of the logic's handshake at the clock ratios of 10 kOhm, 1 MOhm and 50 MOhm).

    make sim CORNER=tt RSENS=1e6        # the converter on transistors; prints code, expected count and run folder
    make testmode CORNER=ff             # TM high, N = 5
    make tables                         # device and inverter tables, then every size with its reason

The tools come with the machine: ngspice 45, Icarus Verilog, Yosys and the IHP SG13G2 kit under PDK_ROOT.

## Sign-off

The project needs the `signoff` command, installed on the machine. CI runs `signoff run` on each configuration in `signoff/` after `make check`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the pending list, `signoff/pending`, which CI prints.

One circuit fault is planted: `tests/faults/a_driver_unsized.patch`, a deliberate test bug that leaves the A driver's NMOS unsized, 0.3 um wide instead of 24 um. signoff applies it to a copy and expects the period_ratio row to fail.

## Benches

The benches are plain ngspice decks in `benches/`. The sensor is an ideal resistor with 1 pF from each pin to ground, in test mode too. Static pins are driven through 1 kOhm with 1 ns edges, and the logic runs in ngspice through d_cosim with Icarus (`benches/logic.inc`). The converter benches take T_meas and T_ref from the two oscillators' clocks in the same run, over the periods around each window, so that a mismatch sample is compared with its own periods; they ramp the supply and the static pins from 0 V over 1 us, so that the operating point is the one at 0 V, and keep ngspice's trtol at its default of 7, which ngspice otherwise cuts to 1 for the logic's XSPICE devices. Every run uses the sign-off options (reltol=1e-4, Gear integration, a charge tolerance of 1e-17 C) and a step limit of 10 ns or less: with the default charge tolerance, a looser reltol or a longer step, runs stop with 'timestep too small' (doc/failures.md, "Timestep too small at the crossing" and "Converter decks too slow for CI").
