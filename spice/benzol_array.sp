* benzol_array: both oscillators' matched passives, the drawn part of the core
* xm, bm, sm: measurement X, kick node and the test string's driven end
* xr, br, fr: reference X, kick node and R_ref's driven end
.subckt benzol_array xm bm sm xr br fr vss

* measurement C1, xm to ground, top plate on xm
xcm1a xm vss cap_cmim w=40.77u l=40.77u mm_ok=1       $ 2.5 pF unit, C1 = 10 pF
xcm1b xm vss cap_cmim w=40.77u l=40.77u mm_ok=1
xcm1c xm vss cap_cmim w=40.77u l=40.77u mm_ok=1
xcm1d xm vss cap_cmim w=40.77u l=40.77u mm_ok=1

* measurement C2, bottom plate on the kick node
xcm2a xm bm cap_cmim w=40.77u l=40.77u mm_ok=1        $ k = C2/Ctot = 10/21 with the pin
xcm2b xm bm cap_cmim w=40.77u l=40.77u mm_ok=1
xcm2c xm bm cap_cmim w=40.77u l=40.77u mm_ok=1
xcm2d xm bm cap_cmim w=40.77u l=40.77u mm_ok=1

* reference C1 and C2, the same units
xcr1a xr vss cap_cmim w=40.77u l=40.77u mm_ok=1
xcr1b xr vss cap_cmim w=40.77u l=40.77u mm_ok=1
xcr1c xr vss cap_cmim w=40.77u l=40.77u mm_ok=1
xcr1d xr vss cap_cmim w=40.77u l=40.77u mm_ok=1
xcr2a xr br cap_cmim w=40.77u l=40.77u mm_ok=1
xcr2b xr br cap_cmim w=40.77u l=40.77u mm_ok=1
xcr2c xr br cap_cmim w=40.77u l=40.77u mm_ok=1
xcr2d xr br cap_cmim w=40.77u l=40.77u mm_ok=1

* pin dummy on the reference
xcpin xr vss cap_cmim w=25.765u l=25.765u mm_ok=1     $ 1 pF, the SX pin load

* test string, wired to xm, driven by A's phase in test mode
xrs1 xm s1 vss rhigh w=3u l=182.4u                    $ Ru = 83.9 kOhm typ (1360 Ohm/sq, heads included), 547 um2
xrs2 s1 s2 vss rhigh w=3u l=182.4u
xrs3 s2 s3 vss rhigh w=3u l=182.4u
xrs4 s3 sm vss rhigh w=3u l=182.4u

* R_ref, 2x2 Ru: the test string's C/3 load and C/6 edge injection
xrr1 xr m1 vss rhigh w=3u l=182.4u                    $ R_ref = Ru
xrr2 m1 fr vss rhigh w=3u l=182.4u
xrr3 xr m2 vss rhigh w=3u l=182.4u
xrr4 m2 fr vss rhigh w=3u l=182.4u
.ends benzol_array
