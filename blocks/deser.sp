* deser retiming and 1:4 deserialiser
.subckt deser_dff ck d q vdd vss
* local clock phases, 0.5u/1u: smallest load on the shared clock net
xcknn ckn ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcknp ckn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xckpn ckp ckn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xckpp ckp ckn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* input inverter isolates the slicer or the previous stage from the master node
xinn db d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinp db d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* master pass gate, open while ck is low, 0.5u each side
xtmn db ckn m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtmp db ckp m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* master forward inverter
xmfn mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmfp mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* master keeper, 0.3u stacks: clocked, so it never fights the pass gate
xmkp1 mk_pm mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkp2 m ckn mk_pm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn2 m ckp mk_nm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn1 mk_nm mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* slave pass gate, open while ck is high
xtsn mb ckp s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtsp mb ckn s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slave forward inverter
xsfn sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsfp sb s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* slave keeper
xskp1 sk_pm sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskp2 s ckp sk_pm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskn2 s ckn sk_nm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskn1 sk_nm sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output inverter, 1u/2u: 10 fF of route and logic input in 30 ps
xqon q sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqop q sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends deser_dff

.subckt deser_dffr ck d rst rstn q vdd vss
* local clock phases, 0.5u/1u: smallest load on the shared clock net
xcknn ckn ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcknp ckn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xckpn ckp ckn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xckpp ckp ckn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* input inverter isolates the slicer or the previous stage from the master node
xinn db d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinp db d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* master pass gate, open while ck is low, 0.5u each side
xtmn db ckn m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtmp db ckp m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* master forward NOR forces mb low in reset, 1u series pmos for a rising edge like the inverter
xmfp1 mf_x rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmfp2 mb m mf_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmfn1 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmfn2 mb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* master keeper, 0.3u stacks: clocked, so it never fights the pass gate
xmkp1 mk_pm mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkp2 m ckn mk_pm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn2 m ckp mk_nm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn1 mk_nm mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* slave pass gate, open while ck is high
xtsn mb ckp s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtsp mb ckn s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slave forward NAND forces sb high in reset, 1u series nmos
xsfn1 sb s sf_x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsfn2 sf_x rstn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsfp1 sb s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsfp2 sb rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* slave keeper
xskp1 sk_pm sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskp2 s ckp sk_pm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskn2 s ckn sk_nm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xskn1 sk_nm sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output inverter, 1u/2u: 10 fF of route and logic input in 30 ps
xqon q sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqop q sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends deser_dffr
.subckt deser d0 d1 e0 e1 ckd ckdb cke ckeb rstn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7 clk250 vdd vss

* clock inputs, 1u/2u first stage as the only load on the data PI
xbckd1n ckd_n ckd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbckd1p ckd_n ckd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckd2n ckd_i ckd_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckd2p ckd_i ckd_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xbckdb1n ckdb_n ckdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbckdb1p ckdb_n ckdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckdb2n ckdb_i ckdb_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckdb2p ckdb_i ckdb_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_ckd ckd_i vss 10f
* wire: ~100 um route
Cw_ckdb ckdb_i vss 5f
* wire: ~50 um route

* cke and ckeb load the edge PI exactly like ckd and ckdb load the data PI, to keep data-to-edge spacing
xbcke1n cke_n cke vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbcke1p cke_n cke vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbcke2n cke_i cke_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbcke2p cke_i cke_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xbckeb1n ckeb_n ckeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbckeb1p ckeb_n ckeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckeb2n ckeb_i ckeb_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbckeb2p ckeb_i ckeb_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reset synchroniser on ckd
xbrst1n rst_a rstn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbrst1p rst_a rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbrst2n rstn_a rst_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbrst2p rstn_a rst_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsync1 ckd_i vdd rst_a rstn_a sync1 vdd vss deser_dffr
xsync2 ckd_i sync1 rst_a rstn_a rsync_n vdd vss deser_dffr
xbrs1n rsync rsync_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbrs1p rsync rsync_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbrs2n rsync_nb rsync vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbrs2p rsync_nb rsync vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* divide by 2 on ckdb, so the 500 MHz edges fall midway between ckd edges
xdiv2 ckdb_i q500n rsync rsync_nb q500 vdd vss deser_dffr
xbq500n q500n q500 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbq500p q500n q500 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbc500n c500 q500n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbc500p c500 q500n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbc500bn c500b q500 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbc500bp c500b q500 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw_c500 c500 vss 6f
* wire: ~60 um route
Cw_c500b c500b vss 8f
* wire: ~80 um route

* divide by 4
xdiv4 c500 q250n rsync rsync_nb q250 vdd vss deser_dffr
xbq250n q250n q250 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbq250p q250n q250 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbc250n c250 q250n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbc250p c250 q250n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbc250bn c250b q250 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbc250bp c250b q250 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw_c250 c250 vss 8f
* wire: ~80 um route
Cw_c250b c250b vss 12f
* wire: ~120 um route

