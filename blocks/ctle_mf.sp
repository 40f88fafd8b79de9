* ctle_mf mid-band shelf stage
.subckt ctle_mf inp inn outp outn vcm ibn vdd vss

* source switches, held on
* 10u: about 17 mV drop at 330 uA, so the gm cells stay near the replica trip point
xswn srcn vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
* 20u: twice the nmos switch, about 25 mV drop
xswp srcp vss vdd vdd sg13_lv_pmos w=20u l=0.13u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u

* gm cells, crossed so that the stage does not invert differentially
* 7u/14u: 3.5 replica units against 2.5 of load, 0 dB at DC after the output conductances
xgmpn outp inn srcn vss sg13_lv_nmos w=7u l=0.13u ng=4 ad=1.33p as=1.855p pd=8.52u ps=12.62u
* pmos half of the gm cell, replica ratio 2
xgmpp outp inn srcp vdd sg13_lv_pmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u
* 7u: matches xgmpn
xgmnn outn inp srcn vss sg13_lv_nmos w=7u l=0.13u ng=4 ad=1.33p as=1.855p pd=8.52u ps=12.62u
* 14u: matches xgmpp
xgmnp outn inp srcp vdd sg13_lv_pmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u

* active-inductor loads
* 3.2u/6.4u: 1.6 units, the conductance left above the shelf
xldpn outp loadp vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.088p pd=3.96u ps=7.76u
* pmos half of the load, replica ratio 2
xldpp outp loadp vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u
* 3.2u: matches xldpn
xldnn outn loadn vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.088p pd=3.96u ps=7.76u
* 6.4u: matches xldpp
xldnp outn loadn vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 ad=1.216p as=2.176p pd=7.16u ps=14.16u
* 7u: about 3.7 kohm, lifts the slow corner back to the shelf at 1 GHz
xrlp outp loadp vss rppd w=0.5u l=7u
* 7u: matches xrlp
xrln outn loadn vss rppd w=0.5u l=7u

* shelf loads
* The shelf inverters see their output through rf and a large gate capacitor, so they load
* the output only below the zero near 30 MHz. Their share of the load conductance sets the shelf.
* 1.8u/3.6u: 0.56 of the load above, a 3 dB shelf
xshpn outp shelfp vss vss sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
* pmos half, replica ratio 2
xshpp outp shelfp vdd vdd sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
* 1.8u: matches xshpn
xshnn outn shelfn vss vss sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.612p pd=4.28u ps=4.28u
* 3.6u: matches xshpp
xshnp outn shelfn vdd vdd sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
* 38u: about 19 kohm, large against the output so the shelf height stays a gm ratio
xrfp outp shelfp vss rppd w=0.5u l=38u
* 38u: matches xrfp
xrfn outn shelfn vss rppd w=0.5u l=38u
* 9.3u x 9.3u: 130 fF across the pair (260 fF a side) puts the zero near 30 MHz with rf
xcs shelfp shelfn cap_cmim w=9.3u l=9.3u

* common-mode control inverters
* 1u/2u: half a unit, enough reach to hold the output CM within a few mV
xcmpn outp ctrl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pmos half, replica ratio 2
xcmpp outp ctrl vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 1u: matches xcmpn
xcmnn outn ctrl vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2u: matches xcmpp
xcmnp outn ctrl vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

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
* 7u x 7u: 74 fF Miller capacitor, loop crossover 25 to 57 MHz with 70 to 75 deg margin
xcm ctrl error cap_cmim w=7u l=7u

* wire: ~50 um route
Cw_outp outp vss 5f
* wire: ~50 um route
Cw_outn outn vss 5f
.ends ctle_mf
