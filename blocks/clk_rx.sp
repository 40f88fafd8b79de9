* clk_rx quadrature clock receiver
.subckt clk_rx ckip ckin ckqp ckqn ck0 ck90 ck180 ck270 vdd vss
* I pair termination
xrtip ckip cti vss rppd w=4u l=0.5u $ 50 ohm to the bypassed centre tap
xrtin cti ckin vss rppd w=4u l=0.5u $ 50 ohm
xcti cti vss cap_cmim w=20u l=20u $ 600 fF holds the tap at the common mode

* I coupling and self-biased amplifiers
* Each input is biased from its own amplifier output, so a duty error moves the bias the way
* that cancels it. The resistor and coupling cap also set the 4 ns settling time.
xccip ckip a0 cap_cmim w=16.33u l=16.33u $ 400 fF, ten times the amplifier input
xrfip b180 a0 vss rppd w=0.5u l=20u $ 10k, 4 ns with the coupling cap (5 ns slow)
xmaipn b180 a0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip at mid-rail, gain 17
xmaipp b180 a0 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos for a mid-rail trip
xmbipn c0 b180 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ full swing from the first stage
xmbipp c0 b180 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xmcipn ck180 c0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two interpolators and the route
xmcipp ck180 c0 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xccin ckin a180 cap_cmim w=16.33u l=16.33u $ 400 fF, ten times the amplifier input
xrfin b0 a180 vss rppd w=0.5u l=20u $ 10k, 4 ns with the coupling cap (5 ns slow)
xmainn b0 a180 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip at mid-rail, gain 17
xmainp b0 a180 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos for a mid-rail trip
xmbinn c180 b0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ full swing from the first stage
xmbinp c180 b0 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xmcinn ck0 c180 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two interpolators and the route
xmcinp ck0 c180 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos

* I complementary keepers
xmkic0n c180 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the stage it couples
xmkic0p c180 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the stage it couples
xmkic180n c0 c180 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the stage it couples
xmkic180p c0 c180 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the stage it couples
xmkick0n ck180 ck0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the stage it couples
xmkick0p ck180 ck0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the stage it couples
xmkick180n ck0 ck180 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the stage it couples
xmkick180p ck0 ck180 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the stage it couples

* Q pair termination
xrtqp ckqp ctq vss rppd w=4u l=0.5u $ 50 ohm to the bypassed centre tap
xrtqn ctq ckqn vss rppd w=4u l=0.5u $ 50 ohm
xctq ctq vss cap_cmim w=20u l=20u $ 600 fF holds the tap at the common mode

* Q coupling and self-biased amplifiers
xccqp ckqp a90 cap_cmim w=16.33u l=16.33u $ 400 fF, ten times the amplifier input
xrfqp b270 a90 vss rppd w=0.5u l=20u $ 10k, 4 ns with the coupling cap (5 ns slow)
xmaqpn b270 a90 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip at mid-rail, gain 17
xmaqpp b270 a90 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos for a mid-rail trip
xmbqpn c90 b270 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ full swing from the first stage
xmbqpp c90 b270 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xmcqpn ck270 c90 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two interpolators and the route
xmcqpp ck270 c90 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xccqn ckqn a270 cap_cmim w=16.33u l=16.33u $ 400 fF, ten times the amplifier input
xrfqn b90 a270 vss rppd w=0.5u l=20u $ 10k, 4 ns with the coupling cap (5 ns slow)
xmaqnn b90 a270 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip at mid-rail, gain 17
xmaqnp b90 a270 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos for a mid-rail trip
xmbqnn c270 b90 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ full swing from the first stage
xmbqnp c270 b90 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xmcqnn ck90 c270 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two interpolators and the route
xmcqnp ck90 c270 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos

* Q complementary keepers
xmkqc90n c270 c90 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the stage it couples
xmkqc90p c270 c90 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the stage it couples
xmkqc270n c90 c270 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the stage it couples
xmkqc270p c90 c270 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the stage it couples
xmkqck90n ck270 ck90 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the stage it couples
xmkqck90p ck270 ck90 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the stage it couples
xmkqck270n ck90 ck270 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the stage it couples
xmkqck270p ck90 ck270 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the stage it couples

* wire: ~150 um route to the interpolators
Cw_ck0 ck0 vss 15f
* wire: ~150 um route to the interpolators
Cw_ck90 ck90 vss 15f
* wire: ~150 um route to the interpolators
Cw_ck180 ck180 vss 15f
* wire: ~150 um route to the interpolators
Cw_ck270 ck270 vss 15f
.ends clk_rx