* word clock output, 2u/4u for the logic's clock input and route
xbclkn clk250 q250n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbclkp clk250 q250n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* hold the output register in reset until the first falling c250 edge, so the stale pair in the 250 MHz stage never reaches the outputs
xorel c250b vdd rsync rsync_nb orel_n vdd vss deser_dffr
xbor1n orst orel_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbor1p orst orel_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbor2n orst_n orst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbor2p orst_n orst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw_orst orst vss 12f
* wire: ~120 um route
Cw_orst_n orst_n vss 12f
* wire: ~120 um route

* first retime: d0 and e1 on ckdb, d1 and e0 on ckd
xa_d0 ckdb_i d0 a_d0 vdd vss deser_dff
xa_e1 ckdb_i e1 a_e1 vdd vss deser_dff
xa_d1 ckd_i d1 a_d1 vdd vss deser_dff
xa_e0 ckd_i e0 a_e0 vdd vss deser_dff

* second retime, all on ckd; d0 takes one more stage because it was sampled a period ahead
xb_d0 ckd_i a_d0 b_d0 vdd vss deser_dff
xc_d0 ckd_i b_d0 c_d0 vdd vss deser_dff
xc_e0 ckd_i a_e0 c_e0 vdd vss deser_dff
xc_d1 ckd_i a_d1 c_d1 vdd vss deser_dff
xc_e1 ckd_i a_e1 c_e1 vdd vss deser_dff

* 1:4 of d0
xe_d0 c500 c_d0 e_d0 vdd vss deser_dff
xo_d0 c500b c_d0 o_d0 vdd vss deser_dff
xf_d0 c500b e_d0 f_d0 vdd vss deser_dff
xp_d0 c250 f_d0 p_d0 vdd vss deser_dff
xq_d0 c250 o_d0 q_d0 vdd vss deser_dff
xw0_d0 c250b p_d0 orst orst_n dout0 vdd vss deser_dffr
xw1_d0 c250b q_d0 orst orst_n dout2 vdd vss deser_dffr
xw2_d0 c250b f_d0 orst orst_n dout4 vdd vss deser_dffr
xw3_d0 c250b o_d0 orst orst_n dout6 vdd vss deser_dffr

* 1:4 of e0
xe_e0 c500 c_e0 e_e0 vdd vss deser_dff
xo_e0 c500b c_e0 o_e0 vdd vss deser_dff
xf_e0 c500b e_e0 f_e0 vdd vss deser_dff
xp_e0 c250 f_e0 p_e0 vdd vss deser_dff
xq_e0 c250 o_e0 q_e0 vdd vss deser_dff
xw0_e0 c250b p_e0 orst orst_n eout0 vdd vss deser_dffr
xw1_e0 c250b q_e0 orst orst_n eout2 vdd vss deser_dffr
xw2_e0 c250b f_e0 orst orst_n eout4 vdd vss deser_dffr
xw3_e0 c250b o_e0 orst orst_n eout6 vdd vss deser_dffr

* 1:4 of d1
xe_d1 c500 c_d1 e_d1 vdd vss deser_dff
xo_d1 c500b c_d1 o_d1 vdd vss deser_dff
xf_d1 c500b e_d1 f_d1 vdd vss deser_dff
xp_d1 c250 f_d1 p_d1 vdd vss deser_dff
xq_d1 c250 o_d1 q_d1 vdd vss deser_dff
xw0_d1 c250b p_d1 orst orst_n dout1 vdd vss deser_dffr
xw1_d1 c250b q_d1 orst orst_n dout3 vdd vss deser_dffr
xw2_d1 c250b f_d1 orst orst_n dout5 vdd vss deser_dffr
xw3_d1 c250b o_d1 orst orst_n dout7 vdd vss deser_dffr

* 1:4 of e1
xe_e1 c500 c_e1 e_e1 vdd vss deser_dff
xo_e1 c500b c_e1 o_e1 vdd vss deser_dff
xf_e1 c500b e_e1 f_e1 vdd vss deser_dff
xp_e1 c250 f_e1 p_e1 vdd vss deser_dff
xq_e1 c250 o_e1 q_e1 vdd vss deser_dff
xw0_e1 c250b p_e1 orst orst_n eout1 vdd vss deser_dffr
xw1_e1 c250b q_e1 orst orst_n eout3 vdd vss deser_dffr
xw2_e1 c250b f_e1 orst orst_n eout5 vdd vss deser_dffr
xw3_e1 c250b o_e1 orst orst_n eout7 vdd vss deser_dffr
.ends deser
