model ring: multiplexer, delay line, V-to-I and bias over every band and vctrl point
* The fields between at-signs are filled in by python/foydl/fit.py.
.include @HEADER@
.include @NETLIST@

* rshunt and the nodesets as in the band bench, for the slow corner's operating point,
* and guesses for the bias cell
.options method=trap rshunt=1e10 gmin=1e-10 abstol=1e-11 noinit
.nodeset v(vctrl)=0.575 v(itail)=1.2 v(xdl.vgate)=2.0 v(xvtoi.sum)=1.8 v(xvtoi.shifted)=1.6
.nodeset v(vbn)=1.05 v(xbias.vref)=0.97 v(xbias.pg)=1.95 v(xbias.x)=1.99 v(xbias.rep)=1.03 v(xbias.src)=0.17

* supplies
Vsup33 vdd33 0 {vdd33}
Vsup12 vdd 0 {vdd}

* bias cell, awake
Vstandby standby 0 0
Xbias standby vbn vdd33 vdd 0 bias

* controls through 1 kohm
Vctrlsrc vctrl_base 0 0.575
@RAMP@
Rctrl vctrl_src vctrl 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vband0 band0_src 0 0
Vband1 band1_src 0 0
Vband2 band2_src 0 0
Vband3 band3_src 0 0
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Rband3 band3_src band3 1k

* ring as in the top cell: the delay line's outputs are crossed into the B input
Xmux ref_p ref_n fb_p fb_n sel_p sel_n ring_p ring_n vbn vdd33 0 mux
Xdl ring_p ring_n fb_n fb_p tap2_n tap2_p itail band0 band1 band2 band3 vbn vdd33 vdd 0 dline
Xvtoi vctrl itail en vbn vdd33 vdd 0 vtoi
Ikick 0 fb_p pulse(0 0.5m 20p 10p 10p 50p 1)

* reference and select held low by CML stages, as in the band bench
Vrefin_p refin_p_src 0 {vdd33-0.3}
Vrefin_n refin_n_src 0 {vdd33}
Rrefin_p refin_p_src refin_p 50
Rrefin_n refin_n_src refin_n 50
XQref1 ref_n refin_p ref_tail 0 npn13G2 Nx=2
XQref2 ref_p refin_n ref_tail 0 npn13G2 Nx=2
XMref_tail ref_tail vbn 0 0 sg13_hv_nmos w=120u l=1u ng=24
XRref_p vdd33 ref_p 0 rppd w=2u l=1.67u b=0
XRref_n vdd33 ref_n 0 rppd w=2u l=1.67u b=0
Vselin_p selin_p_src 0 {vdd33-0.3}
Vselin_n selin_n_src 0 {vdd33}
Rselin_p selin_p_src selin_p 50
Rselin_n selin_n_src selin_n 50
XQsel1 sel_n selin_p sel_tail 0 npn13G2 Nx=1
XQsel2 sel_p selin_n sel_tail 0 npn13G2 Nx=1
XMsel_tail sel_tail vbn 0 0 sg13_hv_nmos w=40u l=1u ng=8
XRsel_p vdd33 sel_p 0 rppd w=1u l=2.65u b=0
XRsel_n vdd33 sel_n 0 rppd w=1u l=2.65u b=0

* wires of the top cell
Cw_fb_p fb_p 0 20f
Cw_fb_n fb_n 0 20f
Cw_tap2_p tap2_p 0 20f
Cw_tap2_n tap2_n 0 20f
Cw_ring_p ring_p 0 10f
Cw_ring_n ring_n 0 10f
Cw_ref_p ref_p 0 20f
Cw_ref_n ref_n 0 20f
Cw_sel_p sel_p 0 10f
Cw_sel_n sel_n 0 10f

