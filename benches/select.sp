select: counter and select flop at 3.2 GHz, N = 16, with the sampling flop
.options method=trap

* supplies ramped from zero, each block on its own branch for power
vdd33 vdd33 0 pwl(0 0 200p {vdd33})
vdd vdd 0 pwl(0 0 200p {vdd})
vcnt vdd33 vdd33_cnt 0
vsel vdd33 vdd33_sel 0
vsmp vdd33 vdd33_smp 0
vsmpl vdd vdd_smp 0

* Bias: one unit into a diode, buffered because about 10 pF of tail gates
* would take the unit current tens of ns to charge after the supply ramp.
ibias vdd33 vbn_ref 100u
XMbias vbn_ref vbn_ref 0 0 sg13_hv_nmos w=10u l=1u ng=2
ebias vbn_drive 0 vbn_ref 0 1
rbias vbn_drive vbn 10
.ic v(vbn_ref)=1.05 v(vbn)=1.05

* ring: fb rises first at 1010 ps, tap2 leads it by 62 ps, 20 fF of wire each side
vfbp vdd33 fb_src_p pulse(0.3 0 1000p 20p 20p 136.25p 312.5p)
vfbn vdd33 fb_src_n pulse(0 0.3 1000p 20p 20p 136.25p 312.5p)
vtapp vdd33 tap2_src_p pulse(0.3 0 938p 20p 20p 136.25p 312.5p)
vtapn vdd33 tap2_src_n pulse(0 0.3 938p 20p 20p 136.25p 312.5p)
rfbp fb_src_p fb_p 50
rfbn fb_src_n fb_n 50
rtapp tap2_src_p tap2_p 50
rtapn tap2_src_n tap2_n 50
cfbp fb_p 0 20f
cfbn fb_n 0 20f
ctapp tap2_p 0 20f
ctapn tap2_n 0 20f

* 200 MHz reference, rising on the 18th fb edge, where the counter's start state puts the first sel
vrefp vdd33 ref_src_p pulse(0.3 0 6312.5p 20p 20p 2480p 5n)
vrefn vdd33 ref_src_n pulse(0 0.3 6312.5p 20p 20p 2480p 5n)
rrefp ref_src_p ref_p 50
rrefn ref_src_n ref_n 50
crefp ref_p 0 20f
crefn ref_n 0 20f

* controls, N = 16
vnsel0 nsel0 0 0
vnsel1 nsel1 0 {vdd}
vinj inj_en 0 {vdd}

Xcnt fb_p fb_n nsel0 nsel1 tc_p tc_n vbn vdd33_cnt vdd 0 counter
ctcp tc_p 0 10f
ctcn tc_n 0 10f
Xsel tc_p tc_n tap2_p tap2_n ref_p ref_n inj_en sel_p sel_n vbn vdd33_sel vdd 0 select_ff
Xsf ref_p ref_n fb_p fb_n early vbn vdd33_smp vdd_smp 0 sample_ff

* loads: the multiplexer on sel, a logic input on early
cselp sel_p 0 10f
cseln sel_n 0 10f
Xmux ref_p ref_n fb_p fb_n sel_p sel_n mux_p mux_n vbn vdd33 0 mux
cmuxp mux_p 0 20f
cmuxn mux_n 0 20f
cearly early 0 5f
Xlogic early_n early vdd 0 sg13g2_inv_1

.include $ROOT/cells/counter.spice
.include $ROOT/cells/select_ff.spice
.include $ROOT/cells/sample_ff.spice

* counter start state, every slave at zero while the ring is held until 1 ns
istart1 xcnt.q1_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart2 xcnt.q2_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart3 xcnt.q3_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart4 xcnt.q4_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart5 xcnt.q5_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart6 xcnt.q6_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart7 xcnt.q7_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart8 xcnt.q8_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)

.csparam vdd_param = {vdd}
.csparam vdd33_param = {vdd33}

.control
* reference shift in ps and inj_en for each run
let shifts = vector(4)
let shifts[1] = -20
let shifts[2] = -260
let shifts[3] = 20
compose enables values 1 0 1 1
let i = 0
set vdd_value = "$&vdd_param"
set vce_max = 0
set fails = 0

