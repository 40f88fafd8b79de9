* deser retime and 1:4 deserialiser

.subckt deser_dff d ckp ckn q vdd vss
* master, transparent while ckp is low
* 0.5u pass gates: smallest pair that writes the latch node well inside a 500 ps phase at slow
xtmn d ckn m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtmp d ckp m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 0.5u/1u forward inverter, the smallest with balanced edges
xmfn mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmfp mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* clocked keeper, 0.3u stacks: it is off while the pass gate writes, so it only has to hold
xmkp1 mk_x mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkp2 m ckn mk_x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn2 m ckp mk_y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn1 mk_y mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* slave, transparent while ckp is high, same sizes as the master
xtsn mb ckp s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtsp mb ckn s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsfn sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsfp sb s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xskp1 sk_x sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskp2 s ckp sk_x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskn2 s ckn sk_y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskn1 sk_y sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output, 1u/2u: 5 fF logic input plus route, or the next flop
xqon q s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqop q s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends deser_dff

.subckt deser_dffi d ckp ckn q vdd vss
* input inverter, 0.5u/1u: about 2 fF on the slicer latch and no pass-gate charge back into it
xinn di d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinp di d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* master, transparent while ckp is low
* 0.5u pass gates: smallest pair that writes the latch node well inside a 500 ps phase at slow
xtmn di ckn m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtmp di ckp m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 0.5u/1u forward inverter, the smallest with balanced edges
xmfn mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmfp mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* clocked keeper, 0.3u stacks: it is off while the pass gate writes, so it only has to hold
xmkp1 mk_x mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkp2 m ckn mk_x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn2 m ckp mk_y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn1 mk_y mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* slave, transparent while ckp is high, same sizes as the master
xtsn mb ckp s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtsp mb ckn s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsfn sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsfp sb s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xskp1 sk_x sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskp2 s ckp sk_x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskn2 s ckn sk_y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskn1 sk_y sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output, 1u/2u: 5 fF logic input plus route, or the next flop
xqon q sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqop q sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends deser_dffi

.subckt deser_dffr d ckp ckn rst rstn q vdd vss
* master, transparent while ckp is low
* 0.5u pass gates: smallest pair that writes the latch node well inside a 500 ps phase at slow
xtmn d ckn m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtmp d ckp m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* NAND forces mb high in reset, 1u series nmos to pull down like the 0.5u inverter
xmfn1 mb m mf_x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmfn2 mf_x rstn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmfp1 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmfp2 mb rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* clocked keeper, 0.3u stacks: it is off while the pass gate writes, so it only has to hold
xmkp1 mk_x mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkp2 m ckn mk_x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn2 m ckp mk_y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn1 mk_y mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* slave, transparent while ckp is high, same sizes as the master
xtsn mb ckp s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtsp mb ckn s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* NOR forces sb low in reset, 2u series pmos to pull up like the 1u inverter
xsfp1 sf_x rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsfp2 sb s sf_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsfn1 sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsfn2 sb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xskp1 sk_x sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskp2 s ckp sk_x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskn2 s ckn sk_y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskn1 sk_y sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output, 1u/2u: 5 fF logic input plus route, or the next flop
xqon q s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqop q s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends deser_dffr

.subckt deser d0 d1 e0 e1 ckd ckdb cke ckeb rstn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7 clk250 vdd vss

* clock inputs
* 1u/2u first stage keeps the PI load to 3u of gate, 2u/4u second stage drives 12 flops and the route
xbckd1n ckd_n ckd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbckd1p ckd_n ckd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckd2n ckd_i ckd_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckd2p ckd_i ckd_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xbckdb1n ckdb_n ckdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbckdb1p ckdb_n ckdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckdb2n ckdb_i ckdb_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckdb2p ckdb_i ckdb_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* wire: ~100 um route
Cw_ckd ckd_i vss 10f
* wire: ~100 um route
Cw_ckdb ckdb_i vss 10f

