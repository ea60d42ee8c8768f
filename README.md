# benzol-count

benzol-count is a resistance-to-digital converter hard IP on IHP SG13G2. It turns a metal-oxide gas sensor of 10 kOhm to 50 MOhm into a count, draws about 20 uA from 1.2 V and has a test mode that reads an on-chip resistor with no sensor on the pin.

Two relaxation oscillators of the same design run side by side. The measurement oscillator charges its timing capacitor through the sensor, the reference oscillator an equal capacitor through an on-chip rhigh resistor R_ref. The conversion logic counts reference cycles during a window of 2^N measurement periods, so the code is 2^N·T_meas/T_ref, close to 2^N·R_sens/R_ref and free of the supply and of the capacitor value.

```
 sensor SD/SX --> benzol_oscm: C1, C2 (kick on B), 4 slices on X joined at Z, chain --CKM--+
   test string 4 x Ru <-- hv driver (TM)                                                 |
                                                                                         +--> benzol_ctrl --> COUNT, PREV, DIFF, NC,
 R_ref 2x2 Ru <-- 4 hv drivers --> benzol_oscr: same, 4 slices always on --------CKR--+                  DONE, OVF, DVALID
```

The threshold of each oscillator is four unit slices. A slice is a small inverter on X between a long header and footer that limit its current; the four outputs are joined at the node Z, where every slice's current is already limited, so the slices trip at the average of their thresholds instead of driving each other. The restoring taper that turns Z into clean edges sits in the chain, after the join. After each edge the chain holds its decision for 4 to 10 ns: with a sensor of tens of MOhm, X moves only about 1 mV/us at the threshold, and the chain's own kick-back would otherwise turn the taper back and give the logic an extra clock edge. SL[2:0] power slices 1 to 3 of the measurement oscillator; the reference has all four on.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the operating conditions and every figure of the specification at each corner with its view and run; `make datasheet` rebuilds it and its plots from the last whole sign-off run.

## Results

