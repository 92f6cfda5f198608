.include ../cells/bias.spice
.include ../cells/startup.spice

* SUPPLY AND MODE
Vb_dd b_vdd 0 {vdd}
Rb_en b_vdd b_en 1k
Rb_hold 0 b_hold 1k

* COPY 1 DRIVEN AT NB
* Two copies at one operating point give the loop gain without opening the loop. Here NB is
* driven through a large capacitor and PB answers with -y21/y22.
Xb_bias_1 b_en b_hold b_igm1_1 b_igm2_1 b_vga_1 b_vat_1 b_vgqa_1 b_vgqb_1 b_vqch_1 b_ibif_1 b_pb_1 b_nb_1 b_vdd 0 bias
Xb_su_1 b_pb_1 b_nb_1 b_vdd 0 startup
Vb_test b_drive_1 0 dc 0 ac 1
Cb_couple_1 b_drive_1 b_nb_1 1
Cb_igm_1 b_igm1_1 0 2p
Cb_vga_1 b_vga_1 0 2p
Cb_vat_1 b_vat_1 0 2p
Cb_vgqa_1 b_vgqa_1 0 2p
Cb_vgqb_1 b_vgqb_1 0 2p
Xb_if_1 b_ibif_1 b_ibif_1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COPY 2 DRIVEN AT PB
* PB is driven with the answer of copy 1, and NB, loaded only by its own circuit, returns
* y12*y21/(y11*y22), the gain around the loop cut at NB.
Xb_bias_2 b_en b_hold b_igm1_2 b_igm2_2 b_vga_2 b_vat_2 b_vgqa_2 b_vgqb_2 b_vqch_2 b_ibif_2 b_pb_2 b_nb_2 b_vdd 0 bias
Xb_su_2 b_pb_2 b_nb_2 b_vdd 0 startup
Eb_return b_drive_2 0 b_pb_1 0 1
Cb_couple_2 b_drive_2 b_pb_2 1
Cb_igm_2 b_igm1_2 0 2p
Cb_vga_2 b_vga_2 0 2p
Cb_vat_2 b_vat_2 0 2p
Cb_vgqa_2 b_vgqa_2 0 2p
Cb_vgqb_2 b_vgqb_2 0 2p
Xb_if_2 b_ibif_2 b_ibif_2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LOOP GAIN
.save v(b_pb_1) v(b_nb_2)
.meas ac bias_loop_db max vdb(b_nb_2)
