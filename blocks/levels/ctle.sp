* ctle three-stage equaliser
.subckt ctle inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm vcms ib_hf ib_mf ib_buf vdd vss
xhf inp inn hf_p hf_n en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm ib_hf vdd vss ctle_hf
xmf hf_p hf_n mf_p mf_n vcm ib_mf vdd vss ctle_mf
xbuf mf_p mf_n outp outn vcm vcms ib_buf vdd vss ctle_buf
.ends ctle
