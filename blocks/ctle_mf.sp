* ctle_mf mid-band shelf stage

* gate level shifter
* xn = x + I_s R_s for the NMOS gates, xp = x - I_s R_s for the PMOS gates. Source and sink carry the
* same mirrored current, so the signal node x sees no net DC current.
.subckt ctle_mf_shift x xn xp biasp biasn vdd vss rlen=38u cn=7.5u cp=10.6u
* 4u/2u: 1:1 with the shift bias diode; the area keeps the shift mismatch between the two input
* shifters near 3 % sigma by the kit's mismatch figures, about 4 mV of input offset at slow_cold
xsrc xn biasp vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrn xn x vss rppd w=0.5u l={rlen}
xcn xn x cap_cmim w={cn} l={cn}
xrp x xp vss rppd w=0.5u l={rlen}
xcp x xp cap_cmim w={cp} l={cp}
* 2u/2u: 1:1 with the shift bias diode
xsnk xp biasn vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends ctle_mf_shift

.subckt ctle_mf inp inn outp outn vcm ibn vdd vss

* source switches, on-level from the gate-drive loop
* 20u: about 50 mV drop at tt (von_n 0.76 to 0.79 V), 30 mV at the slow corners
xswn srcn von_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=4.4p as=4.4p pd=28.4u ps=28.4u
* 40u: twice the nmos switch
xswp srcp von_p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=8.8p as=8.8p pd=56.8u ps=56.8u

* gate level shifters
* Every shifter has R_s = 20 kohm and C_s about six times the gate it drives, so the gm cells,
* loads and correction inverters share one doublet and it cancels in the gain. The gm cells'
* shifters have twice that, because Miller capacitance adds to their gates.
xshinp inp inp_n inp_p shift_p shift_n vdd vss ctle_mf_shift cn=10.6u cp=15u $ gm cell gates, 168/336 fF
xshinn inn inn_n inn_p shift_p shift_n vdd vss ctle_mf_shift cn=10.6u cp=15u $ gm cell gates, 168/336 fF
xshldp loadp loadp_n loadp_p shift_p shift_n vdd vss ctle_mf_shift cn=5u cp=7.2u $ active-inductor gates, 38/77 fF
xshldn loadn loadn_n loadn_p shift_p shift_n vdd vss ctle_mf_shift cn=5u cp=7.2u $ active-inductor gates, 38/77 fF
xshshp shelfp shelfp_n shelfp_p shift_p shift_n vdd vss ctle_mf_shift cn=4u cp=5.7u $ shelf gates, 24/48 fF
xshshn shelfn shelfn_n shelfn_p shift_p shift_n vdd vss ctle_mf_shift cn=4u cp=5.7u $ shelf gates, 24/48 fF
xshcm ctrl ctrl_n ctrl_p shift_p shift_n vdd vss ctle_mf_shift cn=4u cp=5.7u $ four correction gates, 24/48 fF

* gm cells, crossed so that the stage does not invert differentially
* 6.1u/12.2u: 3 replica units against 2.6 of load, 0 dB at DC now that the loads sit behind the
* same switches as the gm cells
xgmpn outp inn_n srcn vss sg13_lv_nmos w=6.1u l=0.13u ng=4 ad=1.159p as=1.617p pd=7.62u ps=11.27u
* pmos half of the gm cell, replica ratio 2
xgmpp outp inn_p srcp vdd sg13_lv_pmos w=12.2u l=0.13u ng=4 ad=2.318p as=3.233p pd=13.72u ps=20.42u
* 6.1u: matches xgmpn
xgmnn outn inp_n srcn vss sg13_lv_nmos w=6.1u l=0.13u ng=4 ad=1.159p as=1.617p pd=7.62u ps=11.27u
* 12.2u: matches xgmpp
xgmnp outn inp_p srcp vdd sg13_lv_pmos w=12.2u l=0.13u ng=4 ad=2.318p as=3.233p pd=13.72u ps=20.42u

* active-inductor loads
* 3.2u/6.4u: 1.6 units, the conductance left above the shelf
xldpn outp loadp_n srcn vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.088p pd=3.96u ps=7.76u
* pmos half of the load, replica ratio 2
xldpp outp loadp_p srcp vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u
* 3.2u: matches xldpn
xldnn outn loadn_n srcn vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.088p pd=3.96u ps=7.76u
* 6.4u: matches xldpp
xldnp outn loadn_p srcp vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u
* 7u: about 3.7 kohm, lifts the slow corner back to the shelf at 1 GHz
xrlp outp loadp vss rppd w=0.5u l=7u
* 7u: matches xrlp
xrln outn loadn vss rppd w=0.5u l=7u

