* ctle_buf slicer driver

* gate level shifter
* xn = x + I_s R_s for the NMOS gates, xp = x - I_s R_s for the PMOS gates. Source and sink carry the
* same mirrored current, so the signal node x sees no net DC current.
.subckt ctle_buf_shift x xn xp biasp biasn vdd vss rlen=38u cn=7.5u cp=10.6u
* 4u/2u: 1:1 with the shift bias diode; the area keeps the shift mismatch between the two input
* shifters near 3 % sigma by the kit's mismatch figures, about 4 mV of input offset at slow_cold
xsrc xn biasp vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrn xn x vss rppd w=0.5u l={rlen}
xcn xn x cap_cmim w={cn} l={cn}
xrp x xp vss rppd w=0.5u l={rlen}
xcp x xp cap_cmim w={cp} l={cp}
* 2u/2u: 1:1 with the shift bias diode
xsnk xp biasn vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends ctle_buf_shift

.subckt ctle_buf inp inn outp outn vcm vcms ibn vdd vss

* slicer common-mode reference, 0.625 vdd
* eight 14u units, 3 over 5: about 20 uA, ratio set by matched pieces only
xdivt1 vdd divt1 vss rppd w=0.5u l=14u
xdivt2 divt1 divt2 vss rppd w=0.5u l=14u
xdivt3 divt2 cmsref vss rppd w=0.5u l=14u
xdivb1 cmsref divb1 vss rppd w=0.5u l=14u
xdivb2 divb1 divb2 vss rppd w=0.5u l=14u
xdivb3 divb2 divb3 vss rppd w=0.5u l=14u
xdivb4 divb3 divb4 vss rppd w=0.5u l=14u
xdivb5 divb4 vss vss rppd w=0.5u l=14u
* bypass split 5 to 3 across the rails, so supply noise divides as the DC does
xcmst vdd cmsref cap_cmim w=20u l=20u
xcmsb cmsref vss cap_cmim w=16u l=16u

* vcms buffer
* The divider's 14 kohm would move vcms by 14 mV a uA of the slicers' trim current, so a two-stage
* follower drives vcms: about 0.13 mV a uA at DC, sinks up to 40 uA and sources more.
* 2u/1u: 10 uA tail
xvbt vb_tail ibn vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4u/1u pair: a few mV of offset
xvbi vb_m vcms vb_tail vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xvbf vb_o cmsref vb_tail vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xvbm vb_m vb_m vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xvbn vb_o vb_m vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 16u/0.5u: 40 uA at half the mirror's density, for the gm that keeps vcms stiff
xvbo vcms vb_o vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* 8u/1u: 40 uA sink, the most slicer current vcms can take
xvbs vcms ibn vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* 0.5 pF Miller capacitor with 2.3 kohm in series against 1 pF at vcms: crossover 36 MHz, 62 deg at tt
xvbc vb_o vb_z cap_cmim w=18u l=18u
xvbr vb_z vcms vss rppd w=0.5u l=4.5u
xvbl vcms vss cap_cmim w=26u l=26u
* 1u: ties vcms to the divider while ibn is missing and the buffer has no bias
xvbk vcms present cmsref vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* load gate offset
* The loads sit at vcms, above the stage's trip point, so their gates are moved down by
* vcms - vcm. I_off = (vcms - vcm) / (R_s + 2 R_l) is pulled from both nodes of each load
* shifter; the shifter then carries I_s - I_off above and I_s + I_off below the load gate node,
* and the net 2 I_off through rl makes up the rest of the offset.
* 47u: R_s + 2 R_l, same rppd
xofr vcms off_m vss rppd w=0.5u l=47u
* 1u/1u: 5 uA tail
xoft off_tail ibn vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2u/0.5u pair, inputs at vcm
xofa off_d off_m off_tail vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xofb off_g vcm off_tail vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xofc off_d off_d vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xofe off_g off_d vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2u/1u: holds off_m at vcm, and the four copies below pull I_off
xofs off_m off_g vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xofpn loadp_n off_g vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xofpp loadp_p off_g vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xofnn loadn_n off_g vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xofnp loadn_p off_g vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 0.5u: turns the offset off with ibn missing, when the amplifier would drive off_g high
xofk off_g miss vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* source switches, on-level from the gate-drive loop
* 20u: about 50 mV drop at tt (von_n 0.76 to 0.79 V), 30 mV at the slow corners
xswn srcn von_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=4.4p as=4.4p pd=28.4u ps=28.4u
* 40u: twice the nmos switch
xswp srcp von_p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=8.8p as=8.8p pd=56.8u ps=56.8u

