* rl return loss with its leaf blocks, for runs outside signoff
.include ../../blocks/rx_pad.sp
.include ../../blocks/rx_term.sp
.include ../../blocks/bias_gen.sp
.include ../../blocks/ctle_hf.sp
.include ../../blocks/ctle_mf.sp
.include ../../blocks/ctle_buf.sp
.include ../rl.sp
