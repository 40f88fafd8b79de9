* pi quadrature phase interpolator

* static inverter
.subckt pi_inv in out vdd vss wn=0.3u wp=0.6u
xmn out in vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends pi_inv

* tristate inverter, on while enn is high and enp is low
.subckt pi_tri in out enn enp vdd vss wn=0.4u wp=0.8u
xmpc p in vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xmpe out enp p vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xmne out enn n vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xmnc n in vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends pi_tri

* one mixing path: bank muxes, filtered bank lines, sixteen unit pairs
.subckt pi_path a0 a1 b0 b1 sat sab sbt sbb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w0b w1b w2b w3b w4b w5b w6b w7b w8b w9b w10b w11b w12b w13b w14b w15b mix vdd vss

* select each bank's phase
xmuxa0 a0 ma sab sat vdd vss pi_tri wn=1u wp=2u $ drives one line driver
xmuxa1 a1 ma sat sab vdd vss pi_tri wn=1u wp=2u $ drives one line driver
xmuxb0 b0 mb sbb sbt vdd vss pi_tri wn=1u wp=2u $ drives one line driver
xmuxb1 b1 mb sbt sbb vdd vss pi_tri wn=1u wp=2u $ drives one line driver

* drive and filter the bank lines
* The lines are slowed by rppd and MIM rather than by weak drivers, because their product moves only
* about 20 % over the corners. A longer resistor straightens the steps at fast_hot and bends them
* at slow, and 6.5 um splits the difference.
xdrva ma dna vdd vss pi_inv wn=2u wp=4u $ well under the line resistor
xdrvb mb dnb vdd vss pi_inv wn=2u wp=4u $ well under the line resistor
xrla dna lna vss rppd w=1u l=6.5u $ 1.8k, about 0.15 ns with the line load
xrlb dnb lnb vss rppd w=1u l=6.5u $ 1.8k
xcla lna vss cap_cmim w=6u l=6u $ 54 fF, about as much as the unit gates
xclb lnb vss cap_cmim w=6u l=6u $ 54 fF
xua0 lna mix w0b w0 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub0 lnb mix w0 w0b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua1 lna mix w1b w1 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub1 lnb mix w1 w1b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua2 lna mix w2b w2 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub2 lnb mix w2 w2b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua3 lna mix w3b w3 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub3 lnb mix w3 w3b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua4 lna mix w4b w4 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub4 lnb mix w4 w4b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua5 lna mix w5b w5 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub5 lnb mix w5 w5b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua6 lna mix w6b w6 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub6 lnb mix w6 w6b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua7 lna mix w7b w7 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub7 lnb mix w7 w7b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua8 lna mix w8b w8 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub8 lnb mix w8 w8b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua9 lna mix w9b w9 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub9 lnb mix w9 w9b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua10 lna mix w10b w10 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub10 lnb mix w10 w10b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua11 lna mix w11b w11 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub11 lnb mix w11 w11b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua12 lna mix w12b w12 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub12 lnb mix w12 w12b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua13 lna mix w13b w13 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub13 lnb mix w13 w13b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua14 lna mix w14b w14 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub14 lnb mix w14 w14b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xua15 lna mix w15b w15 vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
xub15 lnb mix w15 w15b vdd vss pi_tri wn=0.4u wp=0.8u $ one sixteenth of the mix drive
* wire: ~50 um along the units
cw_mix mix vss 5f
.ends pi_path

* square one path's mix and split it into a matched pair
.subckt pi_split mix pb ib vdd vss
xsq mix sq vdd vss pi_inv wn=1u wp=2u $ light load on the mix node, mid-rail trip
xia sq ia vdd vss pi_inv wn=0.7u wp=1.4u $ slowed to match the pass gate
xmpan pa vdd sq vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pass gate, always on
xmpap pa vss sq vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pass gate, always on
xib ia ib vdd vss pi_inv wn=0.7u wp=1.4u $ drives half the gate that pb drives
xpb pa pb vdd vss pi_inv wn=1u wp=2u $ drives one output PMOS
xkib ib pb vdd vss pi_inv wn=0.5u wp=1u $ half of the stage it couples
xkpb pb ib vdd vss pi_inv wn=0.5u wp=1u $ half of the stage it couples
.ends pi_split

.subckt pi ck0 ck90 ck180 ck270 sa sb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 ck ckb vdd vss

* rebuild both polarities of the selects and weights
xsab sa sab vdd vss pi_inv $ static, small
xsat sab sat vdd vss pi_inv $ static, small
xsbb sb sbb vdd vss pi_inv $ static, small
xsbt sbb sbt vdd vss pi_inv $ static, small
xw0b w0 w0b vdd vss pi_inv $ static, small
xw1b w1 w1b vdd vss pi_inv $ static, small
xw2b w2 w2b vdd vss pi_inv $ static, small
xw3b w3 w3b vdd vss pi_inv $ static, small
xw4b w4 w4b vdd vss pi_inv $ static, small
xw5b w5 w5b vdd vss pi_inv $ static, small
xw6b w6 w6b vdd vss pi_inv $ static, small
xw7b w7 w7b vdd vss pi_inv $ static, small
xw8b w8 w8b vdd vss pi_inv $ static, small
xw9b w9 w9b vdd vss pi_inv $ static, small
xw10b w10 w10b vdd vss pi_inv $ static, small
xw11b w11 w11b vdd vss pi_inv $ static, small
xw12b w12 w12b vdd vss pi_inv $ static, small
xw13b w13 w13b vdd vss pi_inv $ static, small
xw14b w14 w14b vdd vss pi_inv $ static, small
xw15b w15 w15b vdd vss pi_inv $ static, small

* mix the code's phase and the phase 500 ps later
* Path two takes the opposite phase on each bank, so its mix is path one's mix shifted by half a
* period. The outputs take only the falling mix edges, ck rising on path one's and falling on path
* two's, so the duty does not depend on how the mix rises.
xpath1 ck0 ck180 ck90 ck270 sat sab sbt sbb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w0b w1b w2b w3b w4b w5b w6b w7b w8b w9b w10b w11b w12b w13b w14b w15b mix1 vdd vss pi_path
xpath2 ck180 ck0 ck270 ck90 sat sab sbt sbb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w0b w1b w2b w3b w4b w5b w6b w7b w8b w9b w10b w11b w12b w13b w14b w15b mix2 vdd vss pi_path
xsplit1 mix1 pb1 ib1 vdd vss pi_split
xsplit2 mix2 pb2 ib2 vdd vss pi_split

* drive the outputs from both paths
* Each path's pair is active for about half a period or less, so the PMOS and the NMOS on one output
* overlap by a few ps at most (4 ps at fast). The keepers hold both outputs in the gap between paths.
xmckp ck pb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 70 fF of load in about 25 ps
xmckn ck ib2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half the PMOS
xmcbp ckb pb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 70 fF of load in about 25 ps
xmcbn ckb ib1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half the PMOS
xkck ck ckb vdd vss pi_inv wn=0.5u wp=1u $ quarter of a driver
xkckb ckb ck vdd vss pi_inv wn=0.5u wp=1u $ quarter of a driver

* wire: ~200 um route
cw_ck ck vss 20f
* wire: ~200 um route
cw_ckb ckb vss 20f
.ends pi