* gate level shifters
* Every shifter has R_s = 20 kohm and C_s about six times the gate it drives, so the gm cells,
* loads and correction inverters share one doublet and it cancels in the gain. The gm cells'
* shifters have twice that, because Miller capacitance adds to their gates.
xshinp inp inp_n inp_p shift_p shift_n vdd vss ctle_buf_shift cn=9.6u cp=13.6u $ gm cell gates, 140/280 fF
xshinn inn inn_n inn_p shift_p shift_n vdd vss ctle_buf_shift cn=9.6u cp=13.6u $ gm cell gates, 140/280 fF
xshldp loadp loadp_n loadp_p shift_p shift_n vdd vss ctle_buf_shift cn=6.4u cp=9.1u $ active-inductor gates, 62/125 fF
xshldn loadn loadn_n loadn_p shift_p shift_n vdd vss ctle_buf_shift cn=6.4u cp=9.1u $ active-inductor gates, 62/125 fF
xshcm ctrl ctrl_n ctrl_p shift_p shift_n vdd vss ctle_buf_shift cn=4u cp=5.7u $ four correction gates, 24/48 fF

* gm cells, crossed so that the stage does not invert differentially
* 5.8u/11.6u: 2.9 units against 2.6 of load, -0.3 dB at DC now that the loads sit behind the
* same switches as the gm cells. Nine fingers of 0.644u/1.289u, the replica's unit.
xgmpn outp inn_n srcn vss sg13_lv_nmos w=5.8u l=0.13u ng=9 ad=1.199p as=1.199p pd=10.16u ps=10.16u
* pmos half of the gm cell, replica ratio 2
xgmpp outp inn_p srcp vdd sg13_lv_pmos w=11.6u l=0.13u ng=9 ad=2.397p as=2.397p pd=16.61u ps=16.61u
* 5.8u: matches xgmpn
xgmnn outn inp_n srcn vss sg13_lv_nmos w=5.8u l=0.13u ng=9 ad=1.199p as=1.199p pd=10.16u ps=10.16u
* 11.6u: matches xgmpp
xgmnp outn inp_p srcp vdd sg13_lv_pmos w=11.6u l=0.13u ng=9 ad=2.397p as=2.397p pd=16.61u ps=16.61u

* active-inductor loads
* The load gates see the output through rl, so the load impedance rises above a few GHz
* and holds the bandwidth into the slicers with 2.6 units instead of about five.
* 5.2u/10.4u: 2.6 units into 120 fF
xldpn outp loadp_n srcn vss sg13_lv_nmos w=5.2u l=0.13u ng=3 ad=1.248p as=1.248p pd=8.3733u ps=8.3733u
* pmos half of the load, replica ratio 2
xldpp outp loadp_p srcp vdd sg13_lv_pmos w=10.4u l=0.13u ng=3 ad=2.496p as=2.496p pd=15.3067u ps=15.3067u
* 5.2u: matches xldpn
xldnn outn loadn_n srcn vss sg13_lv_nmos w=5.2u l=0.13u ng=3 ad=1.248p as=1.248p pd=8.3733u ps=8.3733u
* 10.4u: matches xldpp
xldnp outn loadn_p srcp vdd sg13_lv_pmos w=10.4u l=0.13u ng=3 ad=2.496p as=2.496p pd=15.3067u ps=15.3067u
* 4.5u: about 2.4 kohm, 3.1 to 4.4 GHz over the corners with 1.0 dB of peaking at tt
xrlp outp loadp vss rppd w=0.5u l=4.5u
* 4.5u: matches xrlp
xrln outn loadn vss rppd w=0.5u l=4.5u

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