Worst figure of each row of the specification over its corners, from the sign-off run of commit b4a0938 (`.ci/run` on a clean clone with an empty HOME, rc 0, 85 minutes on 8 cores, 40 of them beside a one-core design run). The run ended SIGNOFF OPEN for benzol, whose three failures are on the pending list (the one-slice ratio at slow, the one-slice model linearity at typ and slow, and the logic's own current budget), and SIGNOFF PASS for benzol_array; all six planted faults were caught. Transistor rows simulate the schematic blocks with the drawn array extracted; the model rows run the real-number model fitted to block runs of the same run; the flow rows come from the stock OpenROAD flow on the routed logic.

| Row | Worst (corner) | Limit | View | Status |
|---|---|---|---|---|
| Period ratio T(2 MOhm)/T(20 kOhm), transistors | 97.619 (slow) | at least 97, at most 103 | schematic, array extracted | met |
| T_meas(1 MOhm)/T_ref, transistors | 7.9671 (slow) | at least 6 | schematic, array extracted | met |
| N=2 count at 1 MOhm minus 4*T_meas/T_ref | -0.46248 (typ) | at least -1, at most 1 | schematic, array extracted | met |
| N=2 count at 1.1 MOhm minus 4*T_meas/T_ref | -0.48151 (fast) | at least -1, at most 1 | schematic, array extracted | met |
| Register holds the first count after the second window (1 = yes) | 1 (typ) | at least 1 | schematic, array extracted | met |
| N=8 count at 10 kOhm minus 256*T_meas/T_ref | -0.33236 (typ) | at least -1, at most 1 | schematic, array extracted | met |
| N=5 test-mode code, within 2% of 128 | 127 (slow) | at least 125.44, at most 130.56 | schematic, array extracted | met |
| N=5 test-mode code over 20 fixed-seed mismatch samples | 127 (typ sample 1) | at least 125.44, at most 130.56 | schematic, array extracted | met |
| Interface current at 1 MOhm, all slices on, sensor current excluded | 19.068 uA (typ) | at most 20 | schematic, array extracted | met |
| Interface current at 1 MOhm, one slice on (stretch) | 16.137 uA (typ) | at most 8 | schematic, array extracted | missed (stretch) |
| Period jitter at 1 MOhm from interface noise, .noise estimate | 0.03365 % (typ) | at most 0.1 | schematic, array extracted | met |
| Period jitter at 1 MOhm (stretch) | 0.03365 % (typ) | at most 0.05 | schematic, array extracted | met (stretch) |
| Measurement oscillator: worst error of period 5 onwards, 10 kOhm and 1 MOhm | 0.00055477 % (slow) | at most 1 | schematic, array extracted | met |
| Reference oscillator: worst error of period 5 onwards | 0.00047992 % (fast) | at most 1 | schematic, array extracted | met |
| Model against transistors, measurement period at 1 MOhm | 0.04873 % (slow) | at most 2 | model | met |
| Code monotonic from 10 kOhm to 50 MOhm (1 = yes) | 1 (typ) | at least 1 | model | met |
| Worst code error against the ideal ratio, 10 kOhm to 10 MOhm | 2.312 % (slow) | at most 3 | model | met |
| Code error against the ideal ratio at 50 MOhm | 1.921 % (fast) | at most 5 | model | met |
| Cancelled difference over baseline, 1 MOhm to 1.1 MOhm at N = 6 | 0.10216 (slow) | at least 0.095, at most 0.105 | model | met |
| Self-checking logic bench around the model, failures | 0 | at most 0 | RTL in Icarus | met |
| Outputs unknown after reset in Icarus | 0 | at most 0 | RTL in Icarus | met |
| Routing violations of the stock OpenROAD flow | 0 | at most 0 | flow, routed | met |
| Worst setup slack, slow and fast corners, 5% derate | 196.47 ns (slow) | at least 0 | flow, routed | met |
| Worst hold slack, slow and fast corners, 5% derate | 0.0973 ns (fast) | at least 0 | flow, routed | met |

The current row covers the analog interface. The logic adds 0.82 uA at the same clock rates: 0.983 uW from OpenROAD's report_power on the routed block at typical, with the switching activity of a gate-level run (flow bench of the same run). The IP therefore draws 19.07 + 0.82 = 19.89 uA at 1 MOhm and typical, which the configuration holds to 20 uA as its goal ip_current_ua (met in the same run). Before the logic's revision it drew 21.7 uA.

Rows of the project's own in the same run:

| Row | Worst (corner) | Limit | View | Status |
|---|---|---|---|---|
| Period ratio T(2 MOhm)/T(20 kOhm) with one slice (SL = 000), transistors | 95.35 (slow) | at least 97, at most 103 | schematic, array extracted | missed |
| Highest X above VDD when EN rises with the sensor open | -2e-06 V (slow) | at most 0.1 | schematic, array extracted | met |
| Clock crossings beyond one per threshold crossing, sensor slopes of 10 to 100 MOhm, four slices and one | 0 | at most 0 | schematic, array extracted | met |
| Hold of the chain's decision over the time its kick-back lasts at Z, four slices and one | 12.18 (slow) | at least 2 | schematic, array extracted | met |
| Code monotonic from 10 kOhm to 50 MOhm, one slice (SL = 000) (1 = yes) | 1 (typ) | at least 1 | model | met |
| Worst code error against the ideal ratio, 10 kOhm to 10 MOhm, one slice (SL = 000) | 6.386 % (slow) | at most 3 | model | missed |
| Code error against the ideal ratio at 50 MOhm, one slice (SL = 000) | 1.92 % (fast) | at most 5 | model | met |
| Cancelled difference over baseline, 1 MOhm to 1.1 MOhm at N = 6, one slice (SL = 000) | 0.10094 (typ) | at least 0.095, at most 0.105 | model | met |
| Register and latch pins without a clock, slow and fast corners | 0 | at most 0 | flow, routed | met |
| Timing endpoints without a constraint, slow and fast corners | 0 | at most 0 | flow, routed | met |
| Conversion logic's current at 1 MOhm, routed, typical | 0.8192 uA (typ) | at most 0.5 | flow, routed | missed |

With one slice (SL = 000) the model meets the linearity row's 3 % from 10.4 kOhm at typ, from 21.4 kOhm at slow and from 10 kOhm at fast, up to 10 MOhm; below that the chain's slower one-slice decision puts the code high (3.15 % at 10 kOhm at typ, 6.39 % at slow). Its monotonicity, 50 MOhm error (1.92 % at fast) and step (0.0996 to 0.1009) are met at every corner (model bench of the same run).

## Status

This is the first cut on transistors after its review, with the core's matched array drawn, the chain's decision held against its own kick-back (review row RV10), and the conversion logic revised after the fifth review (RV11 to RV15): a settings change voids its window, a stalled period sets OVF at every N, and the logic runs mostly on clocks gated from CKR, so that the IP with its logic stays within 20 uA. Every block is a hand-written SPICE subcircuit on the kit's devices, and the conversion logic runs beside them in ngspice through d_cosim and Icarus. benzol_array, the capacitors and resistors of both oscillators, is drawn, DRC clean and matched by LVS, and every bench simulates its extraction; the other blocks are still schematic. A self-checking logic bench of 32 cases and a reset test run the logic around the real-number model of both oscillators, whose figures (with one slice and with a capacitance across the sensor) come from block runs at each corner in the same sign-off run. The flow bench routes the logic with no violation, times it at the slow and fast corners with a 5 % derate, holds its unclocked and unconstrained endpoints at zero, runs the logic bench again on the routed netlist and takes the logic's power. `signoff/pending` lists every row that is not met, with its state: the one-slice ratio at slow and the one-slice model linearity at typ and slow (the one-slice delay), the logic's own budget of 0.5 uA (0.82 uA), each with three attempts recorded; and every part not built yet: the slices, chains, drivers and assembly of the drawn core, and a whole run that is still over its CPU target.

## Design figures

Figures marked 1b572ed come from the sign-off run of that commit (`.ci/run` on a clean clone with an empty HOME, 70 minutes on 8 cores with nothing else running), with the chain's hold and the reference's driver as one instance of four units; the model's figures come from block runs of that run on the extracted array. Every transistor figure that it shares with the sign-off run of commit 89da072, before the driver change, came out the same to the printed digit, but for the interface current (19.07 against 19.04 uA). Figures marked 89da072 come from that commit's circuit, whose slices and chain are unchanged since. Other figures marked extracted come from the sign-off run of commit 3b135b9, before the hold, made by `.ci/run` on a clean clone with an empty HOME (8 cores, 93 minutes beside another sign-off run). In it benzol_array is its Magic extraction (capacitance only) and every other block is schematic: transistors with estimated wire loads. Figures marked schematic name their run: the sign-off run of commit 0503c38, before the array was drawn, `signoff sim signoff/benzol.toml BENCH --corner CORNER` of the circuit of that commit, or a plain ngspice run of a bench with the kit's mismatch models. The sign-off run of commit 881fc25, where the passives had moved into benzol_array but were not yet drawn, gave every nominal figure of 0503c38 again to the printed digit (schematic), but for the settling errors at slow, 0.00025 and 0.00026 % against 0.00019 and 0.00017 %; its mismatch samples came out 127 in 8 and 128 in 12, since moving the devices reorders their mismatch draws. Figures of the last whole `signoff run` are in `build/signoff/benzol/report.json` and `spec/table.md` beside it after `.ci/run`.

| Figure | Value | Run, view | Limit |
|---|---|---|---|
| Period ratio T(2 MOhm)/T(20 kOhm), four slices | 98.83 typ, 97.62 slow, 99.11 fast | ratio, 1b572ed, extracted | 97 to 103 |
| Period ratio, one slice | 97.54 typ, 95.35 slow (not met), 97.96 fast | ratio, 1b572ed, extracted | 97 to 103 (own row) |
| Period offset at 20 kOhm | 6.8 ns typ, 15.2 ns slow, 4.6 ns fast | ratio, 1b572ed, extracted | |
| T_meas(1 MOhm)/T_ref | 11.62 typ, 7.97 slow, 18.52 fast | ratio, 1b572ed, extracted | at least 6 |
| Settling from EN, measurement, period 5 on | 0.00023 % typ, 0.00055 % slow, 0.00031 % fast | settle, 1b572ed, extracted | at most 1 % |
| Settling from EN, reference, period 5 on | 0.00027 % typ, 0.00026 % slow, 0.00048 % fast | settle, 1b572ed, extracted | at most 1 % |
| Highest X above VDD when EN rises with SX open | 0.000 V at each corner (X starts at VDD, and no kick follows) | settle, 1b572ed, extracted | at most 0.1 V (own row) |
| Jitter estimate at 1 MOhm | 0.0337 % typ, 0.0274 % slow, 1b572ed, extracted; 0.0429 % fast before the hold, `signoff sim ... jitter --corner fast`, schematic | jitter | at most 0.1 % (stretch 0.05 %) |
| Window error, N = 2 at 1 MOhm (COUNT - 4·T_meas/T_ref of the block runs) | -0.46 typ (46 against 46.46), +0.13 slow (32 against 31.87), -0.08 fast (74 against 74.09) | whole, 1b572ed, extracted | -1 to 1 |
| Window error, N = 2 at 1.1 MOhm | -0.11 typ, -0.05 slow, -0.48 fast | whole, 1b572ed, extracted | -1 to 1 |
| PREV holds the first COUNT after the second window | yes typ, yes slow, yes fast | whole, 1b572ed, extracted | yes |
| COUNT at 10 kOhm, N = 8, against 256·T_meas/T_ref of the block runs | 30 against 30.33 (error -0.33) | whole10k, typ, 1b572ed, extracted | error -1 to 1 |
| Test-mode code, N = 5 | 128 typ, 127 slow, 128 fast (32·T_meas/T_ref = 127.70, 127.28, 127.88) | testmode, 1b572ed, extracted | 125.44 to 130.56 |
| Test-mode code, 20 mismatch samples at typ | 127 in 7, 128 in 13 of 20 samples; 32·T_meas/T_ref from 127.35 to 127.97, standard deviation 0.17 | testmode, 1b572ed, extracted | 125.44 to 130.56 |
| Interface current at 1 MOhm, all slices, logic excluded | 19.07 uA | current, typ, 1b572ed, extracted | at most 20 uA |
| Interface current at 1 MOhm, one slice, logic excluded | 16.14 uA (stretch row, not met) | current, typ, 1b572ed, extracted | at most 8 uA (stretch) |
| Test-mode time constants R_string·C_meas/(4·R_ref·C_ref) - 1, SX's 1 pF pin included | -0.03 % typ, -0.45 % slow, +0.49 % fast (schematic -0.03, -0.46, +0.48) | array, signoff/benzol_array.toml, extracted | -0.5 to 0.5 % (the array's row) |
| C_meas/C_ref and R_string/(4·R_ref) | 0.9997 typ, 0.9955 slow, 1.0049 fast; 1.0000 at each corner | array, extracted | |
| Wiring beyond the devices on xm, xr, bm, br | 200.0, 198.4, 202.0, 202.0 fF | array, extracted | |
| Area of benzol_array | 192.48 x 253.54 um, 48,801 um^2 | layout script; signoff lvs figure | core 0.06 mm^2 (plan) |
| Interface current, all slices, 8 mismatch samples at typ | 18.71 to 19.13 uA (18.97 uA nominal) | plain ngspice of benches/current.sp with the kit's mismatch models, seeds 1 to 8, chgtol 1e-17 and 5 ns steps, schematic | at most 20 uA |
| Slice supply peak, DC sweep of X, four slices on | 14.90 uA nominal; 14.98 to 15.16 uA over 8 mismatch samples (first cut: 30.6 uA and 126 to 133 uA) | plain ngspice of benches/crossbar.sp, typ, seeds 1 to 8, schematic | no hump above nominal |
| Supply current peak, test mode, ideal supply | 25.4 mA typ, 0.44 A/ns | `signoff sim ... peak --corner typ`, schematic | |
| Supply current peak at slow and fast | 16.5 mA and 35.6 mA; 0.22 and 0.68 A/ns | peak, plain ngspice of the first cut's blocks (same drivers), schematic | |
| Charge from VDD per B edge, per A edge | 6.90 and 6.94 pC; 1.86 pC (measurement) and 0.84 pC (reference) at typ; 6.8 to 7.1 pC and 0.8 to 2.0 pC over the corners | peak, typ as above; slow and fast from the first cut's blocks, schematic | |
| On-chip decoupling for a 20 mV / 50 mV droop with both kicks together | 692 / 277 pF | peak, typ, schematic | |
| 50 MOhm period shift from the current into X | -0.84 % fast | `signoff sim ... leak --corner fast`, schematic | 2.5 % budget |
| Slice delay at the 10 kOhm slope, one / four slices, chain included | 4.00 / 1.72 ns typ, 7.89 / 3.69 ns slow (3.87 / 1.57 and 7.63 / 3.46 before the hold) | `signoff sim ... slice --corner typ,slow` of commit 89da072, schematic | |
| Chain delay Y to A / Y to B | 0.53 and 0.48 / 0.59 and 0.77 ns slow (fall and rise) | `signoff sim ... chain --corner slow` of commit 89da072, schematic | |
| A driver Ron low / high, B driver | 31.6 / 27.3 Ohm, 17.9 / 18.0 Ohm slow | `signoff sim ... chain --corner slow` of commit 89da072, schematic | 40 Ohm, 100 Ohm |
| Extra clock crossings, sensor slopes of 10 to 100 MOhm, four slices and one | 0 at each corner (first cut's chain, planted fault chain_no_hold: 2 and 4 at fast) | runt, 1b572ed (the same figures from `signoff sim`), extracted array | 0 (own row) |
| Hold over kick-back time at Z | 18.0 typ, 12.2 slow, 23.4 fast (hold 3.3 to 3.7 ns to d at VDD/2, kick-back 0.15 to 0.30 ns, up to 52 mV) | runt, as above | at least 2 (own row) |
| Runt bench at the ends of the range: 10 kOhm in and out of the window at fast and slow; slow at 105 C; fast at -40 C; fast at 1.08 V | no extra clock crossing; margin 31, 3879 (no kick-back), 20.5, 16.2, 20.3 | `signoff sim ... runt` of commit 89da072 with `--at`, extracted array | |
| Model against transistors, 1 MOhm period (compared, not fitted) | 0.009 % typ, 0.049 % slow, 0.015 % fast | model, 1b572ed, model from block runs on the extracted array | at most 2 % |
| Model code monotonic, N = 10, 200 points from 10 kOhm to 50 MOhm | yes at each corner | model, 1b572ed, model | yes |
| Model worst code error against 2^N·R_sens/R_ref, 10 kOhm to 10 MOhm | 1.31 % typ (N = 13), 2.31 % slow (N = 13), 1.67 % fast (N = 12), each at 10 kOhm | model, 1b572ed, model | at most 3 % |
| Model code error at 50 MOhm | 1.36 % typ (N = 10), 1.63 % slow (N = 11), 1.92 % fast (N = 10) | model, 1b572ed, model | at most 5 % |
| Model step 1 MOhm to 1.1 MOhm, N = 6, DIFF/PREV | 0.0981 typ, 0.1022 slow, 0.0996 fast | model, 1b572ed, model | 0.095 to 0.105 |
| Model figures: Ctot, chain delay at 10 kOhm / 2 MOhm, R_ref | 21.32 pF, 1.93 / 2.57 ns, 85.0 kOhm typ; 23.31 pF, 4.14 / 6.04 ns, 123.6 kOhm slow; 19.32 pF, 1.33 / 1.72 ns, 53.1 kOhm fast | model, 1b572ed, block runs | |
| One-slice delay law: td_0, g, delay at the 10 kOhm slope | 5.41 ns, 0.42 ns per V/us, 4.22 ns typ; 12.08 ns, 1.57, 8.44 ns slow; 3.95 ns, 0.23, 3.16 ns fast (four slices 1.93, 4.14, 1.33 ns at 10 kOhm) | model, b4a0938, block runs | |
| Model with one slice: worst code error 10 kOhm to 10 MOhm, range within 3 % | 3.15 % typ, 6.39 % slow (at 10 kOhm), 2.11 % fast; within 3 % from 10.4 kOhm typ, 21.4 kOhm slow, 10 kOhm fast | model, b4a0938, model | at most 3 % (own row, not met) |
| Period against a capacitance Cs from SD to SX, typ: 0, 1, 3 pF | 10 kOhm 290.60, 272.85, 230.93 ns; 1 MOhm 28.486, 26.670, 22.389 us; -6.9 and -7.1 % per pF over 3 pF; the model within 0.09 % and 0.16 % | `signoff sim signoff/benzol.toml sensor_cap --corner typ` of commit 1513262, extracted array; model with the committed typical figures | |
| Logic bench failures, 32 cases | 0 | logic, b4a0938, RTL and model in Icarus; 0 of 32 also on the routed netlist (flow) | 0 |
| Outputs and registers unknown after reset, four clock orders | 0 (8 outputs, 34 registers) | logic, b4a0938, RTL in Icarus | 0 |
| Logic's current at 1 MOhm, typ, and the IP's | 0.82 uA (0.983 uW); 19.89 uA with the core | flow and current, b4a0938, routed and extracted | 0.5 uA (own row, not met); 20 uA |
| SL flipped inside a window of back-to-back conversions, 10 kOhm, N = 4, typ | no DONE for that window; next result 22.07 us after the last (12.26 us before) with DVALID low, then DVALID high; COUNT 2 (16·T_meas/T_ref = 1.9) | `signoff sim signoff/benzol.toml host --corner typ` of commit b4a0938, extracted array, DONE on raw time points | |
| Converter at the ends of the range on transistors: 10 kOhm, N = 4, slow (-40 C) and fast (105 C) | code 1 against 1.32 (slow) and 3 against 3.01 (fast), OVF low | `signoff sim signoff/benzol.toml sim --corner slow` and `fast` with `--at rsens=1e4 --at n_window=4`, commit 6beb310's logic, extracted array | within 1 |
| Reference oscillator at the ends of the range: slow at 105 C, fast at -40 C | one CKR edge each way per period on raw points, periods 2.826 and 1.925 us, constant to 0.00001 % from the fifth | plain ngspice of the reference on the extracted array (build/work, model bench decks), commit 4e66cc8 | |

The current bench leaves the logic out; the flow bench gives the logic's share (Conversion logic). Each slice draws about 1.0 uA at 1 MOhm (all slices against one).

## Slices under mismatch

The slices of the first cut were whole comparators joined at strong outputs, and under mismatch they drove Y both ways while X crossed their spread. A DC sweep of X with four slices on and the chain on their output (benches/crossbar.sp) shows the repair: the slices' supply peaks at 14.90 uA nominal and at 14.98 to 15.16 uA over eight mismatch samples (seeds 1 to 8, plain ngspice at typ with the kit's mismatch models), where the first cut reached 126 to 133 uA. The current bench over the same eight samples gives 18.71 to 19.13 uA against 20 uA. The price is the one-slice delay: one slice now charges all of Z, so SL = 000 is about twice as slow as four slices, and the one-slice ratio misses 97 at slow.

