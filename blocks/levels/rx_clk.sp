* rx_clk clock receiver and the two interpolators
.subckt rx_clk ckip ckin ckqp ckqn sad sbd wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 sae sbe we0 we1 we2 we3 we4 we5 we6 we7 we8 we9 we10 we11 we12 we13 we14 we15 ckd ckdb cke ckeb vdd vss
xclk ckip ckin ckqp ckqn ck0 ck90 ck180 ck270 vdd vss clk_rx
xpid ck0 ck90 ck180 ck270 sad sbd wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 ckd ckdb vdd vss pi
xpie ck0 ck90 ck180 ck270 sae sbe we0 we1 we2 we3 we4 we5 we6 we7 we8 we9 we10 we11 we12 we13 we14 we15 cke ckeb vdd vss pi
.ends rx_clk
