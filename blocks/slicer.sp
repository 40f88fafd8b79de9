* slicer double-tail latch with SR output and ladder trim

.subckt slicer_bit trim nodep noden vdd vss
* buffer the bit, low for the falling ladder and high for the rising one
xmin bitb trim vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5u: 2 to 4k, near 1 % of the leg
xmip bitb trim vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: matches the nmos resistance
xmon bit bitb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5u: as xmin
xmop bit bitb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: as xmip
* drive one leg of each ladder
xrlp bitb nodep vss rppd w=0.5u l=394u $ 200k leg, 2R
xrln bit noden vss rppd w=0.5u l=394u $ 200k leg, 2R
.ends slicer_bit

.subckt slicer inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vcms vdd vss

* integrate on dip and din while clk is high, the trim pair beside the input pair
* The input pair is two 3.43u fingers and the trim pair one, so the input pair carries two thirds of the tail
* current and the latch offset refers back with more gain. Fingers are separate devices because the kit's
* 2 nm length mismatch is drawn once a device and only averages over several.
xmtail tail clk vss vss sg13_lv_nmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u $ 0.75u: small current, so dip and din integrate longer
xminp1 dip inp tail vss sg13_lv_nmos w=3.43u l=0.13u ad=1.1662p as=1.1662p pd=7.54u ps=7.54u $ 3.43u: one finger, two inside the input load budget
xminp2 dip inp tail vss sg13_lv_nmos w=3.43u l=0.13u ad=1.1662p as=1.1662p pd=7.54u ps=7.54u $ 3.43u: as xminp1
xminn1 din inn tail vss sg13_lv_nmos w=3.43u l=0.13u ad=1.1662p as=1.1662p pd=7.54u ps=7.54u $ 3.43u: matches xminp1
xminn2 din inn tail vss sg13_lv_nmos w=3.43u l=0.13u ad=1.1662p as=1.1662p pd=7.54u ps=7.54u $ 3.43u: matches xminp1
xmtrp dip tp tail vss sg13_lv_nmos w=3.43u l=0.13u ad=1.1662p as=1.1662p pd=7.54u ps=7.54u $ 3.43u: one input finger, so the step tracks the pair
xmtrn din tn tail vss sg13_lv_nmos w=3.43u l=0.13u ad=1.1662p as=1.1662p pd=7.54u ps=7.54u $ 3.43u: matches xmtrp
xmrdp dip clk vdd vdd sg13_lv_pmos w=1.35u l=0.13u ad=0.459p as=0.459p pd=3.38u ps=3.38u $ 1.35u: restores dip within 100 ps of clk falling
xmrdn din clk vdd vdd sg13_lv_pmos w=1.35u l=0.13u ad=0.459p as=0.459p pd=3.38u ps=3.38u $ 1.35u: matches xmrdp
* wire: ~10 um route
Cw_dip dip vss 1f
* wire: ~10 um route
Cw_din din vss 1f

* invert clk for the latch tail
xmckn clkb clk vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4u: turns the latch on soon after clk at slow
xmckp clkb clk vdd vdd sg13_lv_pmos w=6.12u l=0.13u ad=2.0808p as=2.0808p pd=12.92u ps=12.92u $ 6.12u: restores clkb within the low phase

