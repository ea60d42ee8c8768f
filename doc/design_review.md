# Design review table

Each serious finding of the architecture's design review, with what shows it. No circuit, bench or logic exists yet, so none is shown.

| Finding | Failing case | Shown by |
|---|---|---|
| DR1 test-mode gate leaks with A's level | model_50m at fast | not shown yet: leakage run at 105 C and the model_50m row |
| DR2 first window before the reference leaves reset | 10 kOhm, N = 8 | not shown yet: whole10k row and the logic test |
| DR3 window shorter than a reference period | N = 0 at 10 kOhm | not shown yet: logic test |
| DR4 chain delay at 10 kOhm | model_linearity at slow | not shown yet: ratio bench offset at 20 kOhm |
| DR5 START low in mid-window | N = 2 at 1 MOhm | not shown yet: logic test |
| DR6 open sensor hangs the converter | SX open | not shown yet: logic bench, stopped CKM |
| DR7 test code depends on SX pin load | 3 pF fixture | not shown yet: testmode runs at 0.5 and 1.5 pF |
| DR8 N sampled unsynchronised | N from 7 to 8 | not shown yet: logic bench |
| DR9 OVF does not cover DIFF | 50 MOhm, N = 11, fast | not shown yet: logic bench saturation case |
| DR10 test-mode budget | testmode_code at fast | not shown yet: testmode rows |
| DR11 step row quantisation | model_step at slow | not shown yet: model_step and ratio.meas_over_ref |
| DR15 input gates pass mid-rail | ratio at slow | not shown yet: ratio row at slow, run at SL = 000 |
| DR16 rhigh distributed capacitance | testmode_code | not shown yet: testmode rows and an AC run of rhigh |
