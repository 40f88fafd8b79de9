* slicer double-tail latch with SR output
.subckt slicer inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* input stage
xmtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4u: keeps the tail node under 30 mV at slow
xminp dip inp tail vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4u: largest pair inside the 15 fF input budget
xminn din inn tail vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4u: matches xminp
xmrdp dip clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: restores dip within the 500 ps low phase
xmrdn din clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: matches xmrdp

* latch tail clock
xmckn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: drives the latch tail gate in about 20 ps
xmckp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u: twice the nmos for equal edges
xmtail2 tail2 clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 8u: full-rail gate drive sets the regeneration speed

* latch, op rises when inp > inn
xmlnp op on vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u: regeneration gm
xmlnn on op vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u: matches xmlnp
xmlpp op on tail2 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4u: twice the nmos for a mid-rail trip
xmlpn on op tail2 vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4u: matches xmlpp
xmrsp op dip vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u: holds op low in reset and hands over dip
xmrsn on din vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u: matches xmrsp

* output buffers
xmbnp setb op vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: small load on op
xmbpp setb op vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u: drives the set pull-up gate
xmbnn rstb on vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: matches xmbnp
xmbpn rstb on vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u: matches xmbpp

* NAND SR latch with pull-down assist
xmqp1 q setb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3u: set pull-up into 10 fF
xmqp2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: weak keeper, loses to xmqd
xmqn1 q setb qm vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: weak keeper
xmqn2 qm qb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: weak keeper
xmqd q on vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 1.5u: reset pull-down into 10 fF
xmbp1 qb rstb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 3u: matches xmqp1
xmbp2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: weak keeper
xmbn1 qb rstb qbm vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: weak keeper
xmbn2 qbm q vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: weak keeper
xmbd qb op vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 1.5u: matches xmqd

* trim decode, en_n on for positive codes
xmsgi_n trim5b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmsgi_p trim5b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmib0n trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmib0p trimb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmen0a enn0 trimb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmen0b enn0 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmen0c en0m trimb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmen0d enn0 trim5 en0m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmep0a enp0 trimb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmep0b enp0 trim5b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmep0c ep0m trimb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmep0d enp0 trim5b ep0m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmib1n trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmib1p trimb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmen1a enn1 trimb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmen1b enn1 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmen1c en1m trimb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmen1d enn1 trim5 en1m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmep1a enp1 trimb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmep1b enp1 trim5b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmep1c ep1m trimb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmep1d enp1 trim5b ep1m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmib2n trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmib2p trimb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmen2a enn2 trimb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmen2b enn2 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmen2c en2m trimb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmen2d enn2 trim5 en2m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmep2a enp2 trimb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmep2b enp2 trim5b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmep2c ep2m trimb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmep2d enp2 trim5b ep2m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmib3n trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmib3p trimb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmen3a enn3 trimb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmen3b enn3 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmen3c en3m trimb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmen3d enn3 trim5 en3m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmep3a enp3 trimb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmep3b enp3 trim5b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmep3c ep3m trimb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmep3d enp3 trim5b ep3m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmib4n trimb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmib4p trimb4 trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmen4a enn4 trimb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmen4b enn4 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmen4c en4m trimb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmen4d enn4 trim5 en4m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmep4a enp4 trimb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmep4b enp4 trim5b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static logic
xmep4c ep4m trimb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic
xmep4d enp4 trim5b ep4m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static logic

* trim units, binary fingers of one unit each
xmsp0 dip enp0 tp0 vss sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit: switch, length sets the LSB
xmtp0 tp0 inp tail vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit: input pair copy
xmsp1 dip enp1 tp1 vss sg13_lv_nmos w=0.3u l=0.26u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units: switch, length sets the LSB
xmtp1 tp1 inp tail vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units: input pair copy
xmsp2 dip enp2 tp2 vss sg13_lv_nmos w=0.6u l=0.26u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units: switch, length sets the LSB
xmtp2 tp2 inp tail vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units: input pair copy
xmsp3 dip enp3 tp3 vss sg13_lv_nmos w=1.2u l=0.26u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units: switch, length sets the LSB
xmtp3 tp3 inp tail vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units: input pair copy
xmsp4 dip enp4 tp4 vss sg13_lv_nmos w=2.4u l=0.26u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units: switch, length sets the LSB
xmtp4 tp4 inp tail vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units: input pair copy
xmsn0 din enn0 tn0 vss sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit: switch, length sets the LSB
xmtn0 tn0 inn tail vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit: input pair copy
xmsn1 din enn1 tn1 vss sg13_lv_nmos w=0.3u l=0.26u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units: switch, length sets the LSB
xmtn1 tn1 inn tail vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units: input pair copy
xmsn2 din enn2 tn2 vss sg13_lv_nmos w=0.6u l=0.26u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units: switch, length sets the LSB
xmtn2 tn2 inn tail vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units: input pair copy
xmsn3 din enn3 tn3 vss sg13_lv_nmos w=1.2u l=0.26u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units: switch, length sets the LSB
xmtn3 tn3 inn tail vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units: input pair copy
xmsn4 din enn4 tn4 vss sg13_lv_nmos w=2.4u l=0.26u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units: switch, length sets the LSB
xmtn4 tn4 inn tail vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units: input pair copy
.ends slicer
