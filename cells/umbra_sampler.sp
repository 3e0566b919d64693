* umbra_sampler: bootstrapped NMOS track-and-hold switch, one side, with cross-coupled dummy

.subckt umbra_sampler vin top vinx clk clkb vdd vss

* Main switch at minimum length. Longer devices leak more here (reverse short-channel
* effect), and 8 um keeps the ff_hot leakage inside the feedthrough budget.
* Switch and dummy are two fingers with top on the shared middle diffusion, which
* keeps their junctions off the top-plate parasitic.
xmsw top gate vin vss sg13_lv_nmos w=8u l=0.13u ad=1.36p as=2.72p pd=0.68u ps=9.36u

* dummy, always off, couples the other input onto top with the main switch's own Cds
xmdum top vss vinx vss sg13_lv_nmos w=8u l=0.13u ad=1.36p as=2.72p pd=0.68u ps=9.36u

* boost capacitor, 18 um square, 490 fF
xcb ctop cbot cap_cmim w=18u l=18u

* precharge
xmchg ctop gate vdd ctop sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbot cbot hold vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* hold rises with the falling clk, one stage ahead of the discharge, so the boosted
* stack drops by vin before xmprot conducts. It falls slowly at track start, so cbot
* stays grounded while ctop charges the gate and the switch first conducts near vdd,
* which lets the top plate follow a full-scale step before the gate is boosted.
xmholdp hold clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmholdn hold clk vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkeep hold mid vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* track
xmtop gate pgate ctop ctop sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* long and narrow for a slow boost and little load on vin while hold grounds cbot
xmin cbot gate vin vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* gate of xmtop
xmkick pgate clk cbot vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmfollow pgate gate cbot vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Released by mid, not clk, so xmtop stays on and the gate follows ctop down with cbot.
* Turned off first, the gate would stay boosted above a grounded cbot.
xmoff pgate mid vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* gate discharge, mid held at vdd in track
xmprot gate vdd mid vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmdis mid clkb vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmmid mid clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends umbra_sampler