foreach run aligned inj_off skip late
  let shift = shifts[i]
  let delay = 6312.5e-12 + shift*1e-12
  let enable = enables[i]*$vdd_value
  alter vinj dc = $&enable
  alter @vrefp[pulse] = [ 0.3 0 $&delay 20p 20p 2480p 5n ]
  alter @vrefn[pulse] = [ 0 0.3 $&delay 20p 20p 2480p 5n ]
  tran 1.5625p 16.7n 0 1.5625p uic

  let seld = v(sel_p) - v(sel_n)
  let fbd = v(fb_p) - v(fb_n)
  let tcd = v(tc_p) - v(tc_n)
  let tapd = v(tap2_p) - v(tap2_n)
  let refd = v(ref_p) - v(ref_n)

  if i = 0
    * window margins and tc timing at the last injection
    let tsr = -1
    let tfb = -1
    let tsf = -1
    let ttcr = -1
    let ttap = -1
    let ttcf = -1
    let tref = -1
    meas tran tsr when seld=0 rise=1 td=15.9n
    meas tran tfb when fbd=0 rise=1 td=$&tsr
    meas tran tsf when seld=0 fall=1 td=$&tsr
    meas tran tref when refd=0 rise=1 td=15.9n
    let from = tsr - 600e-12
    meas tran ttcr when tcd=0 rise=1 td=$&from
    meas tran ttap when tapd=0 fall=1 td=$&ttcr
    meas tran ttcf when tcd=0 fall=1 td=$&ttcr
    if tsr < 0 or tfb < 0 or tsf < 0 or ttcr < 0 or ttap < 0 or ttcf < 0 or tref < 0
      let failed = $fails + 1
      set fails = "$&failed"
      echo "measure failed in run $run"
    end
    let rise_margin = (tfb - tsr)*1e12
    let fall_margin = (tsf - tfb)*1e12
    let setup = (ttap - ttcr)*1e12
    let hold = (ttcf - ttap)*1e12
    let ref_offset = (tref - tfb)*1e12
    echo "sel_rise_margin_ps = $&rise_margin"
    echo "sel_fall_margin_ps = $&fall_margin"
    echo "tc_setup_margin_ps = $&setup"
    echo "tc_hold_margin_ps = $&hold"
    echo "ref_minus_fb_ps = $&ref_offset"

    * sel pulses from 5.4 ns on, against three reference cycles
    let high = seld gt 0
    let count = length(high)
    let step_up = high[1,count-1] - high[0,count-2]
    let late = time[1,count-1] gt 5.4e-9
    let hits = (step_up gt 0.5)*late
    let pulses = mean(hits)*length(hits)
    let per_ref = pulses/3
    echo "sel_pulses_per_ref = $&per_ref"

    * supply power over the last two reference cycles
    meas tran icnt avg i(vcnt) from=6.4n to=16.4n
    meas tran isel avg i(vsel) from=6.4n to=16.4n
    meas tran ismp avg i(vsmp) from=6.4n to=16.4n
    meas tran ismpl avg i(vsmpl) from=6.4n to=16.4n
    let pcnt = icnt*vdd33_param*1e3
    let psel = isel*vdd33_param*1e3
    let psmp = (ismp*vdd33_param + ismpl*$vdd_value)*1e3
    echo "counter_power_mw = $&pcnt"
    echo "select_ff_power_mw = $&psel"
    echo "sample_ff_power_mw = $&psmp"
  end

  if i = 1
    meas tran sel_off_max max seld from=5.4n to=16.7n
    let off_mv = sel_off_max*1e3
    echo "sel_max_inj_off_mv = $&off_mv"
  end

  if i = 2
    meas tran sel_skip_max max seld from=15.7n to=16.7n
    let skip_mv = sel_skip_max*1e3
    echo "sel_max_skipped_mv = $&skip_mv"
  end

  * early 2.4 ns after the second reference edge, with the reference 20 ps
  * before the fb edge (inj_off) or after it (late)
  if i = 1 or i = 3
    let early_v = -1
    meas tran early_v find v(early) at=13.4n
    let bit = early_v gt $vdd_value/2
    echo "early_$run = $&bit"
  end

  foreach b m1 q1 m2 q2 m3 q3 m4 q4 m5 q5 m6 q6 m7 q7 m8 q8
    set inst = "xcnt.x$b"
    set out = "xcnt.$b"
    let qp = v({$out}_p)
    let qn = v({$out}_n)
    let qh = (qp + qn + abs(qp - qn))/2
    let w = vecmax(qh - v({$inst}.track))
    if w > $vce_max
      set vce_max = "$&w"
    end
    let w = vecmax(qh - v({$inst}.hold))
    if w > $vce_max
      set vce_max = "$&w"
    end
    let w = vecmax(v({$inst}.track) - v({$inst}.tail))
    if w > $vce_max
      set vce_max = "$&w"
    end
    let w = vecmax(v({$inst}.hold) - v({$inst}.tail))
    if w > $vce_max
      set vce_max = "$&w"
    end
  end
  foreach f xcnt.ck1_p xcnt.ck1_n xcnt.ck2_p xcnt.ck2_n xcnt.ck3_p xcnt.ck3_n xcnt.ck4_p xcnt.ck4_n xcnt.m2f_p xcnt.m2f_n
    let w = vecmax(v(vdd33) - v({$f}))
    if w > $vce_max
      set vce_max = "$&w"
    end
  end
  foreach c xcnt.cb_p xcnt.cb_n
    let w = vecmax(v({$c}) - v(xcnt.xbuf.tail))
    if w > $vce_max
      set vce_max = "$&w"
    end
  end
  foreach t tap6 tap7 tap8
    foreach c xcnt.fb_p xcnt.fb_n
      let w = vecmax(v({$c}) - v(xcnt.{$t}))
      if w > $vce_max
        set vce_max = "$&w"
      end
    end
  end
  let yh = (v(tc_p) + v(tc_n) + abs(v(tc_p) - v(tc_n)))/2
  let w = vecmax(yh - v(xcnt.xtc.upper))
  if w > $vce_max
    set vce_max = "$&w"
  end
  let w = vecmax(v(tc_p) - v(xcnt.xtc.cascode))
  if w > $vce_max
    set vce_max = "$&w"
  end
  let w = vecmax(v(xcnt.xtc.upper) - v(xcnt.xtc.tail))
  if w > $vce_max
    set vce_max = "$&w"
  end
  let w = vecmax(v(xcnt.xtc.cascode) - v(xcnt.xtc.tail))
  if w > $vce_max
    set vce_max = "$&w"
  end
  foreach b mq q
    set inst = "xsel.x$b"
    set out = "xsel.$b"
    let qp = v({$out}_p)
    let qn = v({$out}_n)
    let qh = (qp + qn + abs(qp - qn))/2
    let w = vecmax(qh - v({$inst}.track))
    if w > $vce_max
      set vce_max = "$&w"
    end
    let w = vecmax(qh - v({$inst}.hold))
    if w > $vce_max
      set vce_max = "$&w"
    end
    let w = vecmax(v({$inst}.track) - v({$inst}.tail))
    if w > $vce_max
      set vce_max = "$&w"
    end
    let w = vecmax(v({$inst}.hold) - v({$inst}.tail))
    if w > $vce_max
      set vce_max = "$&w"
    end
  end
  foreach b mq q
    set inst = "xsf.x$b"
    set out = "xsf.$b"
    let qp = v({$out}_p)
    let qn = v({$out}_n)
    let qh = (qp + qn + abs(qp - qn))/2
    let w = vecmax(qh - v({$inst}.track))
    if w > $vce_max
      set vce_max = "$&w"
    end
    let w = vecmax(qh - v({$inst}.hold))
    if w > $vce_max
      set vce_max = "$&w"
    end
    let w = vecmax(v({$inst}.track) - v({$inst}.tail))
    if w > $vce_max
      set vce_max = "$&w"
    end
    let w = vecmax(v({$inst}.hold) - v({$inst}.tail))
    if w > $vce_max
      set vce_max = "$&w"
    end
  end
  foreach f xsel.rf_p xsel.rf_n xsel.tk_p xsel.tk_n xsel.ts_p xsel.ts_n xsf.rf_p xsf.rf_n
    let w = vecmax(v(vdd33) - v({$f}))
    if w > $vce_max
      set vce_max = "$&w"
    end
  end
  let yh = (v(xsel.d_p) + v(xsel.d_n) + abs(v(xsel.d_p) - v(xsel.d_n)))/2
  let w = vecmax(yh - v(xsel.d_upper))
  if w > $vce_max
    set vce_max = "$&w"
  end
  let w = vecmax(v(xsel.d_p) - v(xsel.d_cascode))
  if w > $vce_max
    set vce_max = "$&w"
  end
  let w = vecmax(v(xsel.d_upper) - v(xsel.d_lower))
  if w > $vce_max
    set vce_max = "$&w"
  end
  let w = vecmax(v(xsel.d_cascode) - v(xsel.d_lower))
  if w > $vce_max
    set vce_max = "$&w"
  end
  let yh = (v(sel_p) + v(sel_n) + abs(v(sel_p) - v(sel_n)))/2
  let w = vecmax(yh - v(xsel.s_upper))
  if w > $vce_max
    set vce_max = "$&w"
  end
  let w = vecmax(v(sel_p) - v(xsel.s_cascode))
  if w > $vce_max
    set vce_max = "$&w"
  end
  let w = vecmax(v(xsel.s_upper) - v(xsel.s_lower))
  if w > $vce_max
    set vce_max = "$&w"
  end
  let w = vecmax(v(xsel.s_cascode) - v(xsel.s_lower))
  if w > $vce_max
    set vce_max = "$&w"
  end
  let i = i + 1
end

echo "vce_max_v = $vce_max"
echo "measure_failures = $fails"
.endc
.end
