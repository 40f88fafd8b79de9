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

* trim sign
xmsgi_n trim5b trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5u: static inverter
xmsgi_p trim5b trim5 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: static inverter
xmsgp tp trim5 tail vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4u: carries all 31 units with little drop
xmsgn tn trim5b tail vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4u: matches xmsgp

* trim units, binary fingers of one unit each
xmtp0 dip inp tp0 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit: input pair copy
xmsp0 tp0 trim0 tp vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit: switch
xmtp1 dip inp tp1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units: input pair copy
xmsp1 tp1 trim1 tp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units: switch
xmtp2 dip inp tp2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units: input pair copy
xmsp2 tp2 trim2 tp vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units: switch
xmtp3 dip inp tp3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units: input pair copy
xmsp3 tp3 trim3 tp vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units: switch
xmtp4 dip inp tp4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units: input pair copy
xmsp4 tp4 trim4 tp vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units: switch
xmtn0 din inn tn0 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit: input pair copy
xmsn0 tn0 trim0 tn vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit: switch
xmtn1 din inn tn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units: input pair copy
xmsn1 tn1 trim1 tn vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units: switch
xmtn2 din inn tn2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units: input pair copy
xmsn2 tn2 trim2 tn vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units: switch
xmtn3 din inn tn3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units: input pair copy
xmsn3 tn3 trim3 tn vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units: switch
xmtn4 din inn tn4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units: input pair copy
xmsn4 tn4 trim4 tn vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units: switch
.ends slicer