* shelf loads
* The shelf inverters see their output through rf and a large gate capacitor, so they load
* the output only below the zero near 30 MHz. Their share of the load conductance sets the shelf.
* 2u/4u: 0.62 of the load above, a 3 dB shelf
xshpn outp shelfp_n srcn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pmos half, replica ratio 2
xshpp outp shelfp_p srcp vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 2u: matches xshpn
xshnn outn shelfn_n srcn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4u: matches xshpp
xshnp outn shelfn_p srcp vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 38u: about 19 kohm, large against the output so the shelf height stays a gm ratio
xrfp outp shelfp vss rppd w=0.5u l=38u
* 38u: matches xrfp
xrfn outn shelfn vss rppd w=0.5u l=38u
* 9.3u x 9.3u: 130 fF across the pair (260 fF a side) puts the zero near 30 MHz with rf
xcs shelfp shelfn cap_cmim w=9.3u l=9.3u

* common-mode control inverters
* 1u/2u: half a unit, enough reach to hold the output CM within a few mV
xcmpn outp ctrl_n srcn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pmos half, replica ratio 2
xcmpp outp ctrl_p srcp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 1u: matches xcmpn
xcmnn outn ctrl_n srcn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2u: matches xcmpp
xcmnp outn ctrl_p srcp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output common-mode sense
* 57u: about 29 kohm a side, under 2 % of gain lost
xrsp outp cmsense vss rppd w=0.5u l=57u
* 57u: matches xrsp
xrsn outn cmsense vss rppd w=0.5u l=57u

* bias from ibn
* 4u/1u: takes the 20 uA from bias_gen at about 0.4 V
xbias ibn ibn vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 4u/1u: 1:1 tail, 20 uA
xtail tail ibn vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* error amplifier against vcm
* 4u/1u: 1 um length for gain and a few mV of offset
xeas error cmsense tail vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 4u/1u: matches xeas
xear mirror vcm tail vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 4u/1u: mirror node within 60 mV of the error node at every corner, small systematic offset
xeld mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 4u/1u: matches xeld
xelo error mirror vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* second gain stage
* 0.5u/1u: quarter unit inverter, about 25 dB more loop gain for 12 uA
xgn ctrl error vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pmos half, replica ratio 2
xgp ctrl error vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 7u x 7u: 74 fF Miller capacitor, loop crossover 23 to 53 MHz with 57 to 76 deg margin
xcm ctrl error cap_cmim w=7u l=7u

**** gate-drive loop (begin) ****
* The replica's current is compared with a mirror of ibn at node sense. The loop's control u is
* the current I_u of xdrv. I_u sets von_n through a long diode and, above the knee, the shift
* current I_s = 0.75 I_u - I_knee. von_p follows from a replica inverter balanced at vcm.

* reference, 21 uA
* 4u/1u: 1:1 with xbias, the replica's tt current over the copy ratio of 5.8
xref sense ibn vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* replica gm cell, four fingers of xgmpn, 1/4 of the stage's NMOS width
* A single 0.65u device gave 7.5 % sigma of stage current at slow_cold, because the kit's length
* mismatch does not shrink with area, and it carried 16 uA/um where the gm fingers carry 20. The
* four units are parallel here and are spread through the gm array in the layout.
xrep0 rep_d rep_g rep_s vss sg13_lv_nmos w=1.525u l=0.13u ad=0.5185p as=0.5185p pd=3.73u ps=3.73u
xrep1 rep_d rep_g rep_s vss sg13_lv_nmos w=1.525u l=0.13u ad=0.5185p as=0.5185p pd=3.73u ps=3.73u
xrep2 rep_d rep_g rep_s vss sg13_lv_nmos w=1.525u l=0.13u ad=0.5185p as=0.5185p pd=3.73u ps=3.73u
xrep3 rep_d rep_g rep_s vss sg13_lv_nmos w=1.525u l=0.13u ad=0.5185p as=0.5185p pd=3.73u ps=3.73u
* 5u: 1/4 of xswn
xreps rep_s von_n vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
* 23.2u/0.5u diode: holds rep_d near the stage's output level
xrepl rep_d rep_d vdd vdd sg13_lv_pmos w=23.2u l=0.5u ng=4 ad=4.408p as=6.148p pd=24.72u ps=36.92u
* 4u/0.5u: copies 1/5.8 of the replica current into sense. A 1:1 copy raised the loop's crossover
* sixfold and left 24 deg of margin at fast. The length keeps the copy within a few percent while
* sense moves 0.3 V over the corners.
xrepm sense rep_d vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* replica string without bypass capacitors, so it adds no pole to the loop
xrsrc rep_g shift_p vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrrn rep_g vcm vss rppd w=0.5u l=38u
xrrp vcm rep_x vss rppd w=0.5u l=38u
xrsnk rep_x shift_n vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* loop compensation
* 58u x 58u: 5 pF, crossover 2.3 to 7.4 MHz with at least 70 deg of margin
xcc sense vdd cap_cmim w=58u l=58u