* edge clock dummies
* cke and ckeb are not used here. They get the same input stages as ckd and ckdb so that both PIs
* see equal loads and keep their 250 ps spacing.
xbcke1n cke_n cke vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbcke1p cke_n cke vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbcke2n cke_i cke_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbcke2p cke_i cke_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xbckeb1n ckeb_n ckeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbckeb1p ckeb_n ckeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckeb2n ckeb_i ckeb_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckeb2p ckeb_i ckeb_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reset synchroniser
* rstn asserts at once and releases on the second ckd edge, so the dividers always start in the same phase.
* 0.5u/1u buffers, reset nets are not timed
xbrst1n rst_a rstn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbrst1p rst_a rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbrst2n rstn_a rst_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbrst2p rstn_a rst_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsync1 vdd ckd_i ckdb_i rst_a rstn_a sync1 vdd vss deser_dffr
xsync2 sync1 ckd_i ckdb_i rst_a rstn_a rsync_n vdd vss deser_dffr
xbrs1n rsync rsync_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbrs1p rsync rsync_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbrs2n rsync_nb rsync vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbrs2p rsync_nb rsync vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* divide by 2
* Clock it on ckdb so that the 500 MHz edges fall midway between the ckd edges where the 1 GHz streams change.
* 0.5u/1u feedback inverter, 1u/2u phase drivers for 6 flops and 80 um each
xdiv2 q500n ckdb_i ckd_i rsync rsync_nb q500 vdd vss deser_dffr
xbq500n q500n q500 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbq500p q500n q500 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbc500n c500 q500n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbc500p c500 q500n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbc500bn c500b q500 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbc500bp c500b q500 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* wire: ~80 um route
Cw_c500 c500 vss 8f
* wire: ~80 um route
Cw_c500b c500b vss 8f

* divide by 4
* 1u/2u feedback inverter, it also drives the word clock driver; 1u/2u phase drivers for 12 flops and 120 um each
xdiv4 q250n c500 c500b rsync rsync_nb q250 vdd vss deser_dffr
xbq250n q250n q250 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbq250p q250n q250 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbc250n c250 q250n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbc250p c250 q250n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbc250bn c250b q250 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbc250bp c250b q250 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* wire: ~120 um route
Cw_c250 c250 vss 12f
* wire: ~120 um route
Cw_c250b c250b vss 12f

* word clock, 2u/4u for the logic clock input and its route
xbclkn clk250 q250n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbclkp clk250 q250n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output reset release
* Hold the output register in reset until the first falling c250 edge after release. The 250 MHz stage
* still holds a pair from before reset, and this keeps it out of the first word.
* 1u/2u buffers for 16 reset inputs
xorel vdd c250b c250 rsync rsync_nb orel_n vdd vss deser_dffr
xbor1n orst orel_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbor1p orst orel_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbor2n orst_n orst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbor2p orst_n orst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* first retime
* Take d0 and e1 on ckdb, half a period from their own sampling edges. On ckd alone e1 misses setup at slow
* and d0 misses hold at fast.
xa_d0 d0 ckdb_i ckd_i a_d0 vdd vss deser_dffi
xa_e1 e1 ckdb_i ckd_i a_e1 vdd vss deser_dffi
xa_d1 d1 ckd_i ckdb_i a_d1 vdd vss deser_dffi
xa_e0 e0 ckd_i ckdb_i a_e0 vdd vss deser_dffi

* second retime on ckd
* On ckd, d0 is one period ahead of the other three streams, so it takes one more stage.
xb_d0 a_d0 ckd_i ckdb_i b_d0 vdd vss deser_dff
xc_d0 h_d0 ckd_i ckdb_i c_d0 vdd vss deser_dff
xc_e0 h_e0 ckd_i ckdb_i c_e0 vdd vss deser_dff
xc_d1 h_d1 ckd_i ckdb_i c_d1 vdd vss deser_dff
xc_e1 a_e1 ckd_i ckdb_i c_e1 vdd vss deser_dff