* error amplifier against vcms
* 4u/1u: 1 um length for gain and a few mV of offset
xeas error cmsense tail vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 4u/1u: matches xeas
xear mirror vcms tail vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 4u/1u: mirror node within 60 mV of the error node at every corner, small systematic offset
xeld mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 4u/1u: matches xeld
xelo error mirror vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* second gain stage
* 0.5u/1u: quarter unit inverter, about 25 dB more loop gain for 12 uA
xgn ctrl error vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pmos half, replica ratio 2
xgp ctrl error vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 7u x 7u: 74 fF Miller capacitor, loop crossover 24 to 57 MHz with 52 to 73 deg margin
xcm ctrl error cap_cmim w=7u l=7u

**** gate-drive loop (begin) ****
* The replica's current is compared with a mirror of ibn at node sense. The loop's control u is
* the current I_u of xdrv. I_u sets von_n through a long diode and, above the knee, the shift
* current I_s = 0.75 I_u - I_knee. von_p follows from the CMFB's control.

* reference, 48 uA
* 9.6u/1u: 2.4 times ibn, four units' share of the tt target
xref sense ibn vss vss sg13_lv_nmos w=9.6u l=1u ng=2 ad=1.824p as=3.264p pd=10.36u ps=20.56u

* replica gm cell, four units of the gm cells' 0.644u finger
* Each unit carries its own length error, which does not shrink with area, so the replica is four
* separate devices. In the layout they are spread through the gm array.
xrep1 rep_d rep_g rep_s vss sg13_lv_nmos w=0.644u l=0.13u ad=0.219p as=0.219p pd=1.97u ps=1.97u
xrep2 rep_d rep_g rep_s vss sg13_lv_nmos w=0.644u l=0.13u ad=0.219p as=0.219p pd=1.97u ps=1.97u
xrep3 rep_d rep_g rep_s vss sg13_lv_nmos w=0.644u l=0.13u ad=0.219p as=0.219p pd=1.97u ps=1.97u
xrep4 rep_d rep_g rep_s vss sg13_lv_nmos w=0.644u l=0.13u ad=0.219p as=0.219p pd=1.97u ps=1.97u
* 2u: 1/10 of xswn
xreps rep_s von_n vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 10.4u/0.5u diode: holds rep_d near the stage's output level
xrepl rep_d rep_d vdd vdd sg13_lv_pmos w=10.4u l=0.5u ng=2 ad=1.976p as=3.536p pd=11.16u ps=22.16u
* 10.4u/0.5u: copies the replica current into sense; the length keeps the copy within a few
* percent while sense moves 0.3 V over the corners
xrepm sense rep_d vdd vdd sg13_lv_pmos w=10.4u l=0.5u ng=2 ad=1.976p as=3.536p pd=11.16u ps=22.16u
* replica string without bypass capacitors, so it adds no pole to the loop
xrsrc rep_g shift_p vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrrn rep_g vcm vss rppd w=0.5u l=38u
xrrp vcm rep_x vss rppd w=0.5u l=38u
xrsnk rep_x shift_n vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* loop compensation
* 58u x 58u: 5 pF, crossover 5 to 15 MHz with 56 to 76 deg of margin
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
* devices sit behind the same switches, ran into the rail. A replica inverter held at vcm then set
* von_p, but with the outputs at vcms the stage's balance moved so far with mismatch that the
* correction inverters railed in ff_wcs samples. von_p is now trimmed slowly so that the CMFB's own
* control rests at vcm, where the correction inverters have their full reach both ways.
* 52k: keeps the balance amplifier's gate off ctrl, and the unit deck opens this loop at bal
xbalr ctrl bal vss rppd w=0.5u l=100u
* 1u/1u: 5 uA tail for the balance amplifier
xbalt bal_tail ibn vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2u/0.5u pair: von_p rises when ctrl sits above vcm, so the pmos side weakens
xbal1 bal_m bal bal_tail vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbal2 von_p vcm bal_tail vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbal3 bal_m bal_m vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbal4 von_p bal_m vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 58u x 58u: 5 pF on von_p, balance loop crossover 0.5 to 10 MHz, well under the CM loop's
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
* wire: ~150 um shift bias routes to five shifters
Cw_shift_n shift_n vss 15f
Cw_shift_p shift_p vss 15f
**** gate-drive loop (end) ****

* wire: ~600 um route to the four slicers
Cw_outp outp vss 60f
* wire: ~600 um route to the four slicers
Cw_outn outn vss 60f
.ends ctle_buf
