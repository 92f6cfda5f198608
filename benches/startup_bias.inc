.include ../cells/bias.spice
.include ../cells/startup.spice

* SUPPLIES
Vb_ramp b_vdd_ramp 0 pwl(0 0 100u {vdd})
Vb_dc b_vdd_dc 0 {vdd}

* COPY A WITH START-UP
* The start-up cell's supply and ground are probed, so their difference is the current it injects into the loop.
Rb_en_a b_vdd_ramp b_en_a 1k
Rb_hold_a 0 b_hold_a 1k
Xb_bias_a b_en_a b_hold_a b_igm1_a b_igm2_a b_vga_a b_vat_a b_vgqa_a b_vgqb_a b_vqch_a b_ibif_a b_pb_a b_nb_a b_vdd_ramp 0 bias
Vb_su_vdd b_vdd_ramp b_su_vdd 0
Vb_su_vss b_su_vss 0 0
Xb_su_a b_pb_a b_nb_a b_su_vdd b_su_vss startup
Cb_igm_a b_igm1_a 0 2p
Cb_vga_a b_vga_a 0 2p
Cb_vat_a b_vat_a 0 2p
Cb_vgqa_a b_vgqa_a 0 2p
Cb_vgqb_a b_vgqb_a 0 2p
Vb_if_a b_ibif_a b_ifd_a 0
Xb_if_a b_ifd_a b_ifd_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COPY B KICKED ONCE
* No start-up cell. A 20 uA pulse into NB at 1 us starts the loop, which then settles by itself.
Rb_en_b b_vdd_dc b_en_b 1k
Rb_hold_b 0 b_hold_b 1k
Xb_bias_b b_en_b b_hold_b b_igm1_b b_igm2_b b_vga_b b_vat_b b_vgqa_b b_vgqb_b b_vqch_b b_ibif_b b_pb_b b_nb_b b_vdd_dc 0 bias
Ib_kick 0 b_nb_b pwl(0 0 1u 0 1.01u 20u 2u 20u 2.01u 0)
Cb_igm_b b_igm1_b 0 2p
Cb_vga_b b_vga_b 0 2p
Cb_vat_b b_vat_b 0 2p
Cb_vgqa_b b_vgqa_b 0 2p
Cb_vgqb_b b_vgqb_b 0 2p
Vb_if_b b_ibif_b b_ifd_b 0
Xb_if_b b_ifd_b b_ifd_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COPY C LEFT AT ZERO
* No start-up cell and no kick, so the loop must stay in its zero-current state.
Rb_en_c b_vdd_ramp b_en_c 1k
Rb_hold_c 0 b_hold_c 1k
Xb_bias_c b_en_c b_hold_c b_igm1_c b_igm2_c b_vga_c b_vat_c b_vgqa_c b_vgqb_c b_vqch_c b_ibif_c b_pb_c b_nb_c b_vdd_ramp 0 bias
Cb_igm_c b_igm1_c 0 2p
Cb_vga_c b_vga_c 0 2p
Cb_vat_c b_vat_c 0 2p
Cb_vgqa_c b_vgqa_c 0 2p
Cb_vgqb_c b_vgqb_c 0 2p
Vb_if_c b_ibif_c b_ifd_c 0
Xb_if_c b_ifd_c b_ifd_c 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* The start-up cell's supply and ground are probed, so their difference is the current it injects.
.save i(Vb_if_a) i(Vb_if_b) i(Vb_if_c) i(Vb_su_vdd) i(Vb_su_vss) v(b_nb_a) v(b_nb_b) v(b_nb_c)