* regenerate, op rises when inp > inn
* The pmos pair is the largest source of offset, so each side is three separate fingers.
xmtail2 tail2 clkb vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 12u: latch current, less of it lowers the pmos offset
xmlpp1 op on tail2 vdd sg13_lv_pmos w=2.33u l=0.13u ad=0.7922p as=0.7922p pd=5.34u ps=5.34u $ 2.33u: three carry the regeneration
xmlpp2 op on tail2 vdd sg13_lv_pmos w=2.33u l=0.13u ad=0.7922p as=0.7922p pd=5.34u ps=5.34u $ 2.33u: as xmlpp1
xmlpp3 op on tail2 vdd sg13_lv_pmos w=2.33u l=0.13u ad=0.7922p as=0.7922p pd=5.34u ps=5.34u $ 2.33u: as xmlpp1
xmlpn1 on op tail2 vdd sg13_lv_pmos w=2.33u l=0.13u ad=0.7922p as=0.7922p pd=5.34u ps=5.34u $ 2.33u: matches xmlpp1
xmlpn2 on op tail2 vdd sg13_lv_pmos w=2.33u l=0.13u ad=0.7922p as=0.7922p pd=5.34u ps=5.34u $ 2.33u: matches xmlpp1
xmlpn3 on op tail2 vdd sg13_lv_pmos w=2.33u l=0.13u ad=0.7922p as=0.7922p pd=5.34u ps=5.34u $ 2.33u: matches xmlpp1
xmlnp op on vss vss sg13_lv_nmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u $ 0.35u: small, only pulls the losing side to vss
xmlnn on op vss vss sg13_lv_nmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u $ 0.35u: matches xmlnp
xmrsp1 op dip vss vss sg13_lv_nmos w=0.89u l=0.13u ad=0.3026p as=0.3026p pd=2.46u ps=2.46u $ 0.89u: three hold op low until dip falls, and outweigh the pmos offset
xmrsp2 op dip vss vss sg13_lv_nmos w=0.89u l=0.13u ad=0.3026p as=0.3026p pd=2.46u ps=2.46u $ 0.89u: as xmrsp1
xmrsp3 op dip vss vss sg13_lv_nmos w=0.89u l=0.13u ad=0.3026p as=0.3026p pd=2.46u ps=2.46u $ 0.89u: as xmrsp1
xmrsn1 on din vss vss sg13_lv_nmos w=0.89u l=0.13u ad=0.3026p as=0.3026p pd=2.46u ps=2.46u $ 0.89u: matches xmrsp1
xmrsn2 on din vss vss sg13_lv_nmos w=0.89u l=0.13u ad=0.3026p as=0.3026p pd=2.46u ps=2.46u $ 0.89u: matches xmrsp1
xmrsn3 on din vss vss sg13_lv_nmos w=0.89u l=0.13u ad=0.3026p as=0.3026p pd=2.46u ps=2.46u $ 0.89u: matches xmrsp1
* wire: ~10 um route
Cw_op op vss 1f
* wire: ~10 um route
Cw_on on vss 1f

* buffer the latch outputs
xmbnp setb op vss vss sg13_lv_nmos w=0.55u l=0.13u ad=0.187p as=0.187p pd=1.78u ps=1.78u $ 0.55u: light load on op
xmbpp setb op vdd vdd sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u $ 1.1u: twice the nmos
xmbnn rstb on vss vss sg13_lv_nmos w=0.55u l=0.13u ad=0.187p as=0.187p pd=1.78u ps=1.78u $ 0.55u: matches xmbnp
xmbpn rstb on vdd vdd sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u $ 1.1u: matches xmbpp

* hold q through precharge
* The NAND keepers are weak and each output has its own pull-down from the opposite latch node, so neither
* output waits for the other NAND to flip before it can move.
xmqp1 q setb vdd vdd sg13_lv_pmos w=1.16u l=0.13u ad=0.3944p as=0.3944p pd=3u ps=3u $ 1.16u: pulls q up into 10 fF
xmqp2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: keeper, loses to xmqd
xmqn1 q setb qm vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: keeper
xmqn2 qm qb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: keeper
xmqd q on vss vss sg13_lv_nmos w=0.58u l=0.13u ad=0.1972p as=0.1972p pd=1.84u ps=1.84u $ 0.58u: pulls q down into 10 fF
xmbp1 qb rstb vdd vdd sg13_lv_pmos w=1.16u l=0.13u ad=0.3944p as=0.3944p pd=3u ps=3u $ 1.16u: matches xmqp1
xmbp2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: keeper
xmbn1 qb rstb qbm vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: keeper
xmbn2 qbm q vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: keeper
xmbd qb op vss vss sg13_lv_nmos w=0.58u l=0.13u ad=0.1972p as=0.1972p pd=1.84u ps=1.84u $ 0.58u: matches xmqd

