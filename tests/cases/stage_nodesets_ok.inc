* made-up nodesets in the form of the ring's
.nodeset v(cb_n)={vdd33-0.158} v(fb_pfd)=2.62e-07 v(fb_pfd_n)={vdd-0.000}
.nodeset v(xdl.xs1.xcn0.1)={vdd33-1.5}