* hold buffers
* c_d0, c_e0 and c_d1 shift on the same ckd edge that launches their data, so their hold margin is only the
* launching clk-to-q (75 ps at fast). Two inverters with 0.26u channels add about 65 ps there.
xhb1_d0n hn_d0 b_d0 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhb1_d0p hn_d0 b_d0 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhb2_d0n h_d0 hn_d0 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhb2_d0p h_d0 hn_d0 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhb1_e0n hn_e0 a_e0 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhb1_e0p hn_e0 a_e0 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhb2_e0n h_e0 hn_e0 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhb2_e0p h_e0 hn_e0 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhb1_d1n hn_d1 a_d1 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhb1_d1p hn_d1 a_d1 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhb2_d1n h_d1 hn_d1 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhb2_d1p h_d1 hn_d1 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* 1:4 per stream
* e and o take alternate samples on the two 500 MHz phases, f puts e beside o, pf and po hold that pair
* for half a word, and the output register loads both pairs together on c250b. The logic samples the
* outputs on the rising clk250 edge, 2 ns away from any change.

* d0 to dout0, dout2, dout4, dout6
xe_d0 c_d0 c500 c500b e_d0 vdd vss deser_dff
xo_d0 c_d0 c500b c500 o_d0 vdd vss deser_dff
xf_d0 e_d0 c500b c500 f_d0 vdd vss deser_dff
xpf_d0 f_d0 c250 c250b pf_d0 vdd vss deser_dff
xpo_d0 o_d0 c250 c250b po_d0 vdd vss deser_dff
xw0_d0 pf_d0 c250b c250 orst orst_n dout0 vdd vss deser_dffr
xw1_d0 po_d0 c250b c250 orst orst_n dout2 vdd vss deser_dffr
xw2_d0 f_d0 c250b c250 orst orst_n dout4 vdd vss deser_dffr
xw3_d0 o_d0 c250b c250 orst orst_n dout6 vdd vss deser_dffr

* e0 to eout0, eout2, eout4, eout6
xe_e0 c_e0 c500 c500b e_e0 vdd vss deser_dff
xo_e0 c_e0 c500b c500 o_e0 vdd vss deser_dff
xf_e0 e_e0 c500b c500 f_e0 vdd vss deser_dff
xpf_e0 f_e0 c250 c250b pf_e0 vdd vss deser_dff
xpo_e0 o_e0 c250 c250b po_e0 vdd vss deser_dff
xw0_e0 pf_e0 c250b c250 orst orst_n eout0 vdd vss deser_dffr
xw1_e0 po_e0 c250b c250 orst orst_n eout2 vdd vss deser_dffr
xw2_e0 f_e0 c250b c250 orst orst_n eout4 vdd vss deser_dffr
xw3_e0 o_e0 c250b c250 orst orst_n eout6 vdd vss deser_dffr

* d1 to dout1, dout3, dout5, dout7
xe_d1 c_d1 c500 c500b e_d1 vdd vss deser_dff
xo_d1 c_d1 c500b c500 o_d1 vdd vss deser_dff
xf_d1 e_d1 c500b c500 f_d1 vdd vss deser_dff
xpf_d1 f_d1 c250 c250b pf_d1 vdd vss deser_dff
xpo_d1 o_d1 c250 c250b po_d1 vdd vss deser_dff
xw0_d1 pf_d1 c250b c250 orst orst_n dout1 vdd vss deser_dffr
xw1_d1 po_d1 c250b c250 orst orst_n dout3 vdd vss deser_dffr
xw2_d1 f_d1 c250b c250 orst orst_n dout5 vdd vss deser_dffr
xw3_d1 o_d1 c250b c250 orst orst_n dout7 vdd vss deser_dffr

* e1 to eout1, eout3, eout5, eout7
xe_e1 c_e1 c500 c500b e_e1 vdd vss deser_dff
xo_e1 c_e1 c500b c500 o_e1 vdd vss deser_dff
xf_e1 e_e1 c500b c500 f_e1 vdd vss deser_dff
xpf_e1 f_e1 c250 c250b pf_e1 vdd vss deser_dff
xpo_e1 o_e1 c250 c250b po_e1 vdd vss deser_dff
xw0_e1 pf_e1 c250b c250 orst orst_n eout1 vdd vss deser_dffr
xw1_e1 po_e1 c250b c250 orst orst_n eout3 vdd vss deser_dffr
xw2_e1 f_e1 c250b c250 orst orst_n eout5 vdd vss deser_dffr
xw3_e1 o_e1 c250b c250 orst orst_n eout7 vdd vss deser_dffr
.ends deser