## Supply and decoupling

Each rising clock edge charges the kick node (5.2 pF through C2) from VDD, about 7 pC in half a nanosecond, and the drive edge adds 1 to 2 pC. The peak supply current from an ideal supply is 25 mA at typ (peak bench on this commit's circuit) and 36 mA at fast (plain ngspice of the first cut's blocks, whose drivers are unchanged). The two oscillators run freely, so both kick edges can land together, 14 pC at once. The IP therefore needs about 700 pF of on-chip decoupling for a 20 mV droop, or 280 pF for 50 mV; with a 1 nH bond wire and no decoupling the core's supply falls by 0.2 V (peak bench with a bond wire, first cut's blocks). The droop is set by the charge, not by the edge rate. The B driver's edge (19 Ohm into 5.2 pF) is part of the loop delay: the period offset at 20 kOhm and slow leaves the four-slice ratio less than 1 above its lower limit of 97, and the one-slice ratio is below it already, so the kick edge is not slowed. The A driver's Ron of at most 40 Ohm at slow is set by the 0.4 % it costs at 10 kOhm.

## CPU time

Simulation cost is a design figure here. The table gives the CPU seconds of each bench and corner in the sign-off run of commit b4a0938 (`.ci/run` on a clean clone with an empty HOME, 85 minutes on 8 cores, its first 40 minutes beside a one-core design run; `python3 -m benzol.cputable build/signoff/benzol`); each deck and command bench prints its own CPU time at its end.

