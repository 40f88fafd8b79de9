* pi quadrature phase interpolator
.subckt pi ck0 ck90 ck180 ck270 sa sb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 ck ckb vdd vss

* select buffers
* Both polarities of sa and sb are rebuilt here so that the mux sees the same drive on either setting.
xmsabn sab sa vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmsabp sab sa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmsatn sat sab vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmsatp sat sab vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmsbbn sbb sb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmsbbp sbb sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmsbtn sbt sbb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmsbtp sbt sbb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small

* weight complements
xmw0bn w0b w0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw0bp w0b w0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw1bn w1b w1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw1bp w1b w1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw2bn w2b w2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw2bp w2b w2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw3bn w3b w3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw3bp w3b w3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw4bn w4b w4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw4bp w4b w4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw5bn w5b w5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw5bp w5b w5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw6bn w6b w6 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw6bp w6b w6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw7bn w7b w7 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw7bp w7b w7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw8bn w8b w8 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw8bp w8b w8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw9bn w9b w9 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw9bp w9b w9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw10bn w10b w10 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw10bp w10b w10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw11bn w11b w11 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw11bp w11b w11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw12bn w12b w12 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw12bp w12b w12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw13bn w13b w13 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw13bp w13b w13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw14bn w14b w14 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw14bp w14b w14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small
xmw15bn w15b w15 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, small
xmw15bp w15b w15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static, small

* bank muxes
xmma0pc ma0_p ck0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives one inverter gate
xmma0pe ma sat ma0_p vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as its clock device
xmma0ne ma sab ma0_n vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as its clock device
xmma0nc ma0_n ck0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one inverter gate
xmma1pc ma1_p ck180 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives one inverter gate
xmma1pe ma sab ma1_p vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as its clock device
xmma1ne ma sat ma1_n vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as its clock device
xmma1nc ma1_n ck180 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one inverter gate
xmmb0pc mb0_p ck90 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives one inverter gate
xmmb0pe mb sbt mb0_p vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as its clock device
xmmb0ne mb sbb mb0_n vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as its clock device
xmmb0nc mb0_n ck90 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one inverter gate
xmmb1pc mb1_p ck270 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives one inverter gate
xmmb1pe mb sbb mb1_p vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as its clock device
xmmb1ne mb sbt mb1_n vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as its clock device
xmmb1nc mb1_n ck270 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one inverter gate

* line drivers
xmmadn dna ma vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ a fifth of the line resistor
xmmadp dna ma vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xmmbdn dnb mb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ a fifth of the line resistor
xmmbdp dnb mb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos

* line filters
* The bank lines are slowed by a resistor and a MIM cap rather than by weak drivers, because the
* product of rppd and MIM moves only about 20 % over the corners and the blend stays linear.
xrla dna lna vss rppd w=1u l=5.2u $ 1.45k, about 0.2 ns with the line load
xrlb dnb lnb vss rppd w=1u l=5.2u $ 1.45k
xcla lna vss cap_cmim w=6u l=6u $ 54 fF, about as much as the unit gates
xclb lnb vss cap_cmim w=6u l=6u $ 54 fF

