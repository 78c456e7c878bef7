counter: divide by 12, 14 and 16 from 2.4 to 3.2 GHz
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

* ring clock, 300 mV with 20 ps edges through 50 ohm, 20 fF of fb wire
vclkp vdd33 clk_src_p pulse(0.3 0 1000p 20p 20p 136.25p 312.5p)
vclkn vdd33 clk_src_n pulse(0 0.3 1000p 20p 20p 136.25p 312.5p)
rclkp clk_src_p clk_p 50
rclkn clk_src_n clk_n 50
cclkp clk_p 0 20f
cclkn clk_n 0 20f

* length select
vnsel0 nsel0 0 0
vnsel1 nsel1 0 0

Xcnt clk_p clk_n nsel0 nsel1 tc_p tc_n vbn vdd33_cnt vdd 0 counter

* load: the select flop's tc gate, 10 fF of wire
ctcp tc_p 0 10f
ctcn tc_n 0 10f
vlow vdd33 low_ref 0.3
Xhigh vdd33 low_ref high_p high_n vbn vdd33 0 cml_ef
Xload tc_p tc_n high_p high_n load_p load_n vbn vdd33 0 cml_and

* Start state: the Johnson loop does not correct itself, so after the supply
* ramp each slave is pulled to zero while the clock is held low until 1 ns.
istart1 xcnt.q1_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart2 xcnt.q2_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart3 xcnt.q3_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart4 xcnt.q4_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart5 xcnt.q5_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart6 xcnt.q6_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart7 xcnt.q7_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)
istart8 xcnt.q8_p 0 pulse(0 0.6m 350p 20p 20p 300p 1)

.include $ROOT/cells/counter.spice

.csparam vdd_param = {vdd}
.csparam vdd33_param = {vdd33}

.control
compose nlist values 12 14 16 12 14
compose plist values 312.5e-12 312.5e-12 312.5e-12 416.667e-12 357.143e-12
compose s0list values 0 1 0 0 1
compose s1list values 0 0 1 0 0
let i = 0
set vdd_value = "$&vdd_param"
set vce_max = 0
set fails = 0

foreach name 12_3g2 14_3g2 16_3g2 12_2g4 14_2g8
  let n = nlist[i]
  let per = plist[i]
  let pw = per/2 - 20e-12
  let step = per/200
  set period = "$&per"
  let stop = (2*n + 1.5)*per + 1000e-12
  let s0 = s0list[i]*$vdd_value
  let s1 = s1list[i]*$vdd_value
  alter vnsel0 dc = $&s0
  alter vnsel1 dc = $&s1
  alter @vclkp[pulse] = [ 0.3 0 1000p 20p 20p $&pw $&per ]
  alter @vclkn[pulse] = [ 0 0.3 1000p 20p 20p $&pw $&per ]
  tran $&step $&stop 0 $&step uic

  * the first two tc rising edges after the clock starts, and the clock edge before
  let t2 = -1
  let t3 = -1
  let tf2 = -1
  let tck = -1
  let tcd = v(tc_p) - v(tc_n)
  let clkd = v(clk_p) - v(clk_n)
  meas tran t2 when tcd=0 rise=1 td=1n
  meas tran t3 when tcd=0 rise=2 td=1n
  meas tran tf2 when tcd=0 fall=1 td=$&t2
  let from = t2 - $period
  meas tran tck when clkd=0 fall=1 td=$&from
  if t2 < 0 or t3 < 0 or tf2 < 0 or tck < 0
    let failed = $fails + 1
    set fails = "$&failed"
    echo "measure failed in case $name"
  end
  let count = (t3 - t2)/$period
  let width = (tf2 - t2)/$period
  let delay = (t2 - tck)*1e12
  echo "count_$name = $&count"
  echo "tc_width_cycles_$name = $&width"
  echo "clk_to_tc_ps_$name = $&delay"

  * counter power over one count period
  meas tran icnt avg i(vcnt) from=$&t2 to=$&t3
  let power = icnt*vdd33_param*1e3
  echo "power_mw_$name = $&power"

  * largest Vce over every HBT in the counter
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
  let i = i + 1
end

echo "vce_max_v = $vce_max"
echo "measure_failures = $fails"
.endc
.end