* Estimated loads on fb and tap2, as in the band bench: clock followers of the
* counter and the select flop, data pairs of a detector cell and the sampling
* flop, and the driver's input pair. The cells themselves made the operating
* point and the slow corner's transients fail in the mux.
XQcnt_p vdd33 fb_p cnt_p 0 npn13G2 Nx=1
XQcnt_n vdd33 fb_n cnt_n 0 npn13G2 Nx=1
XMcnt_p cnt_p vbn 0 0 sg13_hv_nmos w=30u l=1u ng=6
XMcnt_n cnt_n vbn 0 0 sg13_hv_nmos w=30u l=1u ng=6
XQpfd_a pfd_c_n fb_p pfd_tail 0 npn13G2 Nx=1
XQpfd_b pfd_c_p fb_n pfd_tail 0 npn13G2 Nx=1
XMpfd_tail pfd_tail vbn 0 0 sg13_hv_nmos w=40u l=1u ng=8
XRpfd_p vdd33 pfd_c_p 0 rppd w=1u l=2.65u b=0
XRpfd_n vdd33 pfd_c_n 0 rppd w=1u l=2.65u b=0
XQsmp_a smp_c_n fb_p smp_tail 0 npn13G2 Nx=1
XQsmp_b smp_c_p fb_n smp_tail 0 npn13G2 Nx=1
XMsmp_tail smp_tail vbn 0 0 sg13_hv_nmos w=40u l=1u ng=8
XRsmp_p vdd33 smp_c_p 0 rppd w=1u l=2.65u b=0
XRsmp_n vdd33 smp_c_n 0 rppd w=1u l=2.65u b=0
XQdrv_a drv_c_n fb_p drv_tail 0 npn13G2 Nx=4
XQdrv_b drv_c_p fb_n drv_tail 0 npn13G2 Nx=4
XMdrv_tail drv_tail vbn 0 0 sg13_hv_nmos w=300u l=1u ng=60
XRdrv_p vdd33 drv_c_p 0 rppd w=4u l=1.28u b=0
XRdrv_n vdd33 drv_c_n 0 rppd w=4u l=1.28u b=0
XQsel_p vdd33 tap2_p selck_p 0 npn13G2 Nx=1
XQsel_n vdd33 tap2_n selck_n 0 npn13G2 Nx=1
XMsel_p selck_p vbn 0 0 sg13_hv_nmos w=30u l=1u ng=6
XMsel_n selck_n vbn 0 0 sg13_hv_nmos w=30u l=1u ng=6

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
set vdd_v = @VDD@

* Each run starts from its own operating point, because a vctrl step inside one run
* takes over 3 ns to settle through the replica loop. The run length follows the
* last period measured, with room for @PERIODS@ periods after the start-up edge.
set estimate = @ESTIMATE@
set span = @SPAN@
set failed = 0
foreach band @BANDS@
  let bits = $band
  let gate0 = (bits - 2 * floor(bits / 2)) * $vdd_v
  let bits = floor(bits / 2)
  let gate1 = (bits - 2 * floor(bits / 2)) * $vdd_v
  let bits = floor(bits / 2)
  let gate2 = (bits - 2 * floor(bits / 2)) * $vdd_v
  let gate3 = floor(bits / 2) * $vdd_v
  set gates = ( "$&gate0" "$&gate1" "$&gate2" "$&gate3" )
  foreach vctrl @VCTRLS@
    * A failed run leaves no table, so that no earlier plot can be written in its
    * place, and after one the circuit is reset, so that the next operating point
    * does not start from its solution. A reset also undoes every alter.
    destroy all
    if $failed > 0
      reset
    end
    alter vband0 = $gates[1]
    alter vband1 = $gates[2]
    alter vband2 = $gates[3]
    alter vband3 = $gates[4]
    alter vctrlsrc = $vctrl
    let step = $estimate / @STEPS@
    let stop = @SETTLE@ + 400e-12 + $span * (@PERIODS@ + 1.5) * 1.3
    tran $&step $&stop 0 $&step
    let fbd = v(fb_p) - v(fb_n)
    set file = ring_{$band}_{$vctrl}.txt
    wrdata $file fbd
    let ta = -1
    let tb = -1
    meas tran ta when fbd=0 rise=2
    meas tran tb when fbd=0 rise=3
    set failed = 1
    if ta > 0 and tb > ta
      let period = tb - ta
      set estimate = "$&period"
      set span = "$&period"
      set failed = 0
    end
    echo "ring run band $band vctrl $vctrl: $file"
  end
end
quit
.endc
.end