* build the two trim ladders, rising on ln and falling on lp
* The legs swing between the rails. A ladder fed from the taps of a 10 uA string was not monotonic,
* because each code loaded the taps differently.
xbit0 trim0 lp0 ln0 vdd vss slicer_bit $ weight 1
xbit1 trim1 lp1 ln1 vdd vss slicer_bit $ weight 2
xbit2 trim2 lp2 ln2 vdd vss slicer_bit $ weight 4
xbit3 trim3 lp3 ln3 vdd vss slicer_bit $ weight 8
xbit4 trim4 lp4 ln4 vdd vss slicer_bit $ weight 16
xbit5 trim5 lp5 ln5 vdd vss slicer_bit $ weight 32
xrnt ln0 vss vss rppd w=0.5u l=394u $ 200k, ends the rising ladder at vss
xrn1 ln0 ln1 vss rppd w=0.5u l=394u m=2 $ 100k, R as two legs in parallel
xrn2 ln1 ln2 vss rppd w=0.5u l=394u m=2 $ 100k
xrn3 ln2 ln3 vss rppd w=0.5u l=394u m=2 $ 100k
xrn4 ln3 ln4 vss rppd w=0.5u l=394u m=2 $ 100k
xrn5 ln4 ln5 vss rppd w=0.5u l=394u m=2 $ 100k
xrpt lp0 vdd vss rppd w=0.5u l=394u $ 200k, ends the falling ladder at vdd
xrp1 lp0 lp1 vss rppd w=0.5u l=394u m=2 $ 100k
xrp2 lp1 lp2 vss rppd w=0.5u l=394u m=2 $ 100k
xrp3 lp2 lp3 vss rppd w=0.5u l=394u m=2 $ 100k
xrp4 lp3 lp4 vss rppd w=0.5u l=394u m=2 $ 100k
xrp5 lp4 lp5 vss rppd w=0.5u l=394u m=2 $ 100k

* scale both ladders down about vcms
* The two dividers are mirror images, so at code 0 both outputs sit at the same level near vcms and no
* net current flows into vcms at any code. 9.9:1 between the vcms arm and the ladder arm sets 3.0 mV a code
* between the trim gates, which the one-finger trim pair turns into about 1.7 mV at the input. Each
* divider still presents 13.6k to its MIM, so the settling time is unchanged.
xrna ln5 trhi vss rppd w=0.5u l=136.8u $ 69.5k, with the ladder's own 100k the ladder arm
xrnc trhi vcms vss rppd w=0.5u l=33.63u $ 17.2k, vcms arm
xrne trhi vdd vss rppd w=0.5u l=528.6u $ 268k, lifts code 0 to 0.62 vdd
xrnf trhi vdd vss rppd w=0.5u l=333.9u $ 170k, matches the ladder arm of the other side
xrpa lp5 trlo vss rppd w=0.5u l=136.8u $ 69.5k, as xrna
xrpc trlo vcms vss rppd w=0.5u l=33.63u $ 17.2k, as xrnc
xrpe trlo vdd vss rppd w=0.5u l=528.6u $ 268k, as xrne
xrpf trlo vss vss rppd w=0.5u l=333.9u $ 170k, as xrnf

* swap the trim gates for negative codes
* A positive code raises tn above tp, so the trip point moves to inp above inn.
xmsgn sgnb trim6 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmsgp sgnb trim6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static
xmsnn tn trim6 trhi vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u: carries no dc current, sets the settling with xctn
xmspp tp trim6 trlo vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u: as xmsnn
xmsnp tn sgnb trlo vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u: as xmsnn
xmspn tp sgnb trhi vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u: as xmsnn
xctn tn vss cap_cmim w=24u l=24u $ 860 fF: the swing of din kicked a 100 fF gate by several mV a cycle
xctp tp vss cap_cmim w=24u l=24u $ 860 fF: as xctn
.ends slicer
