* bias_gen reference mirrors
.subckt bias_gen ibias ibn0 ibn1 ibn2 vdd vss

* input diode
* 10u/2u in five fingers: 50 uA at about 0.5 V, 2 um length for mirror accuracy
xin ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u

* nmos mirror to the pmos rail
* 4u/2u, two of the five fingers: 20 uA
xmir pbias ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* 8u/2u: pmos diode for 20 uA
xpd pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* outputs, 20 uA each
* 8u/2u: 1:1 with xpd, to ctle_hf
xout0 ibn0 pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* 8u/2u: 1:1 with xpd, to ctle_mf
xout1 ibn1 pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* 8u/2u: 1:1 with xpd, to ctle_buf
xout2 ibn2 pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
.ends bias_gen
