* clk_rx quadrature clock receiver
.subckt clk_rx ckip ckin ckqp ckqn ck0 ck90 ck180 ck270 vdd vss
* i pair termination
xrtip ckip cti vss rppd w=4u l=0.5u $ 50 ohm to the bypassed centre tap
xrtin cti ckin vss rppd w=4u l=0.5u $ 50 ohm
xcti cti vss cap_cmim w=20u l=20u $ 600 fF, tap impedance well below 50 ohm at 1 GHz

* i coupling and self-biased amplifiers
xccip ckip a0 cap_cmim w=16.33u l=16.33u $ 400 fF, 10x the amplifier input
xrfip b180 a0 vss rppd w=0.5u l=20u $ 10k, tau 4 ns with the coupling cap
xmaipn b180 a0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip at mid-rail, gain 17
xmaipp b180 a0 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos for a mid-rail trip
xmbipn c0 b180 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ restores full swing
xmbipp c0 b180 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xmcipn ck180 c0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives two interpolators and the route
xmcipp ck180 c0 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xccin ckin a180 cap_cmim w=16.33u l=16.33u $ 400 fF, 10x the amplifier input
xrfin b0 a180 vss rppd w=0.5u l=20u $ 10k, tau 4 ns with the coupling cap
xmainn b0 a180 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip at mid-rail, gain 17
xmainp b0 a180 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos for a mid-rail trip
xmbinn c180 b0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ restores full swing
xmbinp c180 b0 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xmcinn ck0 c180 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives two interpolators and the route
xmcinp ck0 c180 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos

* i complementary keepers
xmkic0n c180 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the driver, aligns the pair
xmkic0p c180 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the driver
xmkic180n c0 c180 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the driver, aligns the pair
xmkic180p c0 c180 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the driver
xmkick0n ck180 ck0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the driver, aligns the pair
xmkick0p ck180 ck0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the driver
xmkick180n ck0 ck180 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the driver, aligns the pair
xmkick180p ck0 ck180 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the driver

* q pair termination
xrtqp ckqp ctq vss rppd w=4u l=0.5u $ 50 ohm to the bypassed centre tap
xrtqn ctq ckqn vss rppd w=4u l=0.5u $ 50 ohm
xctq ctq vss cap_cmim w=20u l=20u $ 600 fF, tap impedance well below 50 ohm at 1 GHz

* q coupling and self-biased amplifiers
xccqp ckqp a90 cap_cmim w=16.33u l=16.33u $ 400 fF, 10x the amplifier input
xrfqp b270 a90 vss rppd w=0.5u l=20u $ 10k, tau 4 ns with the coupling cap
xmaqpn b270 a90 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip at mid-rail, gain 17
xmaqpp b270 a90 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos for a mid-rail trip
xmbqpn c90 b270 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ restores full swing
xmbqpp c90 b270 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xmcqpn ck270 c90 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives two interpolators and the route
xmcqpp ck270 c90 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xccqn ckqn a270 cap_cmim w=16.33u l=16.33u $ 400 fF, 10x the amplifier input
xrfqn b90 a270 vss rppd w=0.5u l=20u $ 10k, tau 4 ns with the coupling cap
xmaqnn b90 a270 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip at mid-rail, gain 17
xmaqnp b90 a270 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos for a mid-rail trip
xmbqnn c270 b90 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ restores full swing
xmbqnp c270 b90 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xmcqnn ck90 c270 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives two interpolators and the route
xmcqnp ck90 c270 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos

* q complementary keepers
xmkqc90n c270 c90 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the driver, aligns the pair
xmkqc90p c270 c90 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the driver
xmkqc270n c90 c270 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the driver, aligns the pair
xmkqc270p c90 c270 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the driver
xmkqck90n ck270 ck90 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the driver, aligns the pair
xmkqck90p ck270 ck90 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the driver
xmkqck270n ck90 ck270 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the driver, aligns the pair
xmkqck270p ck90 ck270 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the driver

* output routes
* wire: ~150 um route
Cw_ck0 ck0 vss 15f
* wire: ~150 um route
Cw_ck90 ck90 vss 15f
* wire: ~150 um route
Cw_ck180 ck180 vss 15f
* wire: ~150 um route
Cw_ck270 ck270 vss 15f
.ends clk_rx
