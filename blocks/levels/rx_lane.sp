* rx_lane receiver lane, pad to 8-bit half words
.subckt rx_lane rxp rxn ckip ckin ckqp ckqn ibias en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal sad sbd wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 sae sbe we0 we1 we2 we3 we4 we5 we6 we7 we8 we9 we10 we11 we12 we13 we14 we15 trd0_0 trd0_1 trd0_2 trd0_3 trd0_4 trd0_5 trd0_6 trd1_0 trd1_1 trd1_2 trd1_3 trd1_4 trd1_5 trd1_6 tre0_0 tre0_1 tre0_2 tre0_3 tre0_4 tre0_5 tre0_6 tre1_0 tre1_1 tre1_2 tre1_3 tre1_4 tre1_5 tre1_6 rstn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7 clk250 vinp vinn vcm vdd vss
xafe rxp rxn vinp vinn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm vcms ibias vdd vss rx_afe
xclk ckip ckin ckqp ckqn sad sbd wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 sae sbe we0 we1 we2 we3 we4 we5 we6 we7 we8 we9 we10 we11 we12 we13 we14 we15 ckd ckdb cke ckeb vdd vss rx_clk
xsd0 vinp vinn ckd trd0_0 trd0_1 trd0_2 trd0_3 trd0_4 trd0_5 trd0_6 d0 d0b vcms vdd vss slicer
xse0 vinp vinn cke tre0_0 tre0_1 tre0_2 tre0_3 tre0_4 tre0_5 tre0_6 e0 e0b vcms vdd vss slicer
xsd1 vinp vinn ckdb trd1_0 trd1_1 trd1_2 trd1_3 trd1_4 trd1_5 trd1_6 d1 d1b vcms vdd vss slicer
xse1 vinp vinn ckeb tre1_0 tre1_1 tre1_2 tre1_3 tre1_4 tre1_5 tre1_6 e1 e1b vcms vdd vss slicer
xdes d0 d1 e0 e1 ckd ckdb cke ckeb rstn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7 clk250 vdd vss deser
.ends rx_lane
