counter: divide by 12, 14 and 16 from 2.4 to 3.2 GHz, released from load
.options method=trap

* supplies ramped from zero, counter on its own vdd33 branch for power
vdd33 vdd33 0 pwl(0 0 200p {vdd33})
vdd vdd 0 pwl(0 0 200p {vdd})
vcnt vdd33 vdd33_cnt 0

* Bias: one unit into a diode, buffered because about 10 pF of tail gates
* would take the unit current tens of ns to charge after the supply ramp.
ibias vdd33 vbn_ref 100u
XMbias vbn_ref vbn_ref 0 0 sg13_hv_nmos w=10u l=1u ng=2
ebias vbn_drive 0 vbn_ref 0 1
rbias vbn_drive vbn 10
.ic v(vbn_ref)=1.05 v(vbn)=1.05

* Ring clock, 300 mV with 20 ps edges through 50 ohm, 20 fF of fb wire. It is
* held low until 4 ns, as the ring holds fb low after a capture.
vclkp vdd33 clk_src_p pulse(0.3 0 4000p 20p 20p 136.25p 312.5p)
vclkn vdd33 clk_src_n pulse(0 0.3 4000p 20p 20p 136.25p 312.5p)
rclkp clk_src_p clk_p 50
rclkn clk_src_n clk_n 50
cclkp clk_p 0 20f
cclkn clk_n 0 20f

* load from a logic output, high from power-up, falling at 2.5 ns, 5 fF of wire
vload load_src 0 pwl(0 0 200p {vdd} 2.4n {vdd} 2.5n 0)
Xload_drive load load_src vdd 0 sg13g2_buf_2
cload load 0 5f

* length select
vnsel0 nsel0 0 0
vnsel1 nsel1 0 0

Xcnt clk_p clk_n nsel0 nsel1 load tc_p tc_n vbn vdd33_cnt vdd 0 counter

* tc load: the select flop's master, its count translator and 10 fF of wire
ctcp tc_p 0 10f
ctcn tc_n 0 10f
vlow vdd33 low_ref 0.3
Xhigh vdd33 low_ref high_p high_n vbn vdd33 0 cml_ef
Xmaster tc_p tc_n high_p high_n master_p master_n vbn vdd33 0 cml_latch
Xcount tc_p tc_n fcount_clk vbn vdd33 vdd 0 cml2cmos
cfcount fcount_clk 0 5f

.include $ROOT/cells/counter.spice

.csparam vdd_param = {vdd}
.csparam vdd33_param = {vdd33}

.control
define larger(a, b) (a + b + abs(a - b))/2
compose nlist values 12 14 16 12 14
compose plist values 312.5e-12 312.5e-12 312.5e-12 416.667e-12 357.143e-12
compose s0list values 0 1 0 0 1
compose s1list values 0 0 1 0 0
let i = 0
set vdd_value = "$&vdd_param"
set vce_max = 0
set thin_max = 0
set fails = 0

