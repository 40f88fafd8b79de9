* rx_afe pads, termination, CTLE and bias
.subckt rx_afe rxp rxn vinp vinn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm vcms ibias vdd vss
xpadp rxp padp_core vdd vss rx_pad
xpadn rxn padn_core vdd vss rx_pad
xterm padp_core padn_core vcm vdd vss rx_term
xbias ibias ib_hf ib_mf ib_buf vdd vss bias_gen
xctle padp_core padn_core vinp vinn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm vcms ib_hf ib_mf ib_buf vdd vss ctle
.ends rx_afe
