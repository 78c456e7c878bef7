* Starting guesses for the operating point of the ring in ring_loads.inc: the
* solution at tt, band 0, vctrl 0.575 V, with nodes near a supply taken from it
* and the HBT thermal nodes included. Without them Newton, gmin and source
* stepping all failed at the slow and fast corners.
.nodeset v(cb_n)={vdd33-0.158} v(cb_p)={vdd33-0.158} v(ck1_n)={vdd33-0.984} v(ck1_p)={vdd33-0.984} v(ck2_n)={vdd33-0.984} v(ck2_p)={vdd33-0.984}
.nodeset v(ck3_n)={vdd33-0.984} v(ck3_p)={vdd33-0.984} v(ck4_n)={vdd33-0.984} v(ck4_p)={vdd33-0.984} v(clk_n)={vdd33-0.159} v(clk_out_n)={vdd33-0.132}
.nodeset v(clk_out_p)={vdd33-0.132} v(clk_p)={vdd33-0.159} v(fb_n)={vdd33-0.136} v(fb_p)={vdd33-0.136} v(fb_pfd)=2.62e-07 v(fb_pfd_n)={vdd-0.000}
.nodeset v(fbd_n)={vdd33-0.157} v(fbd_p)={vdd33-0.157} v(itail)={vdd-0.054} v(itail_vtoi)={vdd-0.054} v(open_n)={vdd33-0.319} v(open_p)={vdd33-0.000}
.nodeset v(ref_n)={vdd33-0.000} v(ref_p)={vdd33-0.300} v(ref_pfd)=2.62e-07 v(ref_pfd_n)={vdd-0.000} v(refd_n)={vdd33-0.001} v(refd_p)={vdd33-0.314}
.nodeset v(ring_n)={vdd33-0.151} v(ring_p)={vdd33-0.151} v(sel_n)={vdd33-0.001} v(sel_p)={vdd33-0.301} v(tap2_n)={vdd33-0.135} v(tap2_p)={vdd33-0.135}
.nodeset v(tapb_n)={vdd33-0.157} v(tapb_p)={vdd33-0.157} v(tk_n)={vdd33-0.983} v(tk_p)={vdd33-0.983} v(ts_n)={vdd33-0.983} v(ts_p)={vdd33-0.983}
.nodeset v(vbn)=1.05 v(vctrl)=0.575 v(xbias.boost)=5.94e-08 v(xbias.boost_n)={vdd-0.000} v(xbias.kg)={vdd33-0.000} v(xbias.kh)=7.11e-11
.nodeset v(xbias.low)=1.71e-06 v(xbias.low_p)={vdd-0.000} v(xbias.pg)={vdd33-1.352} v(xbias.rep)=1.03 v(xbias.src)=0.173 v(xbias.start)=5.95e-05
.nodeset v(xbias.start_p)={vdd-0.000} v(xbias.vref)=0.97 v(xbias.x)={vdd33-1.314} v(xbias.xr1.dt)=0 v(xcnt_buf.tail)={vdd33-0.972} v(xcnt_buf.xqn.s1)=1.25e-07
.nodeset v(xcnt_buf.xqn.t)=1.9 v(xcnt_buf.xqp.s1)=1.25e-07 v(xcnt_buf.xqp.t)=1.9 v(xcnt_buf.xrn.dt)=0 v(xcnt_buf.xrp.dt)=0 v(xcnt_ck1.xqn.s1)=1.31e-07
.nodeset v(xcnt_ck1.xqn.t)=3.45 v(xcnt_ck1.xqp.s1)=1.31e-07 v(xcnt_ck1.xqp.t)=3.45 v(xcnt_ck2.xqn.s1)=1.31e-07 v(xcnt_ck2.xqn.t)=3.45 v(xcnt_ck2.xqp.s1)=1.31e-07
.nodeset v(xcnt_ck2.xqp.t)=3.45 v(xcnt_ck3.xqn.s1)=1.31e-07 v(xcnt_ck3.xqn.t)=3.45 v(xcnt_ck3.xqp.s1)=1.31e-07 v(xcnt_ck3.xqp.t)=3.45 v(xcnt_ck4.xqn.s1)=1.31e-07
.nodeset v(xcnt_ck4.xqn.t)=3.45 v(xcnt_ck4.xqp.s1)=1.31e-07 v(xcnt_ck4.xqp.t)=3.45 v(xdl.amptail)=0.768 v(xdl.mirror)={vdd33-0.994} v(xdl.n1n)={vdd33-0.135}
.nodeset v(xdl.xs1.out_n_0)=0 v(xdl.xs1.out_n_1)=0 v(xdl.xs1.out_n_2)=0 v(xdl.xs1.out_n_3)=0 v(xdl.n1p)={vdd33-0.135} v(xdl.xs1.out_p_0)=0
.nodeset v(xdl.xs1.out_p_1)=0 v(xdl.xs1.out_p_2)=0 v(xdl.xs1.out_p_3)=0 v(xdl.n3n)={vdd33-0.135} v(xdl.xs3.out_n_0)=0 v(xdl.xs3.out_n_1)=0
.nodeset v(xdl.xs3.out_n_2)=0 v(xdl.xs3.out_n_3)=0 v(xdl.n3p)={vdd33-0.135} v(xdl.xs3.out_p_0)=0 v(xdl.xs3.out_p_1)=0 v(xdl.xs3.out_p_2)=0
.nodeset v(xdl.xs3.out_p_3)=0 v(xdl.xs4.out_n_0)=0 v(xdl.xs4.out_n_1)=0 v(xdl.xs4.out_n_2)=0 v(xdl.xs4.out_n_3)=0 v(xdl.xs4.out_p_0)=0
.nodeset v(xdl.xs4.out_p_1)=0 v(xdl.xs4.out_p_2)=0 v(xdl.xs4.out_p_3)=0 v(xdl.ref)={vdd33-0.318} v(xdl.ref_low)=1.78 v(xdl.rep)={vdd33-0.322}
.nodeset v(xdl.rep_low)=1.78 v(xdl.repr1)={vdd33-0.080} v(xdl.repr2)={vdd33-0.161} v(xdl.repr3)={vdd33-0.241} v(xdl.xs1.tail)={vdd33-0.981} v(xdl.xs2.tail)={vdd33-0.965}
.nodeset v(xdl.xs3.tail)={vdd33-0.965} v(xdl.xs4.tail)={vdd33-0.965} v(xdl.tailrep)={vdd33-0.808} v(xdl.xs2.out_n_0)=0 v(xdl.xs2.out_n_1)=0 v(xdl.xs2.out_n_2)=0
.nodeset v(xdl.xs2.out_n_3)=0 v(xdl.xs2.out_p_0)=0 v(xdl.xs2.out_p_1)=0 v(xdl.xs2.out_p_2)=0 v(xdl.xs2.out_p_3)=0 v(xdl.vgate)={vdd33-1.250}
.nodeset v(xdl.xcfixn3n.1)={vdd33-0.135} v(xdl.xcfixn3p.1)={vdd33-0.135} v(xdl.xcfixout_n.1)={vdd33-0.136} v(xdl.xcfixout_p.1)={vdd33-0.136} v(xdl.xs1.xcn0.1)={vdd33-0.135} v(xdl.xs1.xcn1.1)={vdd33-0.135}
.nodeset v(xdl.xs1.xcn2.1)={vdd33-0.135} v(xdl.xs1.xcn3.1)={vdd33-0.135} v(xdl.xs1.xcp0.1)={vdd33-0.135} v(xdl.xs1.xcp1.1)={vdd33-0.135} v(xdl.xs1.xcp2.1)={vdd33-0.135} v(xdl.xs1.xcp3.1)={vdd33-0.135}
.nodeset v(xdl.xs3.xcn0.1)={vdd33-0.135} v(xdl.xs3.xcn1.1)={vdd33-0.135} v(xdl.xs3.xcn2.1)={vdd33-0.135} v(xdl.xs3.xcn3.1)={vdd33-0.135} v(xdl.xs3.xcp0.1)={vdd33-0.135} v(xdl.xs3.xcp1.1)={vdd33-0.135}
.nodeset v(xdl.xs3.xcp2.1)={vdd33-0.135} v(xdl.xs3.xcp3.1)={vdd33-0.135} v(xdl.xs4.xcn0.1)={vdd33-0.136} v(xdl.xs4.xcn1.1)={vdd33-0.136} v(xdl.xs4.xcn2.1)={vdd33-0.136} v(xdl.xs4.xcn3.1)={vdd33-0.136}
.nodeset v(xdl.xs4.xcp0.1)={vdd33-0.136} v(xdl.xs4.xcp1.1)={vdd33-0.136} v(xdl.xs4.xcp2.1)={vdd33-0.136} v(xdl.xs4.xcp3.1)={vdd33-0.136} v(xdl.xs2.xcn0.1)={vdd33-0.135} v(xdl.xs2.xcn1.1)={vdd33-0.135}
.nodeset v(xdl.xs2.xcn2.1)={vdd33-0.135} v(xdl.xs2.xcn3.1)={vdd33-0.135} v(xdl.xs2.xcp0.1)={vdd33-0.135} v(xdl.xs2.xcp1.1)={vdd33-0.135} v(xdl.xs2.xcp2.1)={vdd33-0.135} v(xdl.xs2.xcp3.1)={vdd33-0.135}
.nodeset v(xdl.xs1.xqa.s1)=1.26e-07 v(xdl.xs1.xqa.t)=3.29 v(xdl.xs1.xqb.s1)=1.26e-07 v(xdl.xs1.xqb.t)=3.29 v(xdl.xs2.xqa.s1)=1.26e-07 v(xdl.xs2.xqa.t)=3.23
.nodeset v(xdl.xs2.xqb.s1)=1.26e-07 v(xdl.xs2.xqb.t)=3.23 v(xdl.xs3.xqa.s1)=1.26e-07 v(xdl.xs3.xqa.t)=3.24 v(xdl.xs3.xqb.s1)=1.26e-07 v(xdl.xs3.xqb.t)=3.24
.nodeset v(xdl.xs4.xqa.s1)=1.26e-07 v(xdl.xs4.xqa.t)=3.23 v(xdl.xs4.xqb.s1)=1.26e-07 v(xdl.xs4.xqb.t)=3.23 v(xdl.xqrep.s1)=1.19e-07 v(xdl.xqrep.t)=0.955
.nodeset v(xdl.xs1.xrn.dt)=0 v(xdl.xs1.xrp.dt)=0 v(xdl.xs3.xrn.dt)=0 v(xdl.xs3.xrp.dt)=0 v(xdl.xs4.xrn.dt)=0 v(xdl.xs4.xrp.dt)=0
.nodeset v(xdl.xrref.dt)=0 v(xdl.xrrep0.dt)=0 v(xdl.xrrep1.dt)=0 v(xdl.xrrep2.dt)=0 v(xdl.xrrep3.dt)=0 v(xdl.xs2.xrn.dt)=0
.nodeset v(xdl.xs2.xrp.dt)=0 v(xdrv.tail)={vdd33-1.004} v(xdrv.xq1.s1)=2.2e-07 v(xdrv.xq1.t)=5.86 v(xdrv.xq2.s1)=2.2e-07 v(xdrv.xq2.t)=5.86
.nodeset v(xdrv.xrn.dt)=0 v(xdrv.xrp.dt)=0 v(xfan.clk_tail)={vdd33-0.973} v(xfan.fbd_tail)={vdd33-0.962} v(xfan.refd_tail)={vdd33-0.856} v(xfan.tap_tail)={vdd33-0.962}
.nodeset v(xfan.xqclk_a.s1)=1.25e-07 v(xfan.xqclk_a.t)=3.81 v(xfan.xqclk_b.s1)=1.25e-07 v(xfan.xqclk_b.t)=3.81 v(xfan.xqfbd_a.s1)=1.25e-07 v(xfan.xqfbd_a.t)=2.83
.nodeset v(xfan.xqfbd_b.s1)=1.25e-07 v(xfan.xqfbd_b.t)=2.83 v(xfan.xqrefd_a.s1)=1.32e-07 v(xfan.xqrefd_a.t)=0.000156 v(xfan.xqrefd_b.s1)=1.18e-07 v(xfan.xqrefd_b.t)=3.82
.nodeset v(xfan.xqtap_a.s1)=1.25e-07 v(xfan.xqtap_a.t)=2.83 v(xfan.xqtap_b.s1)=1.25e-07 v(xfan.xqtap_b.t)=2.83 v(xfan.xrclk_n.dt)=0 v(xfan.xrclk_p.dt)=0
.nodeset v(xfan.xrfbd_n.dt)=0 v(xfan.xrfbd_p.dt)=0 v(xfan.xrrefd_n.dt)=0 v(xfan.xrrefd_p.dt)=0 v(xfan.xrtap_n.dt)=0 v(xfan.xrtap_p.dt)=0
.nodeset v(xinf.cascode)={vdd33-0.869} v(xinf.gf_n)={vdd33-0.827} v(xinf.gf_p)={vdd33-1.126} v(xinf.hold)={vdd-0.000} v(xinf.tail)=1.61 v(xinf.upper)={vdd33-0.708}
.nodeset v(xinf.x)=6.95e-08 v(xinf.x_n)={vdd-0.000} v(xinf.xchold.1)={vdd-0.000} v(xinf.xdrive.net1)=1.41e-07 v(xinf.xfollow.xqn.s1)=1.31e-07 v(xinf.xfollow.xqn.t)=2.93
.nodeset v(xinf.xfollow.xqp.s1)=1.31e-07 v(xinf.xfollow.xqp.t)=3.93 v(xinf.xqan.s1)=1.16e-07 v(xinf.xqan.t)=4.6e-05 v(xinf.xqap.s1)=1.32e-07 v(xinf.xqap.t)=0.000108
.nodeset v(xinf.xqbn.s1)=9.56e-08 v(xinf.xqbn.t)=7.5 v(xinf.xqbp.s1)=1.04e-07 v(xinf.xqbp.t)=0.000281 v(xinf.xqc.s1)=1.14e-07 v(xinf.xqc.t)=4.22
.nodeset v(xinf.xrn.dt)=0 v(xinf.xrp.dt)=0 v(xinf.xrrecharge.dt)=0 v(xinf.xtranslate.an)=1.1 v(xinf.xtranslate.ap)=0.787 v(xinf.xtranslate.ln)=0.971
.nodeset v(xinf.xtranslate.lp)=0.804 v(xinf.xtranslate.mirror)=0.584 v(xinf.xtranslate.o1)=0.186 v(xinf.xtranslate.ob)={vdd-0.000} v(xinf.xtranslate.sn)={vdd33-1.357} v(xinf.xtranslate.sp)=1.61
.nodeset v(xinf.xtranslate.tail)=0.254 v(xinf.xtranslate.tail2)=0.125 v(xinf.xtranslate.xcn.1)={vdd33-1.357} v(xinf.xtranslate.xcp.1)=1.61 v(xinf.xtranslate.xr1n.dt)=0 v(xinf.xtranslate.xr1p.dt)=0
.nodeset v(xinf.xtranslate.xr2n.dt)=0 v(xinf.xtranslate.xr2p.dt)=0 v(xinf.xtranslate.xran.dt)=0 v(xinf.xtranslate.xrap.dt)=0 v(xinf.y_n)={vdd33-0.000} v(xinf.y_p)={vdd33-0.405}
.nodeset v(xinr.cascode)={vdd33-0.553} v(xinr.gf_n)={vdd33-1.144} v(xinr.gf_p)={vdd33-0.827} v(xinr.hold)={vdd-0.000} v(xinr.tail)=1.61 v(xinr.upper)={vdd33-0.869}
.nodeset v(xinr.x)=6.95e-08 v(xinr.x_n)={vdd-0.000} v(xinr.xchold.1)={vdd-0.000} v(xinr.xdrive.net1)=1.41e-07 v(xinr.xfollow.xqn.s1)=1.31e-07 v(xinr.xfollow.xqn.t)=3.99
.nodeset v(xinr.xfollow.xqp.s1)=1.31e-07 v(xinr.xfollow.xqp.t)=2.93 v(xinr.xqan.s1)=1.14e-07 v(xinr.xqan.t)=4.22 v(xinr.xqap.s1)=1.32e-07 v(xinr.xqap.t)=0.000153
.nodeset v(xinr.xqbn.s1)=1.1e-07 v(xinr.xqbn.t)=0.000162 v(xinr.xqbp.s1)=9.55e-08 v(xinr.xqbp.t)=7.49 v(xinr.xqc.s1)=1.16e-07 v(xinr.xqc.t)=2.39e-05
.nodeset v(xinr.xrn.dt)=0 v(xinr.xrp.dt)=0 v(xinr.xrrecharge.dt)=0 v(xinr.xtranslate.an)=1.1 v(xinr.xtranslate.ap)=0.787 v(xinr.xtranslate.ln)=0.971
.nodeset v(xinr.xtranslate.lp)=0.804 v(xinr.xtranslate.mirror)=0.584 v(xinr.xtranslate.o1)=0.186 v(xinr.xtranslate.ob)={vdd-0.000} v(xinr.xtranslate.sn)={vdd33-1.357} v(xinr.xtranslate.sp)=1.61
.nodeset v(xinr.xtranslate.tail)=0.254 v(xinr.xtranslate.tail2)=0.125 v(xinr.xtranslate.xcn.1)={vdd33-1.357} v(xinr.xtranslate.xcp.1)=1.61 v(xinr.xtranslate.xr1n.dt)=0 v(xinr.xtranslate.xr1p.dt)=0
.nodeset v(xinr.xtranslate.xr2n.dt)=0 v(xinr.xtranslate.xr2p.dt)=0 v(xinr.xtranslate.xran.dt)=0 v(xinr.xtranslate.xrap.dt)=0 v(xinr.y_n)={vdd33-0.000} v(xinr.y_p)={vdd33-0.405}
.nodeset v(xmux.emit_a)={vdd33-0.556} v(xmux.emit_b)={vdd33-0.961} v(xmux.fsel_n)={vdd33-0.828} v(xmux.fsel_p)={vdd33-1.126} v(xmux.tail)=1.62 v(xmux.xqa1.s1)=1.57e-07
.nodeset v(xmux.xqa1.t)=1.09e-09 v(xmux.xqa2.s1)=1.57e-07 v(xmux.xqa2.t)=8.01e-05 v(xmux.xqb1.s1)=1.57e-07 v(xmux.xqb1.t)=2.96 v(xmux.xqb2.s1)=1.57e-07
.nodeset v(xmux.xqb2.t)=2.96 v(xmux.xqfn.s1)=1.31e-07 v(xmux.xqfn.t)=2.94 v(xmux.xqfp.s1)=1.31e-07 v(xmux.xqfp.t)=3.93 v(xmux.xqsa.s1)=1.37e-07
.nodeset v(xmux.xqsa.t)=0.000209 v(xmux.xqsb.s1)=1.15e-07 v(xmux.xqsb.t)=5.27 v(xmux.xrn.dt)=0 v(xmux.xrp.dt)=0 v(xsel_tk.xqn.s1)=1.31e-07
.nodeset v(xsel_tk.xqn.t)=3.45 v(xsel_tk.xqp.s1)=1.31e-07 v(xsel_tk.xqp.t)=3.45 v(xsel_ts.xqn.s1)=1.31e-07 v(xsel_ts.xqn.t)=3.45 v(xsel_ts.xqp.s1)=1.31e-07
.nodeset v(xsel_ts.xqp.t)=3.45 v(xser.ck_n)={vdd33-0.968} v(xser.ck_p)={vdd33-0.968} v(xser.d_n)={vdd33-0.315} v(xser.data_e)={vdd33-0.846} v(xser.hold_e)={vdd33-0.846}
.nodeset v(xser.q_n)={vdd33-0.318} v(xser.q_p)={vdd33-0.000} v(xser.tail)=1.49 v(xser.xc1.s1)=1.21e-07 v(xser.xc1.t)=5.85 v(xser.xc2.s1)=1.21e-07
.nodeset v(xser.xc2.t)=5.85 v(xser.xd1.s1)=1.48e-07 v(xser.xd1.t)=3.2 v(xser.xd2.s1)=1.65e-07 v(xser.xd2.t)=6.44e-05 v(xser.xfn.s1)=1.31e-07
.nodeset v(xser.xfn.t)=4.55 v(xser.xfp.s1)=1.31e-07 v(xser.xfp.t)=4.55 v(xser.xh1.s1)=1.48e-07 v(xser.xh1.t)=3.2 v(xser.xh2.s1)=1.65e-07
.nodeset v(xser.xh2.t)=5.75e-05 v(xser.xrd.dt)=0 v(xser.xrn.dt)=0 v(xser.xrp.dt)=0 v(xser.xwn.1)={vdd33-0.132} v(xser.xwp.1)={vdd33-0.132}
.nodeset v(xtie.xrhi.dt)=0 v(xtie.xrlo.dt)=0 v(xvtoi.floor)=0.365 v(xvtoi.foot)=0.00787 v(xvtoi.pbias)=1.83 v(xvtoi.shifted)=1.79
.nodeset v(xvtoi.source)=0.739 v(xvtoi.sum)={vdd33-1.373} v(xvtoi.xrs.dt)=0
