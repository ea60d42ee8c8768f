* benzol_chain: restoring chain from Z to the drive A, the kick B and the clock CK
* Z  slices' joined output, antiphase to X, current-limited and slow
* A  sensor drive, antiphase, Ron <= 40 Ohm at slow
* B  kick node on C2, in phase, Ron <= 100 Ohm at slow
* CK clock for the logic, in phase, about 20 fF
.subckt benzol_chain Z EN A B CK VDD VSS

* enable inverse
xenbn enb EN VSS VSS sg13_lv_nmos w=1u l=0.13u       $ drives the wide gating PMOS
xenbp enb EN VDD VDD sg13_lv_pmos w=2.5u l=0.13u

* Z held high (Y low) while EN is low
xzhold Z EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u    $ minimum: its drain loads the slow Z

* restoring taper after the join, Y in phase with X
xq1n q1 Z VSS VSS sg13_lv_nmos w=0.15u l=0.13u      $ minimum gate: Z load sets the one-slice delay
xq1p q1 Z VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xq2n q2 q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ fan-out 2
xq2p q2 q1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xq3n Y q2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u       $ fan-out 2.3, then 1.4 into the Y inverter
xq3p Y q2 VDD VDD sg13_lv_pmos w=1.8u l=0.13u

* Hold: until the delayed copy d of Y catches up, 4 to 10 ns after each edge, q1 is driven to
* Y's new level, so the chain's own kick-back (the B driver's gate-drain charge through C2, then the
* kick's feedthrough in the slices) cannot turn the decision back while X is still near the
* threshold. The hold only follows an edge and has no static state, so it leaves the threshold
* where it was, and d ramps without a sharp edge of its own.
xdp d yb VDD VDD sg13_lv_pmos w=0.15u l=2u          $ weak both ways: d is Y, some ns late
xdn d yb VSS VSS sg13_lv_nmos w=0.15u l=4u          $ weaker than xdp, as the NMOS is stronger
xdc d VSS cap_cmim w=4u l=4u                        $ 24 fF sets the delay with xdp and xdn
xkpa q1 yb kp VDD sg13_lv_pmos w=0.6u l=0.13u       $ Y high and d still low: q1 held high
xkpb kp d VDD VDD sg13_lv_pmos w=0.6u l=0.13u       $ in series: the q1 inverter's PMOS, at full drive
xkna q1 yb kn VSS sg13_lv_nmos w=0.3u l=0.13u       $ Y low and d still high: q1 held low
xknb kn d VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ in series: the q1 inverter's NMOS, at full drive

* Y taper, shared by A, B and CK
xi1n yb Y VSS VSS sg13_lv_nmos w=1u l=0.13u         $ sized before the taper moved here; cheap to keep
xi1p yb Y VDD VDD sg13_lv_pmos w=2.4u l=0.13u
xi2n y2 yb VSS VSS sg13_lv_nmos w=3u l=0.13u        $ fan-out 3.3
xi2p y2 yb VDD VDD sg13_lv_pmos w=7.5u l=0.13u

* ga = NOR(y2, enb) = A phase
xgan ga y2 VSS VSS sg13_lv_nmos w=5u l=0.13u        $ y2 fans out 3.7 into A, B and CK
xgae ga enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ holds ga low with EN low, static
xgap ga y2 pa VDD sg13_lv_pmos w=12u l=0.13u
xgaq pa enb VDD VDD sg13_lv_pmos w=24u l=0.13u      $ twice the data device: static gate, off the path
xa4n a4 ga VSS VSS sg13_lv_nmos w=7u l=0.13u        $ fan-out 1.9, then 4.6 into the A driver
xa4p a4 ga VDD VDD sg13_lv_pmos w=18u l=0.13u

* A driver
xan A a4 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8    $ 770 Ohm um at slow: 32 Ohm, a fifth for wiring
xap A a4 VDD VDD sg13_lv_pmos w=92u l=0.13u ng=16   $ 2640 Ohm um at slow: 29 Ohm

* bn = NAND(y2, h): B low until released
xbna bn y2 xb VSS sg13_lv_nmos w=9u l=0.13u         $ fan-out 13 into the B driver, B is half weight
xbnb xb h VSS VSS sg13_lv_nmos w=18u l=0.13u        $ twice the data device: static gate
xbpa bn y2 VDD VDD sg13_lv_pmos w=11u l=0.13u
xbpb bn h VDD VDD sg13_lv_pmos w=1u l=0.13u         $ static, only holds bn high

* B driver
xbn B bn VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8    $ 19 Ohm: Ron x 5.2 pF <= 0.1 ns, the kick edge
xbp B bn VDD VDD sg13_lv_pmos w=140u l=0.13u ng=24  $ 19 Ohm, rise matches the fall

* CK = Y, low with EN low because Y is held low
xcna ckn y2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ small side branch of y2
xcpa ckn y2 VDD VDD sg13_lv_pmos w=1.25u l=0.13u
xckn CK ckn VSS VSS sg13_lv_nmos w=1u l=0.13u       $ 20 fF load at fan-out 3
xckp CK ckn VDD VDD sg13_lv_pmos w=2.5u l=0.13u

* release delay: ens rises tens of ns after EN, falls with it
xd1n d1 EN VSS VSS sg13_lv_nmos w=0.15u l=4u        $ weak pull-down sets the delay
xd1p d1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u      $ fast reset
xd1c VSS d1 VSS VSS sg13_lv_nmos w=2u l=2u          $ load, off while EN is high
xd2n d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ fast reset
xd2p d2 d1 VDD VDD sg13_lv_pmos w=0.15u l=4u        $ weak pull-up sets the delay
xd2c VDD d2 VDD VDD sg13_lv_pmos w=2u l=2u          $ load, off while EN is high
xd3n d3 d2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ squares the slow edge
xd3p d3 d2 VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xd4n ens d3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xd4p ens d3 VDD VDD sg13_lv_pmos w=0.75u l=0.13u

* sn = NAND(ens, yb): Y seen low after the delay
xsna sn ens xs VSS sg13_lv_nmos w=0.3u l=0.13u      $ minimum, static after start
xsnb xs yb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xspa sn ens VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xspb sn yb VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* release latch: h = NAND(sn, hn), hn = NAND(h, EN); EN low resets h
xhna h sn xh VSS sg13_lv_nmos w=0.3u l=0.13u        $ minimum, static after start
xhnb xh hn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xhpa h sn VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xhpb h hn VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xgna hn h xg VSS sg13_lv_nmos w=0.3u l=0.13u
xgnb xg EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgpa hn h VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xgpb hn EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* estimated wire loads
cwq1 q1 VSS 0.5f
cwq2 q2 VSS 0.5f
cwd d VSS 0.3f
.ends benzol_chain