* interpolating units
xmua0pc ua0_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua0pe mix w0 ua0_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua0ne mix w0b ua0_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua0nc ua0_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub0pc ub0_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub0pe mix w0b ub0_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub0ne mix w0 ub0_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub0nc ub0_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua1pc ua1_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua1pe mix w1 ua1_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua1ne mix w1b ua1_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua1nc ua1_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub1pc ub1_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub1pe mix w1b ub1_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub1ne mix w1 ub1_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub1nc ub1_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua2pc ua2_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua2pe mix w2 ua2_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua2ne mix w2b ua2_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua2nc ua2_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub2pc ub2_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub2pe mix w2b ub2_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub2ne mix w2 ub2_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub2nc ub2_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua3pc ua3_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua3pe mix w3 ua3_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua3ne mix w3b ua3_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua3nc ua3_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub3pc ub3_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub3pe mix w3b ub3_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub3ne mix w3 ub3_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub3nc ub3_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua4pc ua4_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua4pe mix w4 ua4_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua4ne mix w4b ua4_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua4nc ua4_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub4pc ub4_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub4pe mix w4b ub4_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub4ne mix w4 ub4_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub4nc ub4_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua5pc ua5_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua5pe mix w5 ua5_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua5ne mix w5b ua5_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua5nc ua5_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub5pc ub5_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub5pe mix w5b ub5_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub5ne mix w5 ub5_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub5nc ub5_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua6pc ua6_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua6pe mix w6 ua6_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua6ne mix w6b ua6_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua6nc ua6_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub6pc ub6_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub6pe mix w6b ub6_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub6ne mix w6 ub6_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub6nc ub6_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua7pc ua7_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua7pe mix w7 ua7_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua7ne mix w7b ua7_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua7nc ua7_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub7pc ub7_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub7pe mix w7b ub7_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub7ne mix w7 ub7_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub7nc ub7_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua8pc ua8_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua8pe mix w8 ua8_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua8ne mix w8b ua8_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua8nc ua8_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub8pc ub8_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub8pe mix w8b ub8_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub8ne mix w8 ub8_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub8nc ub8_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua9pc ua9_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua9pe mix w9 ua9_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua9ne mix w9b ua9_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua9nc ua9_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub9pc ub9_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub9pe mix w9b ub9_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub9ne mix w9 ub9_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub9nc ub9_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua10pc ua10_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua10pe mix w10 ua10_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua10ne mix w10b ua10_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua10nc ua10_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub10pc ub10_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub10pe mix w10b ub10_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub10ne mix w10 ub10_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub10nc ub10_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua11pc ua11_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua11pe mix w11 ua11_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua11ne mix w11b ua11_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua11nc ua11_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub11pc ub11_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub11pe mix w11b ub11_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub11ne mix w11 ub11_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub11nc ub11_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua12pc ua12_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua12pe mix w12 ua12_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua12ne mix w12b ua12_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua12nc ua12_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub12pc ub12_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub12pe mix w12b ub12_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub12ne mix w12 ub12_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub12nc ub12_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua13pc ua13_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua13pe mix w13 ua13_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua13ne mix w13b ua13_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua13nc ua13_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub13pc ub13_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub13pe mix w13b ub13_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub13ne mix w13 ub13_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub13nc ub13_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua14pc ua14_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua14pe mix w14 ua14_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua14ne mix w14b ua14_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua14nc ua14_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub14pc ub14_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub14pe mix w14b ub14_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub14ne mix w14 ub14_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub14nc ub14_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmua15pc ua15_p lna vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmua15pe mix w15 ua15_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmua15ne mix w15b ua15_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmua15nc ua15_n lna vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive
xmub15pc ub15_p lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one sixteenth of the mix drive
xmub15pe mix w15b ub15_p vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as its clock device
xmub15ne mix w15 ub15_n vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as its clock device
xmub15nc ub15_n lnb vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one sixteenth of the mix drive

* square the mix edge
xmsn sq mix vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load on the mix node
xmsp sq mix vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2x nmos for a mid-rail trip

* split into true and complement
* The inverter path is made slower than the pass-gate path so that both arrive together.
xmian ia sq vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ slowed to match the pass gate
xmiap ia sq vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u $ 2x nmos
xmpan pa vdd sq vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pass gate, always on
xmpap pa vss sq vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ pass gate, always on
xmibn ib ia vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as the squarer
xmibp ib ia vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2x nmos
xmpbn pb pa vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as the squarer
xmpbp pb pa vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2x nmos

* output drivers
xmckn ck pb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 70 fF of load in about 25 ps
xmckp ck pb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos
xmcbn ckb ib vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 70 fF of load in about 25 ps
xmcbp ckb ib vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2x nmos

* cross-coupled keepers align the pairs
xmkibn pb ib vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of the stage it couples
xmkibp pb ib vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of the stage it couples
xmkpbn ib pb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of the stage it couples
xmkpbp ib pb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of the stage it couples
xmkckn ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the driver
xmkckp ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the driver
xmkckbn ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter of the driver
xmkckbp ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ quarter of the driver

* wire: ~200 um route
Cw_ck ck vss 20f
* wire: ~200 um route
Cw_ckb ckb vss 20f
.ends pi