| Bench | typ | slow | fast | typ samples | Total |
|---|---|---|---|---|---|
| current | 602 |  |  |  | 602 |
| flow | 390 |  |  |  | 390 |
| jitter | 88 | 83 |  |  | 171 |
| logic | 96 |  |  |  | 96 |
| model | 302 | 254 | 403 |  | 959 |
| ratio | 291 | 325 | 291 |  | 907 |
| runt | 100 | 124 | 100 |  | 324 |
| settle | 181 | 172 | 193 |  | 546 |
| testmode | 825 | 950 | 670 | 16,471 (20) | 18,916 |
| whole | 1,149 | 1,003 | 1,492 |  | 3,644 |
| whole10k | 1,200 |  |  |  | 1,200 |
| ratio (faults/a_driver_unsized) | 321 | 52 | 261 |  | 634 |
| runt (faults/chain_no_hold) | 118 | 125 | 87 |  | 330 |
| logic (faults/logic_late_end_stored) | 109 |  |  |  | 109 |
| logic (faults/logic_mode_sticky_dropped) | 115 |  |  |  | 115 |
| model (faults/x_thin_oxide_switch) | 358 | 259 | 428 |  | 1,045 |
| Total | 6,245 | 3,347 | 3,925 | 16,471 (20) | 29,988 |