* control current u
* 2u/1u: I_u of about 3 to 11 uA over the corners
xdrv von_n sense vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* nmos switch on-level
* 0.5u/4u diode: von_n about 0.77 V at the tt value of I_u (6 to 7 uA) and 0.9 V at the slow
* corners; it falls to 0.6 to 0.66 V where the switches limit
xlimn von_n von_n vss vss sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* pmos switch on-level
* A plain mirror of von_n let the nmos switches limit alone at fast and cold, and the CMFB, whose
* devices sit behind the same switches, ran into the rail. The on-level is set instead so that a
* replica inverter on both switches holds its output at vcm.
* replica inverter, one gm cell in four units of each half, spread through the gm array like the
* replica. Single 0.65u and 0.9u devices moved von_p by 93 mV rms over mismatch at slow_cold, 6 %
* of stage current, and their narrow-width offset needed a 0.9u pmos, not 1.3u, to sit near vcm.
* 1.525u: one finger of xgmpn, on the replica's gate
xbaln0 bal rep_g bal_n vss sg13_lv_nmos w=1.525u l=0.13u ad=0.5185p as=0.5185p pd=3.73u ps=3.73u
xbaln1 bal rep_g bal_n vss sg13_lv_nmos w=1.525u l=0.13u ad=0.5185p as=0.5185p pd=3.73u ps=3.73u
xbaln2 bal rep_g bal_n vss sg13_lv_nmos w=1.525u l=0.13u ad=0.5185p as=0.5185p pd=3.73u ps=3.73u
xbaln3 bal rep_g bal_n vss sg13_lv_nmos w=1.525u l=0.13u ad=0.5185p as=0.5185p pd=3.73u ps=3.73u
* 5u: 1/4 of xswn
xbalsn bal_n von_n vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
* 3.05u: one finger of xgmpp, at rep_x; the replica ratio of 2 holds the correction inverters
* within 70 mV of vcm at every corner
xbalp0 bal rep_x bal_p vdd sg13_lv_pmos w=3.05u l=0.13u ad=1.037p as=1.037p pd=6.78u ps=6.78u
xbalp1 bal rep_x bal_p vdd sg13_lv_pmos w=3.05u l=0.13u ad=1.037p as=1.037p pd=6.78u ps=6.78u
xbalp2 bal rep_x bal_p vdd sg13_lv_pmos w=3.05u l=0.13u ad=1.037p as=1.037p pd=6.78u ps=6.78u
xbalp3 bal rep_x bal_p vdd sg13_lv_pmos w=3.05u l=0.13u ad=1.037p as=1.037p pd=6.78u ps=6.78u
* 10u: 1/4 of xswp
xbalsp bal_p von_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* 1u/1u: 5 uA tail for the balance amplifier
xbalt bal_tail ibn vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2u/0.5u pair: von_p rises when the replica output sits above vcm
xbal1 bal_m bal bal_tail vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbal2 von_p vcm bal_tail vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbal3 bal_m bal_m vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbal4 von_p bal_m vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 58u x 58u: 5 pF on von_p, balance loop crossover 0.5 to 15 MHz
xcbal von_p vdd cap_cmim w=58u l=58u

* shift current above the knee
* 1.5u/1u: 0.75 I_u
xdrvs shift_n sense vdd vdd sg13_lv_pmos w=1.5u l=1u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 0.68u/1u: knee at 3.4 uA, so I_s is zero where the switches limit
xknee shift_n ibn vss vss sg13_lv_nmos w=0.68u l=1u ad=0.231p as=0.231p pd=2.04u ps=2.04u
* 2u/2u diode: I_s for every shifter sink
xshn shift_n shift_n vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2u/2u: copies I_s to the pmos side
xshc shift_p shift_n vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4u/2u diode: I_s for every shifter source
xshp shift_p shift_p vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* clamp for a missing ibn
* With ibn at zero, xref and xknee stop, so I_u and I_s fall to zero. The clamp then holds the
* switches on with no shift, which leaves the stage at the plain trip point.
* 0.5u/5u: about 2 uA pull-up, well under xdetn's 10 uA
xdetp miss vss vdd vdd sg13_lv_pmos w=0.5u l=5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 2u/1u: half of ibn
xdetn miss ibn vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* minimum inverter: present is high while ibn flows
xdetin present miss vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdetip present miss vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2u: pulls von_n up against xlimn
xclpn von_n present vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 1u: pulls von_p down while the balance amplifier has no tail
xclpp von_p miss vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire: ~100 um on-level routes to the switches
Cw_von_n von_n vss 10f
Cw_von_p von_p vss 10f
* wire: ~150 um shift bias routes to seven shifters
Cw_shift_n shift_n vss 15f
Cw_shift_p shift_p vss 15f
**** gate-drive loop (end) ****

* wire: ~50 um route
Cw_outp outp vss 5f
* wire: ~50 um route
Cw_outn outn vss 5f
.ends ctle_mf
