# benzol-count

benzol-count is a resistance-to-digital converter hard IP on IHP SG13G2. Two ratiometric relaxation oscillators, one charging its timing capacitor through a metal-oxide gas sensor of 10 kOhm to 50 MOhm and one through an on-chip rhigh resistor, turn the sensor into a count of reference cycles in a window of 2^N measurement periods. It draws about 20 uA from 1.2 V and has a test mode that reads an on-chip resistor.

```
 sensor --> SX/SD --> measurement oscillator (4 slices) --CKM--+
                                                               +--> benzol_ctrl --> COUNT, PREV, DIFF, DONE, OVF
 rhigh R_ref ------> reference oscillator (1 slice)    --CKR--+
```

## Status

Only the foundation is in place: the locked limits, the sign-off configuration, the measurement code for periods and expected counts with its tests, and CI. No circuit, bench, logic or model exists yet, so there is no table of results. Every row of the specification stands open in `signoff/pending`.

## Set-up and tests

    python3 -m pip install pytest numpy scipy
    make check

`make check` is the test command that CI runs.

## Sign-off

The project needs the `signoff` command, installed on the machine. CI runs `signoff run` on each configuration in `signoff/`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the pending list.