CPU seconds of 55 runs; (N): mismatch samples summed.
Wall seconds by check (report.json): lock 0, logic 0, liberty 0, arcs 0, reference 0, spec 3,911, rebuilt 0, goals 0, faults 1,053.

Against the run of commit 0e8aa1a (27,732 CPU seconds, 65 minutes with nothing else running) this run took 29,988. What the revised logic and model added: the model bench 959 against 702 and its fault 1,045 against 613, since the one-slice codes run Icarus a second time at every corner (about 11 s of it is the one-slice 10 kOhm block run); the logic bench 96 against 30, for its 32 cases, and its two faults 224 against 27; the flow bench 390 against 319, since it runs the 32 cases on the routed netlist. The converter decks, whose circuits did not change, took 1 % to 9 % more beside the design run (testmode samples 16,471 against 15,836), and gave every figure to the printed digit. The faults' wall time grew from 418 to 1,053 s, mostly the model fault at its three corners.

In the sign-off run of commit 1b572ed the model bench took 711 CPU seconds (about 160 s of block runs and 50 to 100 s of Icarus a corner) and its fault 692, the logic bench and its fault 58, and the runt bench and its fault 628.

The chain's hold of review row RV10 costs time points at every edge and six devices in each chain. Run side by side on one machine (`signoff sim ... --corner typ`), it took the ratio deck from 298 to 316 CPU seconds (+6 %) and the test-mode deck, nominal and two mismatch samples, from 865 to 1,002 s at nominal (+14 %). The reference oscillator's four driver units are therefore one instance of benzol_hvdrv whose every device has m = 4, the same circuit with 36 fewer device evaluations at each time point; the test-mode deck then took 849 to 856 s a sample against 830 to 837 s before the hold (+2 %), run side by side. The last idle whole run before the hold, of commit e8a83bf, took 22,865 CPU seconds on the machine of that day. Its benches, run again on this machine right after the run above (`signoff sim` of e8a83bf with two mismatch samples, 8 cores, nothing else running), took 27,319: ratio 805, settle 670, jitter 169, current 690, test mode at the corners 2,576, whole 3,729, whole10k 1,200, and 874 a mismatch sample (864 and 884), counted 20 times. The same benches in the run above took 27,078 (ratio 959, settle 597, jitter 175, current 634, test mode 2,507, whole 3,720, whole10k 1,232, 863 a sample), 0.9 % less, so on one machine the hold with the reference's driver of four units costs nothing measurable in the whole run; the runt bench and its fault add 628 and the model and logic benches and their faults 1,461. Single benches vary by up to 20 % between two runs of the same deck with a different mix of runs beside them (ratio 805 against 959 here, 298 against 316 side by side).

The planted fault's ratio run at slow stops early, since with the A driver unsized the oscillator gives no period there; the row fails and the fault is caught. The first cut's run took about 48,000 CPU seconds; this one is well under that, but still over the 15,000 set for a whole run and over the 8,000 for the 20 mismatch samples, so the pending row ci-time stays. Each mismatch sample is a full N = 5 conversion of about 370 us.

## Blocks

| Block | File | Contents |
|---|---|---|
| benzol_slice | spice/benzol_slice.sp | Enable gate, input pair on X between header and footer, output onto the joined node Z |
| benzol_chain | spice/benzol_chain.sp | Z hold, restoring taper from Z, hold of q1 until a slow copy of Y follows each edge, A and B drivers gated by EN, B hold after EN, clock buffer |
| benzol_hvdrv | spice/benzol_hvdrv.sp | Tri-state driver unit, sg13_hv devices on its output |
| benzol_array | spice/benzol_array.sp, layout/benzol_array.py | Both oscillators' C1 and C2, the pin dummy, the test string and R_ref; drawn |
| benzol_oscm | spice/benzol_oscm.sp | Measurement oscillator: four slices, chain, the test string's driver |
| benzol_oscr | spice/benzol_oscr.sp | Reference oscillator: four slices always on, chain, one driver of four units (each device at m = 4) on R_ref |
| benzol_core | spice/benzol_core.sp | Both oscillators on their array |
| benzol_ctrl | rtl/benzol_ctrl.sv | Window control with void windows, counter on CKR and a gated clock, stall detection, watchdog, result registers on a gated clock (SystemVerilog) |
| benzol_osc | model/benzol_osc.sv | Real-number model of both oscillators for Icarus, figures from the model bench; one slice and a capacitance across the sensor |
| flow | flow/config.mk, flow/benzol_ctrl.sdc, flow/report.tcl | benzol_ctrl through the stock OpenROAD flow: settings, constraints, and the timing and power report of the routed block |

## Layout

![benzol_array layout](doc/benzol_array.png)

The passives that set the ratios, both oscillators' capacitors and resistors, are drawn as one cell, benzol_array, by `layout/benzol_array.py`, whose picture above labels each unit with its net (in the picture only, not in the GDS). The script takes each device cell from the kit's PCells through KLayout's Python, places them with gdstk and draws every wire as a straight rectangle. `make layout` writes build/layout/benzol_array.gds, and `make core` then runs `signoff run signoff/benzol_array.toml`: KLayout's DRC, LVS against spice/benzol_array.sp, capacitance extraction, and the array's own row. The array measures 192.48 x 253.54 um, 48,801 um^2.

