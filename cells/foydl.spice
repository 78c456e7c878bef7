* foydl MDLL clock core; the control codes are ports until the logic is placed inside
.subckt foydl ref_in clk_out_p clk_out_n clk50 early skipped fcount_clk ref_ok rst_n
+ band0 band1 band2 band3 nsel0 nsel1 icp0 icp1 icp2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ preset0 preset1 preset2 preset3 preset4 preset5 preset_en iso
+ inj_en capture load pump_en standby vdd33 vdd vss

* bias
Xbias standby vbn vdd33 vdd vss bias

* reference path
Xrx ref_in ref_cmos vdd vss ref_rx
Xdiv ref_cmos clk50 rst_n vdd vss div4
Xc2c ref_cmos ref_p ref_n vbn vdd33 vdd vss cmos2cml
Xrd ref_cmos ref_ok vdd vss ref_det

* ring: multiplexer and delay line
* The delay line's outputs are crossed here, so fb is the multiplexer's B input and
* tap2 is in phase with it: the ring edge that the reference replaces is a rising fb edge.
Xmux ref_p ref_n fb_p fb_n sel_p sel_n ring_p ring_n vbn vdd33 vss mux
Xdl ring_p ring_n fb_n fb_p tap2_n tap2_p itail band0 band1 band2 band3 vbn vdd33 vdd vss dline
Xv2i vctrl itail vdd vbn vdd33 vdd vss vtoi

* fan-out buffers
* Only the buffers' input pairs load the ring. The detector cells and the sampling
* flop see fb and the reference through two equal buffers, so their delays cancel.
Xfan fb_p fb_n tap2_p tap2_n ref_p ref_n clk_p clk_n tapb_p tapb_n fbd_p fbd_n refd_p refd_n vbn vdd33 vss fanout

* count and select
Xcnt clk_p clk_n nsel0 nsel1 load tc_p tc_n vbn vdd33 vdd vss counter
Xsel tc_p tc_n tapb_p tapb_n ref_p ref_n inj_en capture sel_p sel_n skipped vbn vdd33 vdd vss select_ff
Xsmp refd_p refd_n fbd_p fbd_n early vbn vdd33 vdd vss sample_ff

* terminal count to the logic's frequency counter
Xtc2c tc_p tc_n fcount_clk vbn vdd33 vdd vss cml2cmos

* detector inputs: two equal cells behind the detector buffers
Xtie open_p open_n vbn vdd33 vss cml_tie
Xinr refd_p refd_n open_p open_n ref_pfd vbn vdd33 vdd vss pfd_in
Xinf fbd_p fbd_n sel_p sel_n fb_pfd vbn vdd33 vdd vss pfd_in

* detector, pump and filter
* A skipped injection holds the detector in reset for a reference cycle, so the
* ring edge it never compared cannot leave up set. The detector takes sel
* through its own buffer and translator, which keeps the translator's MOS
* followers off the multiplexer's select pair.
Xsel_buf sel_p sel_n selb_p selb_n vbn vdd33 vss cml_buf
Xsel_cmos selb_p selb_n sel_cmos vbn vdd33 vdd vss cml2cmos
Xpfd ref_pfd fb_pfd sel_cmos pump_en skipped up dn vdd vss pfd
Xcp up dn icp0 icp1 icp2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 pump_en pump vbn vdd vss cp
Xflt vctrl pump preset0 preset1 preset2 preset3 preset4 preset5 preset_en iso vdd vss cfilt

* output
Xdrv clk_n clk_p clk_out_p clk_out_n vbn vdd33 vss driver

* wire estimates
Cw_ref_p ref_p vss 20f
Cw_ref_n ref_n vss 20f
Cw_fb_p fb_p vss 20f
Cw_fb_n fb_n vss 20f
Cw_tap2_p tap2_p vss 20f
Cw_tap2_n tap2_n vss 20f
Cw_fanclk_p clk_p vss 20f
Cw_fanclk_n clk_n vss 20f
Cw_tapb_p tapb_p vss 10f
Cw_tapb_n tapb_n vss 10f
Cw_fbd_p fbd_p vss 15f
Cw_fbd_n fbd_n vss 15f
Cw_refd_p refd_p vss 15f
Cw_refd_n refd_n vss 15f
Cw_ring_p ring_p vss 10f
Cw_ring_n ring_n vss 10f
Cw_sel_p sel_p vss 10f
Cw_sel_n sel_n vss 10f
Cw_tc_p tc_p vss 15f
Cw_tc_n tc_n vss 15f
Cw_open_p open_p vss 10f
Cw_open_n open_n vss 10f
Cw_clk_p clk_out_p vss 10f
Cw_clk_n clk_out_n vss 10f
Cw_ref_cmos ref_cmos vss 5f
Cw_ref_pfd ref_pfd vss 5f
Cw_fb_pfd fb_pfd vss 5f
Cw_selb_p selb_p vss 5f
Cw_selb_n selb_n vss 5f
Cw_sel_cmos sel_cmos vss 5f
Cw_up up vss 5f
Cw_dn dn vss 5f
Cw_pump pump vss 5f
Cw_vctrl vctrl vss 5f
Cw_itail itail vss 5f
Cw_early early vss 5f
Cw_clk50 clk50 vss 5f
Cw_skipped skipped vss 10f
Cw_fcount_clk fcount_clk vss 5f
Cw_ref_ok ref_ok vss 5f
Cw_load load vss 10f
Cw_capture capture vss 5f
Cw_trim6 trim6 vss 5f
Cw_vbn vbn vss 50f
.ends foydl