foreach name 12_3g2 14_3g2 16_3g2 12_2g4 14_2g8
  let n = nlist[i]
  let per = plist[i]
  let pw = per/2 - 20e-12
  let step = per/200
  set period = "$&per"
  let s0 = s0list[i]*$vdd_value
  let s1 = s1list[i]*$vdd_value
  alter vnsel0 dc = $&s0
  alter vnsel1 dc = $&s1
  alter @vclkp[pulse] = [ 0.3 0 4000p 20p 20p $&pw $&per ]
  alter @vclkn[pulse] = [ 0 0.3 4000p 20p 20p $&pw $&per ]
  let stop = 4e-9 + (2*n + 1.5)*per
  tran $&step $&stop 0 $&step uic

  let tcd = v(tc_p) - v(tc_n)
  let clkd = v(clk_p) - v(clk_n)

  * tc must stay low while load holds the chain
  let held = (time gt 1.5e-9)*(time lt 2.4e-9)
  let tc_held = vecmax(tcd*held - 1*(1 - held))*1e3
  echo "tc_held_max_mv_$name = $&tc_held"

  * rising clk edges from load release to the first tc, and between tc edges
  let t_load = -1
  let t2 = -1
  let t3 = -1
  let tf2 = -1
  let tck = -1
  let half = vdd_param/2
  meas tran t_load when v(load)=$&half fall=1 td=1n

  * clear has let go once it is 1 V under vdd33, below the clock followers
  let t_clear = -1
  let clear_drop = v(vdd33) - v(xcnt.clear)
  meas tran t_clear when clear_drop=1 rise=1 td=$&t_load
  let clear_ps = (t_clear - t_load)*1e12
  echo "clear_release_ps_$name = $&clear_ps"
  meas tran t2 when tcd=0 rise=1 td=$&t_load
  meas tran t3 when tcd=0 rise=2 td=$&t_load
  meas tran tf2 when tcd=0 fall=1 td=$&t2
  let from = t2 - $period
  meas tran tck when clkd=0 fall=1 td=$&from
  if t_load < 0 or t_clear < 0 or t2 < 0 or t3 < 0 or tf2 < 0 or tck < 0
    let failed = $fails + 1
    set fails = "$&failed"
    echo "measure failed in case $name"
  end
  let high = clkd gt 0
  let count = length(high)
  let step_up = (high[1,count-1] - high[0,count-2]) gt 0.5
  let after_load = time[1,count-1] gt t_load
  let before_tc = time[1,count-1] lt t2
  let before_next = time[1,count-1] lt t3
  let after_tc = time[1,count-1] gt t2
  let hits = step_up*after_load*before_tc
  let to_first = mean(hits)*length(hits)
  let hits = step_up*after_tc*before_next
  let between = mean(hits)*length(hits)
  let width = (tf2 - t2)/$period
  let delay = (t2 - tck)*1e12
  echo "load_to_first_tc_edges_$name = $&to_first"
  echo "count_$name = $&between"
  echo "tc_width_cycles_$name = $&width"
  echo "clk_to_tc_ps_$name = $&delay"

  * swing of the selected tap unit, the feedback into m1
  let tap = v(xcnt.fb_p) - v(xcnt.fb_n)
  let tap_high = vecmax(tap*(time gt 4.5e-9))*1e3
  let tap_low = vecmin(tap*(time gt 4.5e-9))*1e3
  echo "tap_swing_mv_$name = $&tap_high"
  echo "tap_swing_low_mv_$name = $&tap_low"

  * counter power over one count period
  meas tran icnt avg i(vcnt) from=$&t2 to=$&t3
  let power = icnt*vdd33_param*1e3
  echo "power_mw_$name = $&power"

  * largest Vce over every HBT in the counter
  let run_max = 0
  foreach b m1 m2 m3 m4 m5 m6 m7 m8 q1 q2 q3 q4 q5 q6 q7 q8
    set inst = "xcnt.x$b"
    set out = "xcnt.$b"
    let run_max = larger(run_max, vecmax(v({$out}_n) - v({$inst}.track)))
    let run_max = larger(run_max, vecmax(v({$out}_p) - v({$inst}.track)))
    let run_max = larger(run_max, vecmax(v({$out}_n) - v({$inst}.hold)))
    let run_max = larger(run_max, vecmax(v({$out}_p) - v({$inst}.hold)))
    let run_max = larger(run_max, vecmax(v({$inst}.track) - v({$inst}.tail)))
    let run_max = larger(run_max, vecmax(v({$inst}.hold) - v({$inst}.tail)))
  end
  foreach b q2 q3 q4 q5 q6 q7 q8
    let run_max = larger(run_max, vecmax(v(xcnt.{$b}_p) - v(xcnt.x{$b}.clear_cascode)))
    let run_max = larger(run_max, vecmax(v(xcnt.x{$b}.clear_cascode) - v(xcnt.x{$b}.tail)))
  end
  let run_max = larger(run_max, vecmax(v(xcnt.q1_n) - v(xcnt.xq1.clear_cascode)))
  let run_max = larger(run_max, vecmax(v(xcnt.xq1.clear_cascode) - v(xcnt.xq1.tail)))
  foreach f xcnt.ck1_p xcnt.ck1_n xcnt.ck2_p xcnt.ck2_n xcnt.ck3_p xcnt.ck3_n xcnt.ck4_p xcnt.ck4_n xcnt.m2f_p xcnt.m2f_n
    let run_max = larger(run_max, vecmax(v(vdd33) - v({$f})))
  end
  let run_max = larger(run_max, vecmax(v(xcnt.cb_p) - v(xcnt.xbuf.tail)))
  let run_max = larger(run_max, vecmax(v(xcnt.cb_n) - v(xcnt.xbuf.tail)))
  foreach t tap6 tap7 tap8
    let run_max = larger(run_max, vecmax(v(xcnt.fb_p) - v(xcnt.{$t})))
    let run_max = larger(run_max, vecmax(v(xcnt.fb_n) - v(xcnt.{$t})))
  end
  let run_max = larger(run_max, vecmax(v(tc_n) - v(xcnt.xtc.upper)))
  let run_max = larger(run_max, vecmax(v(tc_p) - v(xcnt.xtc.upper)))
  let run_max = larger(run_max, vecmax(v(tc_p) - v(xcnt.xtc.cascode)))
  let run_max = larger(run_max, vecmax(v(xcnt.xtc.upper) - v(xcnt.xtc.tail)))
  let run_max = larger(run_max, vecmax(v(xcnt.xtc.cascode) - v(xcnt.xtc.tail)))
  if run_max > $vce_max
    set vce_max = "$&run_max"
  end

  * thin gates of the tap and clear switches, against source, drain and well
  let run_thin = 0
  foreach g xcnt.len12 xcnt.len14 xcnt.len16 xcnt.off8 xcnt.load_n load
    let run_thin = larger(run_thin, vecmax(abs(v(vdd) - v({$g}))))
    let run_thin = larger(run_thin, vecmax(v({$g})))
  end
  let run_thin = larger(run_thin, vecmax(abs(v(xcnt.len12) - v(xcnt.source6))))
  let run_thin = larger(run_thin, vecmax(abs(v(xcnt.len14) - v(xcnt.source7))))
  let run_thin = larger(run_thin, vecmax(abs(v(xcnt.len16) - v(xcnt.source8))))
  let run_thin = larger(run_thin, vecmax(abs(v(xcnt.load_n) - v(xcnt.c_switch))))
  foreach d xcnt.source6 xcnt.source7 xcnt.source8 xcnt.c_switch
    let run_thin = larger(run_thin, vecmax(v({$d})))
  end
  let vbn_max = vecmax(v(vbn))
  let load_max = vecmax(v(load))
  echo "vbn_max_v_$name = $&vbn_max"
  echo "load_max_v_$name = $&load_max"
  if run_thin > $thin_max
    set thin_max = "$&run_thin"
  end

  * vbn as load falls, against its level in the nanosecond before
  meas tran vbn_rest avg v(vbn) from=1.4e-9 to=2.4e-9
  meas tran q_vbn integ i(ebias) from=2.4e-9 to=3.9e-9
  let window = (time gt 2.4e-9)*(time lt 3.9e-9)
  let excursion = vecmax(abs(v(vbn) - vbn_rest)*window)*1e3
  let charge = -q_vbn*1e15
  echo "vbn_excursion_mv_load_$name = $&excursion"
  echo "vbn_charge_fc_load_$name = $&charge"
  let i = i + 1
end

echo "vce_max_v = $vce_max"
echo "thin_gate_max_v = $thin_max"
echo "measure_failures = $fails"
.endc
.end