The sixteen 2.5 pF units form a 4 x 4 Latin square (rows A B C D, C D A B, D C B A, B A D C, with A and B the measurement's C1 and C2 and C and D the reference's), so each 10 pF capacitor has one unit in every row and column and its centroid at the array's centre. The drawing is symmetric under a half turn with the two oscillators exchanged, which is what keeps their wiring equal. A ring of narrow dummy units, both plates on VSS, surrounds the square. Each X runs on TopMetal1 directly over its own B on Metal5, in channels between the rows; VSS shields on both layers separate one oscillator's wires from the other's units, so no X or B of one oscillator runs beside a net of the other.

The eight Ru units lie side by side in one row below the capacitors, D S R R S S R R S D (S the test string, R R_ref, D a dummy on VSS). R_ref is wired as (R1 + R6) in parallel with (R2 + R5), so the string and each branch of R_ref have their centroids at the row's centre. One crossing remains, xr over the string's node s1, on Metal3 above Metal1 with a VSS plate on Metal2 between. The nested links put some inner nodes of the two resistors side by side, which couples them by at most 0.66 fF (s2 to m2, extracted). The pin dummy sits over the right end of the row beside the xr trunk, and a TopMetal1 trim plate on xm over the left end mirrors its plate edge; a Metal5 strip on VSS under each covers every Ru unit alike.

Extracted, each X carries about 197 fF of wiring and each B about 202 fF, with no capacitance between the two oscillators' X or B nets. The array's row holds the test-mode time constants R_string·C_meas/(4·R_ref·C_ref) to ±0.5 %, the share of the test-mode code's 2 % budget that the array may take. Its planted fault, `tests/faults/array_arc_slip.patch`, types one arc of the resistor wiring to the wrong unit.

The slices, chains, driver units and the core's assembly are not drawn yet (signoff/pending); their wiring is still estimated in benzol_oscm and benzol_oscr.

## Conversion logic

rtl/benzol_ctrl.sv has two clock domains, CKM and CKR. The CKM side opens each window when the reference is ready and two successive samples of N, TM and SL agree, counts 2^N measurement periods and sends the window's start and end to the CKR side as two toggles; the CKR side counts the reference edges between them, stores COUNT, PREV, NC, OVF and DVALID, toggles DONE and sends an acknowledge back, which lets the next window open. Conversions run back to back while START is high.

A window never mixes two settings. When the CKM side's agreed TM or SL differs from the window's own, it ends the window with an end marked void (the void level is set a CKM period before the end toggle and held until the acknowledge). That comes three or four periods after the change, too late for a change in a window's last periods, so the CKR side also compares the live TM and SL with the window's settings through two flip-flops and keeps a sticky mismatch from the window's start, read on the same edges as the end toggle. A void or mismatched window is acknowledged with no store and no DONE, and the next window opens with the new settings; its result has DVALID low, since COUNT and PREV then differ in TM or SL. A change of N inside a window does not void it: N is taken at the window's start and travels to NC.

OVF marks a count that cannot be trusted. It is set when the count saturates at 2^20 - 1, when it is above 2^(N+10) (the largest count in range is 2^N·943, 50 MOhm at fast), and when a measurement period stalls, at every N: CKM sends three alive toggles, which change every 1, 16 and 512 periods of a window, the CKR side samples them every 16 reference periods, and a window in which none of them changed between two changes of the counter's bit 11 (about 2,048 to 4,096 reference periods, over twice the 943 of 50 MOhm at fast) is stalled. Each toggle is seen over part of the range (the per-period one from 16 reference periods a period up, the slowest one down to 1/32), and together they cover 10 kOhm at slow (T_meas/T_ref = 0.085) to 50 MOhm at fast; a per-period toggle alone would alias where T_meas is T_ref/2 or T_ref/4. So a sensor contact that opens for a second at N = 10 gives COUNT 419,661 with OVF high and DVALID low (logic bench, stall cases), where the logic before gave OVF low and DVALID high. The watchdog stays for a clock that never returns: if the CKR side waits 2^20 reference periods for a window event, it stores a saturated count with OVF, toggles DONE and drops the late window end. When a stall and the watchdog hit one window there is one DONE.

The logic's current counts against the interface's 20 uA, so only what must see every reference edge runs on CKR: the reset synchroniser, the start, end and mode synchronisers, the counter's first four bits and two clock-gate enables, 14 flip-flops. The counter's upper sixteen bits, READY and the alive samplers run on a clock that ticks on the first stage's carry (every 16 periods) and on a clear; the window's events and the results run on one that ticks a few times a window. Each gated clock is CKR through an AND gate whose enable changes on the falling CKR edge, while CKR is low, so it has no glitch; the counter stays synchronous, and every capture and clear is an ordinary CKR path that the flow times. At 1 MOhm and typical the routed logic draws 0.98 uW, 0.82 uA, against 3.18 uW before (flow bench, `signoff sim signoff/benzol.toml flow` of commit f3d0979), so the IP draws the core's 19.07 uA and 0.82 uA, 19.89 uA in all. The architecture's budget for the logic, 0.5 uA, is not met (pending list, three attempts in the failure notes, "Logic current over its budget: three attempts"): the 14 flip-flops on CKR take about 0.36 uW and the leakage of about 1,000 cells 0.21 uW.

