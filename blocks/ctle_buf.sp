* ctle_buf slicer driver
.subckt ctle_buf inp inn outp outn vcm ibn vdd vss

* source switches, held on
* 14u: about 12 mV drop at 290 uA
xswn srcn vdd vss vss sg13_lv_nmos w=14u l=0.13u ng=7 ad=2.96p as=2.96p pd=18.96u ps=18.96u
* 28u: twice the nmos switch, about 17 mV drop
xswp srcp vss vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7 ad=5.92p as=5.92p pd=34.96u ps=34.96u

* gm cells, crossed so that the stage does not invert differentially
* 6.2u/12.4u: 3.1 units against 2.6 of load, -0.6 dB at DC after the output conductances
xgmpn outp inn srcn vss sg13_lv_nmos w=6.2u l=0.13u ng=3 ad=1.488p as=1.488p pd=9.7067u ps=9.7067u
* pmos half of the gm cell, replica ratio 2
xgmpp outp inn srcp vdd sg13_lv_pmos w=12.4u l=0.13u ng=3 ad=2.976p as=2.976p pd=17.9733u ps=17.9733u
* 6.2u: matches xgmpn
xgmnn outn inp srcn vss sg13_lv_nmos w=6.2u l=0.13u ng=3 ad=1.488p as=1.488p pd=9.7067u ps=9.7067u
* 12.4u: matches xgmpp
xgmnp outn inp srcp vdd sg13_lv_pmos w=12.4u l=0.13u ng=3 ad=2.976p as=2.976p pd=17.9733u ps=17.9733u

* active-inductor loads
* The load gates see the output through rl, so the load impedance rises above a few GHz
* and holds the bandwidth into the slicers with 2.6 units instead of about five.
* 5.2u/10.4u: 2.6 units, 1.7 mS at slow into 120 fF
xldpn outp loadp vss vss sg13_lv_nmos w=5.2u l=0.13u ng=3 ad=1.248p as=1.248p pd=8.3733u ps=8.3733u
* pmos half of the load, replica ratio 2
xldpp outp loadp vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=3 ad=2.496p as=2.496p pd=15.3067u ps=15.3067u
* 5.2u: matches xldpn
xldnn outn loadn vss vss sg13_lv_nmos w=5.2u l=0.13u ng=3 ad=1.248p as=1.248p pd=8.3733u ps=8.3733u
* 10.4u: matches xldpp
xldnp outn loadn vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=3 ad=2.496p as=2.496p pd=15.3067u ps=15.3067u
* 4.5u: about 2.4 kohm, 2.8 GHz bandwidth at slow with under 0.5 dB of peaking at tt
xrlp outp loadp vss rppd w=0.5u l=4.5u
* 4.5u: matches xrlp
xrln outn loadn vss rppd w=0.5u l=4.5u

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

* wire: ~600 um route to the four slicers
Cw_outp outp vss 60f
* wire: ~600 um route to the four slicers
Cw_outn outn vss 60f
.ends ctle_buf
