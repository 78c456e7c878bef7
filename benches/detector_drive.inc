* detector inputs driven as in the whole deck: 2 ns supply ramps, ring, select and reference
.param tring=312.5p
.param sel_late=100p
.csparam vdd_param = {vdd}

* supplies ramped from zero in 2 ns, as in the whole deck
vdd vdd 0 pwl(0 0 2n {vdd})
vdd33 vdd33 0 pwl(0 0 2n {vdd33})
ibias vdd33 vbn_ref 100u
xbias_diode vbn_ref vbn_ref 0 0 sg13_hv_nmos w=10u l=1u ng=2
ebias vbn_drive 0 vbn_ref 0 1
rbias vbn_drive vbn 10

* Ring at 3.2 GHz from 15 ns, sel around every 16th rising edge. The reference
* error is 0, 0, +20, -20, +200 and -200 ps in cycles 0 to 5 and 0 after that,
* and skip holds the detector in reset from 100 ps after the edge of cycle 9.
vfb_p vdd33 fb_src_p pulse(0.3 0 {15n-tring} 25p 25p {tring/2-25p} {tring})
vfb_n vdd33 fb_src_n pulse(0 0.3 {15n-tring} 25p 25p {tring/2-25p} {tring})
vsel_p vdd33 sel_src_p pulse(0.3 0 {15n-67.5p} 25p 25p {sel_late+30p} 5n)
vsel_n vdd33 sel_src_n pulse(0 0.3 {15n-67.5p} 25p 25p {sel_late+30p} 5n)
vref_p vdd33 ref_src_p pwl(0 0.3 15n 0.3 15.025n 0 17.5n 0 17.525n 0.3 20n 0.3 20.025n 0 22.5n 0
+ 22.525n 0.3 24.98n 0.3 25.005n 0 27.5n 0 27.525n 0.3 30.02n 0.3 30.045n 0 32.5n 0 32.525n 0.3
+ 34.8n 0.3 34.825n 0 37.5n 0 37.525n 0.3 40.2n 0.3 40.225n 0 42.5n 0 42.525n 0.3 45n 0.3 45.025n 0
+ 47.5n 0 47.525n 0.3 50n 0.3 50.025n 0 52.5n 0 52.525n 0.3 55n 0.3 55.025n 0 57.5n 0 57.525n 0.3
+ 60n 0.3 60.025n 0 62.5n 0 62.525n 0.3 65n 0.3 65.025n 0 67.5n 0 67.525n 0.3)
vref_n vdd33 ref_src_n pwl(0 0 15n 0 15.025n 0.3 17.5n 0.3 17.525n 0 20n 0 20.025n 0.3 22.5n 0.3
+ 22.525n 0 24.98n 0 25.005n 0.3 27.5n 0.3 27.525n 0 30.02n 0 30.045n 0.3 32.5n 0.3 32.525n 0
+ 34.8n 0 34.825n 0.3 37.5n 0.3 37.525n 0 40.2n 0 40.225n 0.3 42.5n 0.3 42.525n 0 45n 0 45.025n 0.3
+ 47.5n 0.3 47.525n 0 50n 0 50.025n 0.3 52.5n 0.3 52.525n 0 55n 0 55.025n 0.3 57.5n 0.3 57.525n 0
+ 60n 0 60.025n 0.3 62.5n 0.3 62.525n 0 65n 0 65.025n 0.3 67.5n 0.3 67.525n 0)

* CML buffers from 50 ohm sources, wire on each net
rref_p ref_src_p ref_in_p 50
rref_n ref_src_n ref_in_n 50
rfb_p fb_src_p fb_in_p 50
rfb_n fb_src_n fb_in_n 50
rsel_p sel_src_p sel_in_p 50
rsel_n sel_src_n sel_in_n 50
xbuf_ref ref_in_p ref_in_n ref_p ref_n vbn vdd33 0 cml_buf
xbuf_fb fb_in_p fb_in_n fb_p fb_n vbn vdd33 0 cml_buf
xbuf_sel sel_in_p sel_in_n sel_p sel_n vbn vdd33 0 cml_buf
cref_p ref_p 0 20f
cref_n ref_n 0 20f
cfb_p fb_p 0 20f
cfb_n fb_n 0 20f
csel_p sel_p 0 10f
csel_n sel_n 0 10f

* detector inputs as in the top cell
xtie open_p open_n vbn vdd33 0 cml_tie
copen_p open_p 0 10f
copen_n open_n 0 10f
xin_ref ref_p ref_n open_p open_n ref_pfd vbn vdd33 vdd 0 pfd_in
xin_fb fb_p fb_n sel_p sel_n fb_pfd vbn vdd33 vdd 0 pfd_in
cref_pfd ref_pfd 0 5f
cfb_pfd fb_pfd 0 5f

* enable and skip from kit buffers, as the logic and the select flop drive them
ven_src en_src 0 pwl(0 0 12n 0 12.05n {vdd})
vskip_src skip_src 0 pwl(0 0 60.1n 0 60.15n {vdd} 62.5n {vdd} 62.55n 0)
xen_drive en en_src vdd 0 sg13g2_buf_2
xskip_drive skip skip_src vdd 0 sg13g2_buf_2
cen en 0 5f
cskip skip 0 10f

* detector and pump on the filter, vctrl held
xsel_buf sel_p sel_n selb_p selb_n vbn vdd33 0 cml_buf
xsel_cmos selb_p selb_n sel_cmos vbn vdd33 vdd 0 cml2cmos
csel_cmos sel_cmos 0 5f
xpfd ref_pfd fb_pfd sel_cmos en skip up dn vdd 0 pfd
cup up 0 5f
cdn dn 0 5f