The logic goes through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2) by `flow/config.mk`; the flow bench (`python3 -m benzol.flow`, a command bench, `make flow`) runs it on one thread, then times the routed block in one OpenROAD session for each corner and reads its power. The constraints (flow/benzol_ctrl.sdc) take both clocks faster than they ever run: CKM at 200 ns, against 261 ns at 10 kOhm and fast, and CKR at 1 us, against 1.389 us at fast (the model bench's block runs). The gated clocks are CKR itself, through their AND gates, so the gates' clock-gating checks and the half-period paths to the enable flip-flops are timed with the rest. The two clocks are unrelated, and every crossing passes a toggle synchroniser or a settings word that stays still through a window, so each keeps a bound of one CKM period and no hold check; the asynchronous control inputs are bounded the same way. Every path carries a 5 % derate, early and late, on cells and nets. The flow repairs the slow and fast Liberty corners together (sg13g2_stdcell_slow_1p08V_125C and fast_1p32V_m40C), with a hold margin of 0.1 ns, tracks on the cells' grid and clock-tree settings that keep every buffer within the Liberty's fanout of 8 (failure notes, "Flow: clock-tree root over the kit's fanout limit"). The clock tree uses buf_1 and buf_2 and balances no latency between CKR's own tree and the gated ones, since the delay buffers of that balancing would run at the reference's rate; the hold repair pads the few data paths instead.

The bench prints the detailed router's DRC count, antenna violations and the slew, capacitance and fanout violations at either corner as violations, the worst setup and hold slack of the two corners, each taken with that corner's Liberty alone on the flow's extracted parasitics, and the register pins without a clock and the endpoints without a constraint (rows flow_unclocked and flow_unconstrained, at most 0). It fails when check_setup finds anything else, such as a port without a delay. It then runs the logic bench's 32 cases on the routed netlist with the kit's cell models, and takes the power at typical with both clocks at their 1 MOhm rates (T_meas 28.49 us, T_ref 2.452 us) from the switching activity of a gate-level run of back-to-back N = 6 conversions (benches/logic/benzol_power_tb.sv). Both gate-level runs use a copy of the cell models, made in the run folder, with 0.1 ns from clock to output on the sequential cells: with zero delay everywhere, a flip-flop on CKR's own tree changes before the clock of one behind a clock gate arrives, a race of the simulation that locked the handshake in five cases (failure notes, "Logic: the routed netlist locked its handshake in a zero-delay gate-level run"). DIFF is logic on COUNT and PREV instead of a register.

## Ports

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| SX | analog | Sensor node X; 1 pF pin load assumed |
| SD | analog | Sensor drive A |
| TM | in | Test mode; a change inside a window voids that window |
| SL[2:0] | in | Slices 1 to 3 of the measurement threshold; a change inside a window voids that window |
| RST_N | in | Asynchronous reset, low active; clears every register |
| START | in | High runs back-to-back conversions; low stops both oscillators and aborts the window |
| N[3:0] | in | Window of 2^N measurement periods, taken at each window start |
| COUNT[19:0] | out | Reference cycles in the last window, saturating at 2^20 - 1 |
| PREV[19:0] | out | Count of the window before |
| DIFF[20:0] | out | COUNT minus PREV, two's complement |
| NC[3:0] | out | N with which COUNT was taken |
| DONE | out | Toggles when COUNT, NC and DIFF are updated; a void window gives none |
| OVF | out | COUNT saturated, above 2^(N+10), or taken over a stalled measurement period |
| DVALID | out | DIFF valid: same run, same N, TM and SL, neither count with OVF |

The test-mode code moves by 1.28 % per pF at SX (testmode bench at typ with 0.5 and 1.5 pF at SX, `signoff sim ... testmode --at cpin_sx=...` of commit 25f30ed: 32·T_meas/T_ref 126.87 and 128.50 against 127.70 at 1 pF), so SX stays uncontacted in test mode. If the measurement clock stays quiet for 2^20 reference periods (2.6 s at typical), for example with an open sensor, the logic stores COUNT = 2^20 - 1 with OVF and toggles DONE. The late end of that window is then dropped, so the converter recovers by itself once the clock returns, without a START toggle.

## Set-up, tests and runs

    python3 -m pip install pytest numpy scipy gdstk klayout matplotlib docutils
    make check
    python3 -m benzol.cputable build/signoff/benzol   # CPU seconds by bench and corner of the last sign-off run

`make check` is the test command that CI runs: it builds the logic for Icarus and runs the pytest tests (the CPU table, the jitter arithmetic, the runt bench's edge count and hold margin, the model bench's fits and figures, the logic bench's summary, and the Icarus test of the logic's handshake at the clock ratios of 10 kOhm, 1 MOhm and 50 MOhm, with the first window after EN).

    make sim CORNER=tt RSENS=1e6        # the converter on transistors; prints code, expected count and run folder
    make layout                         # draws build/layout/benzol_array.gds
    make core                           # draws the array, then DRC, LVS, extraction and its row
    make testmode CORNER=ff             # TM high, N = 5
    make tables                         # device and inverter tables, then every size with its reason
    make model RSENS=50e6               # the model at one resistance with the committed typical figures: code and ideal ratio
    make model RSENS=1e4 SL=000 CS=3e-12  # the same with one slice and 3 pF across the sensor
    make logic                          # the logic bench and the reset test in Icarus
    make flow                           # the logic through the stock OpenROAD flow: violations, slacks, power
    make datasheet                      # doc/datasheet.rst and its plots from build/signoff/benzol (RUN=COMMIT without build/signoff/run.txt)

The tools come with the machine: ngspice 45, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in FLOW_HOME, KLayout, Magic, Netgen and the IHP SG13G2 kit under PDK_ROOT. matplotlib draws the datasheet's plots, and docutils reads the datasheet in its tests.

## Sign-off

The project needs the `signoff` command, installed on the machine. CI runs `make check` and `make layout`, then `signoff run` on each configuration in `signoff/`: signoff/benzol.toml holds the specification's rows and simulates the extracted array in every bench, and signoff/benzol_array.toml judges the drawn array alone. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the pending list, `signoff/pending`, which CI prints. CI writes the commit it runs into build/signoff/run.txt before the sign-off and builds the datasheet from the run after it.

Six faults are planted, each a deliberate test bug that signoff applies to a copy. `tests/faults/x_thin_oxide_switch.patch` puts a thin-oxide NMOS switch, held off, from X to ground, whose off current at fast loads a 50 MOhm sensor, and the model_50m row must fail. `tests/faults/logic_late_end_stored.patch` stores the late window end after a time-out as a result, and the logic_bench row must fail. `tests/faults/logic_mode_sticky_dropped.patch` drops the CKR side's own check of TM and SL, so a change in a window's last periods is stored as a mixed count, and the logic_bench row must fail. `tests/faults/a_driver_unsized.patch` leaves the A driver's NMOS unsized, 0.3 um wide instead of 24 um, and the period_ratio row must fail. `tests/faults/chain_no_hold.patch` leaves out the four devices that hold q1 after each edge, and the runt_edges row must fail. `tests/faults/array_arc_slip.patch` types the string's innermost resistor arc to unit 5 instead of unit 4, which joins the string's node s2 to R_ref's node m2, and the array's time_constant row must fail.

## Benches

The benches are plain ngspice decks in `benches/`. The sensor is an ideal resistor with 1 pF from each pin to ground, in test mode too. Static pins are driven through 1 kOhm with 1 ns edges, and the logic runs in ngspice through d_cosim with Icarus (`benches/logic.inc`). The converter decks ramp the supply and the static pins from 0 V over 1 us, so that the operating point is the one at 0 V, and keep ngspice's trtol at its default of 7, which ngspice otherwise cuts to 1 for the logic's XSPICE devices. whole and whole10k also run each oscillator alone in the same deck, at the same corner and with the same mismatch draw, and take the expected count from those block periods; the count against the converter run's own clocks is printed beside it. The logic opens the first window as soon as its reset synchroniser and the reference's READY allow, at the fifth measurement edge after EN at the earliest: the settle bench puts every period from the third on within 0.017 % of the final one at each corner.

Every run uses the sign-off options (reltol=1e-4, Gear integration, a charge tolerance of 1e-16 C) and a step limit of 5 ns. With a 10 ns limit a step can end where Z crosses the taper's threshold; that Newton attempt runs off to NaN, and every shorter retry starts from it, since the kit's PSP103 is an OSDI model that ngspice evaluates at the last iterate and that has no voltage limiting, so the run stops with 'timestep too small'. With the default charge tolerance the periods come out up to 0.45 % short. The failure notes give the runs behind both ("Timestep too small where Z crosses the taper", "Converter decks too slow for CI: the second round").

The runt deck checks that every crossing of the threshold gives exactly one clock edge at the slow slopes of a high-ohmic sensor, which the window rows at 1 MOhm and 10 kOhm cannot see. Its sensor is 200 kOhm except within 10 mV of the threshold, where it takes the value under test, so each crossing is approached at the slope of that resistance and the run stays short; a counter of CKM edges in the bench steps the value from crossing to crossing through 10, 20, 35, 50 and 100 MOhm, each with a falling and a rising crossing, with four slices and with one. The threshold comes from a first run with the plain 200 kOhm sensor. `python3 -m benzol.runt` then reads the raw time points: it counts the clock's crossings of VDD/2 against X's passes of a level VDD/5 above the threshold, one for each crossing, and for each clock edge it takes how long Z stays back across the level at which the chain had turned, against how long the hold lasts (until the chain's slow copy d of Y crosses VDD/2, which is shorter than the time the hold devices conduct). Rows of the project's own: runt_edges (extra or missing clock crossings) at most 0 and runt_margin (hold over kick-back time) at least 2.

The model bench (`python3 -m benzol.model`, a command bench) first runs the blocks at the corner through the sign-off's header and netlist: the measurement oscillator at 10 kOhm, 20 kOhm, 1 MOhm and 2 MOhm with four slices and at 10 kOhm and 20 kOhm with one, the reference oscillator, and a DC sweep of the current into X against V(X) with the chain held in each half. It fits Ctot and the chain delay to the 10 kOhm, 20 kOhm and 2 MOhm periods, with the delay an empirical law td = td_0 - g·|dV/dt| at the threshold, since the chain is faster when X crosses steeply; the 1 MOhm period is only compared. The model (model/benzol_osc.sv) integrates dV/dt = ((V_A - V)/R + I_x(V))/Ctot from the kicked level to the threshold for each half period, adds the delay, and drives rtl/benzol_ctrl.sv in Icarus, which gives the codes for monotonicity (N = 10, 200 points from 10 kOhm to 50 MOhm), linearity against 2^N·R_sens/R_ref up to 10 MOhm at the largest N whose code fits 20 bits, the 50 MOhm error and the N = 6 step from 1 MOhm to 1.1 MOhm. One slice (SL = 000) has a delay law of its own, fitted to its 10 kOhm and 20 kOhm runs with the four slices' Ctot, and two and three slices take shares of 1/3 and 1/9 of it, since n slices charge Z with n times one slice's current; the bench runs the codes again with SL = 000 and prints the one-slice monotonicity, linearity, 50 MOhm error and step (rows of the project's own, model_*_one) and the lowest resistance from which one slice meets 3 % up to 10 MOhm. The model also takes a capacitance Cs across the sensor (zero in every row): A's edge couples through it against the kick, so Ctot grows by Cs and k falls to (k·Ctot - Cs)/(Ctot + Cs).

The logic bench (`python3 -m benzol.logic`) runs a self-checking testbench around the model at its committed typical figures and the RTL: windows at 10 kOhm, 1 MOhm and 50 MOhm, N = 0 at 10 kOhm, START low in mid-window, N changed at a window start and right after DONE, TM and SL changed between windows, CKM stopped for 10 ms and past the watchdog, and saturation and recovery at 50 MOhm with N = 11. Twenty more cases come from what a host and a sensor do: TM and SL changed in mid-window and 0.5, 1.5, 2.5 and 3.5 periods before a window's last edge at N = 0, 2 and 4 at 1 MOhm and 10 kOhm, SL changed in each of the ten periods around a window start at 10 kOhm and 21 kOhm, CKM stopped for 1 s in mid-window at N = 10 and 15 and in the last period at N = 9 and 10, and steady sensors that must not read as stalled: T_meas at exactly T_ref/4 and T_ref/2 at N = 14 and 15, at 4 and 2 reference periods at N = 14, 10 kOhm at N = 15 and T_meas = 943·T_ref (50 MOhm at fast) at N = 10. The bench sees only the ports, so where it cannot place a change to a quarter period (10 kOhm, where a reference period is about eight measurement periods) it sweeps the change time in quarter periods over a span that holds those positions. The testbench times both clocks itself and checks each count against 2^N·T_meas/T_ref within one count, and every stored result without OVF against the clean count of one setting. The reset test counts the outputs and registers left unknown after RST_N with either clock starting first, both or neither.

The jitter deck takes T, the current and the slope at each crossing from a transient of the measurement oscillator at 1 MOhm, and the threshold and interface noise from .noise on replicas of the slices and of X with the loop through the kick opened. The replicas run from a constant supply and the oscillator from one of its own, 0 V for the DC, AC and noise analyses and ramped for the transient, so that every operating point converges at full supply (by gmin stepping, with an iteration limit of 500 that the transient's operating point at slow needs); the threshold is found in the transient, where the replica's X ramps through it, and the deck prints X of the noise operating point and gives no noise figure when it is more than 10 mV off the threshold (failure notes, "Jitter at slow computed with the supply at 0 V").
