* ring of the top cell with its bias, fan-out buffers and the cells behind them
* The deck supplies vdd33, vdd, the per-block supplies vdd33_mux, vdd33_dl, vdd_dl,
* vdd33_vtoi, vdd_vtoi, and the nodes vctrl, en, band0 to band3, refin_p_src,
* refin_n_src (reference) and selin_p_src, selin_n_src (select) at CML levels.

* bias cell, awake
Vstandby standby 0 0
Xbias standby vbn vdd33 vdd 0 bias

* Reference and select from sources behind the resistances of the converter's
* and the select flop's outputs. CML stages in their place stopped transients
* with a time step too small (see the note on the band bench's time step).
Rrefin_p refin_p_src ref_p 170
Rrefin_n refin_n_src ref_n 170
Rselin_p selin_p_src sel_p 1k
Rselin_n selin_n_src sel_n 1k

* ring, the delay line's outputs crossed into the B input
Xmux ref_p ref_n fb_p fb_n sel_p sel_n ring_p ring_n vbn vdd33_mux 0 mux
Xdl ring_p ring_n fb_n fb_p tap2_n tap2_p itail band0 band1 band2 band3 vbn vdd33_dl vdd_dl 0 dline
Xvtoi vctrl itail_vtoi en vbn vdd33_vtoi vdd_vtoi 0 vtoi
Vitail itail_vtoi itail 0
Ikick 0 fb_p pulse(0 0.5m 20p 10p 10p 50p 1)

* Fan-out buffers, wired as in the top cell, and the cells behind them. ngspice
* finds no operating point with the counter's latches, the select flop or the
* sampling flop in the deck (see the note on the band bench's operating point),
* so the counter is its clock buffer with the four follower pairs, the select
* flop its two tap2 follower pairs, and the sampling flop is left out. Those
* are the devices that load the buffers' outputs.
Xfan fb_p fb_n tap2_p tap2_n ref_p ref_n clk_p clk_n tapb_p tapb_n fbd_p fbd_n refd_p refd_n vbn vdd33 0 fanout
Xcnt_buf clk_p clk_n cb_p cb_n vbn vdd33 0 cml_buf
Xcnt_ck1 cb_p cb_n ck1_p ck1_n vbn vdd33 0 cml_ef
Xcnt_ck2 cb_p cb_n ck2_p ck2_n vbn vdd33 0 cml_ef
Xcnt_ck3 cb_p cb_n ck3_p ck3_n vbn vdd33 0 cml_ef
Xcnt_ck4 cb_p cb_n ck4_p ck4_n vbn vdd33 0 cml_ef
Xsel_tk tapb_p tapb_n tk_p tk_n vbn vdd33 0 cml_ef
Xsel_ts tapb_p tapb_n ts_p ts_n vbn vdd33 0 cml_ef
Xtie open_p open_n vbn vdd33 0 cml_tie
Xinr refd_p refd_n open_p open_n ref_pfd vbn vdd33 vdd 0 pfd_in
Xinf fbd_p fbd_n sel_p sel_n fb_pfd vbn vdd33 vdd 0 pfd_in
Xdrv clk_n clk_p clk_out_p clk_out_n vbn vdd33 0 driver
Xser clk_out_p clk_out_n vbn vdd33 0 serializer_load

* 1.2 V outputs into one gate each
Xref_pfd_load ref_pfd_n ref_pfd vdd 0 sg13g2_inv_1
Xfb_pfd_load fb_pfd_n fb_pfd vdd 0 sg13g2_inv_1

* wire estimates of the top cell
Cw_ref_p ref_p 0 20f
Cw_ref_n ref_n 0 20f
Cw_fb_p fb_p 0 20f
Cw_fb_n fb_n 0 20f
Cw_tap2_p tap2_p 0 20f
Cw_tap2_n tap2_n 0 20f
Cw_clk_p clk_p 0 20f
Cw_clk_n clk_n 0 20f
Cw_tapb_p tapb_p 0 10f
Cw_tapb_n tapb_n 0 10f
Cw_fbd_p fbd_p 0 15f
Cw_fbd_n fbd_n 0 15f
Cw_refd_p refd_p 0 15f
Cw_refd_n refd_n 0 15f
Cw_ring_p ring_p 0 10f
Cw_ring_n ring_n 0 10f
Cw_sel_p sel_p 0 10f
Cw_sel_n sel_n 0 10f
Cw_open_p open_p 0 10f
Cw_open_n open_n 0 10f
Cw_clk_out_p clk_out_p 0 10f
Cw_clk_out_n clk_out_n 0 10f
Cw_ref_pfd ref_pfd 0 5f
Cw_fb_pfd fb_pfd 0 5f
Cw_itail itail 0 5f
Cw_vbn vbn 0 50f
