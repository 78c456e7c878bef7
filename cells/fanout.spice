* fan-out buffers on the ring nodes fb and tap2, and the reference's detector copy
.subckt fanout fb_p fb_n tap2_p tap2_n ref_p ref_n clk_p clk_n tapb_p tapb_n fbd_p fbd_n refd_p refd_n vbn vdd33 vss

* clock buffer, fb to the counter and the driver
* The driver's Nx=4 pair and the counter's input pair hang on clk, about 70 fF a
* side with wire, so 8 units into 380 ohm keep R x C near 27 ps.
XRclk_p vdd33 clk_p vss rppd w=2u l=2.7u b=0                   $ 380 ohm, 0.3 V at 8 units
XRclk_n vdd33 clk_n vss rppd w=2u l=2.7u b=0
XQclk_a clk_n fb_p clk_tail vss npn13G2 Nx=1                   $ one emitter, the least load on fb
XQclk_b clk_p fb_n clk_tail vss npn13G2 Nx=1
XMclk_tail clk_tail vbn vss vss sg13_hv_nmos w=80u l=1u ng=16   $ 8 units

* tap buffer to the select flop's two follower pairs
* Its delay moves sel late against fb, so it is kept short: about 30 fF a side
* behind 380 ohm.
XRtap_p vdd33 tapb_p vss rppd w=2u l=2.7u b=0                  $ 380 ohm, 0.3 V at 8 units
XRtap_n vdd33 tapb_n vss rppd w=2u l=2.7u b=0
XQtap_a tapb_n tap2_p tap_tail vss npn13G2 Nx=1
XQtap_b tapb_p tap2_n tap_tail vss npn13G2 Nx=1
XMtap_tail tap_tail vbn vss vss sg13_hv_nmos w=80u l=1u ng=16   $ 8 units

* detector buffers, one for fb and an exact copy for the reference
* Each drives a pfd_in data pair and one input of the sampling flop, about 40 fF
* a side with wire. Their delays cancel in the detector and the flop, so they are
* sized for clean edges, not for speed.
XRfbd_p vdd33 fbd_p vss rppd w=1u l=1.7u b=0                   $ 500 ohm, 0.3 V at 6 units
XRfbd_n vdd33 fbd_n vss rppd w=1u l=1.7u b=0
XQfbd_a fbd_n fb_p fbd_tail vss npn13G2 Nx=1
XQfbd_b fbd_p fb_n fbd_tail vss npn13G2 Nx=1
XMfbd_tail fbd_tail vbn vss vss sg13_hv_nmos w=60u l=1u ng=12   $ 6 units
XRrefd_p vdd33 refd_p vss rppd w=1u l=1.7u b=0
XRrefd_n vdd33 refd_n vss rppd w=1u l=1.7u b=0
XQrefd_a refd_n ref_p refd_tail vss npn13G2 Nx=1
XQrefd_b refd_p ref_n refd_tail vss npn13G2 Nx=1
XMrefd_tail refd_tail vbn vss vss sg13_hv_nmos w=60u l=1u ng=12
.ends fanout
