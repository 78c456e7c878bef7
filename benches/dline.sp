dline ring: 16 bands at both ends of the vctrl window, and the line's memory
.include $ROOT/cells/pfd_in.spice
.include $ROOT/cells/dline.spice
.include $ROOT/benches/ring_loads.inc

* rshunt gives each band capacitor's bottom plate a DC path, and the raised gmin
* and the nodesets keep the first Newton steps clear of NaN in the HBT thermal
* nodes. Without them the operating point fails at the slow corner.
.options method=trap rshunt=1e10 gmin=1e-10 abstol=1e-11 noinit klu
.include $ROOT/benches/ring_nodesets.inc

* supplies, one source a block for power
Vsup33 vdd33 0 {vdd33}
Vsup12 vdd 0 {vdd}
Vsupmux vdd33_mux 0 {vdd33}
Vsupdl vdd33_dl 0 {vdd33}
Vsupdl12 vdd_dl 0 {vdd}
Vsupvtoi vdd33_vtoi 0 {vdd33}
Vsupvtoi12 vdd_vtoi 0 {vdd}

* controls
Vctrlsrc vctrl_src 0 0.35
Rctrl vctrl_src vctrl 1k
Ven en 0 {vdd}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0

* reference and select held low until the memory runs
Vrefin_p refin_p_src 0 pwl(0 {vdd33-0.3} 1 {vdd33-0.3})
Vrefin_n refin_n_src 0 pwl(0 {vdd33} 1 {vdd33})
Vselin_p selin_p_src 0 pwl(0 {vdd33-0.3} 1 {vdd33-0.3})
Vselin_n selin_n_src 0 pwl(0 {vdd33} 1 {vdd33})

.control
define larger(a, b) (a + b + abs(a - b)) / 2
let supply = @vsup12[dc]
set vdd_v = "$&supply"
let supply = @vsup33[dc]
set vdd33_v = "$&supply"
echo "band,vctrl_v,freq_ghz,swing_v,working" > bands.csv
set failures = 0
set vce_max = 0
set nearest = 1
set near_band = nan
set near_vctrl = nan
set near_freq = nan
set near_mux = nan
set near_stage = nan
set near_swing = nan
set near_dline = nan
set near_dline12 = nan
set near_muxpower = nan
set near_vtoi = nan
set near_vtoi12 = nan
set itail_low = nan
set itail_high = nan
set memory_band = -1
set memory_centre = 1
set memory_vctrl = 0.575
* the first run's period, the fastest band at the top of the window
set estimate = 250e-12

foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach vctrl 0.80 0.35
    * band code and vctrl
    let bits = $band
    let bit0 = bits - 2 * floor(bits / 2)
    let bits = floor(bits / 2)
    let bit1 = bits - 2 * floor(bits / 2)
    let bits = floor(bits / 2)
    let bit2 = bits - 2 * floor(bits / 2)
    let bit3 = floor(bits / 2)
    let gate0 = bit0 * $vdd_v
    let gate1 = bit1 * $vdd_v
    let gate2 = bit2 * $vdd_v
    let gate3 = bit3 * $vdd_v
    alter vband0 = $&gate0
    alter vband1 = $&gate1
    alter vband2 = $&gate2
    alter vband3 = $&gate3
    alter vctrlsrc = $vctrl

    * Run length from the period estimate: the ring grows from the kick within
    * 0.3 ns, then three periods are measured after a fourth. 100 steps a period,
    * because at 50 and 70 transients stopped now and then with a time step too small.
    * Bands run from fast to slow, and vctrl from high to low, so the last period
    * with a quarter added bounds the next one.
    *
    * A run that stops short of its end, with a time step too small, is run again
    * at half the step and then at a third. A later kick does not help, because
    * the step grid follows the kick and the stop comes at the same point of the
    * waveform. Only the run that reaches its end is measured.
    set divisor = 100
    set tries = 1
    set reached = 0
    while $reached = 0
      let period = $estimate * 1.25
      let step = period / $divisor
      let settle = 0.3e-9 + 1.5 * period
      let stop = settle + 4.2 * period
      set settle = "$&settle"
      set stop = "$&stop"
      set previous = "$curplot"
      tran $&step $&stop 0 $&step
      strcmp same "$curplot" "$previous"
      set last = 0
      if $same <> 0
        let finish = time[length(time) - 1]
        set last = "$&finish"
      end
      if $last > 0.999 * $stop
        set reached = 1
      else
        echo "band $band at vctrl $vctrl: try $tries stopped at $last s of $stop s"
        if $tries = 3
          set reached = -1
        end
        let count = $tries + 1
        set tries = "$&count"
        let divisor = 100 * $tries
        set divisor = "$&divisor"
      end
    end

    * Each result is preset to a failing value, because a failed meas keeps the
    * value of an earlier run.
    let fbd = v(fb_p) - v(fb_n)
    let ta = -1
    let tb = -1
    let swing = 0
    set edges = 0
    set ok = 0
    if $vctrl > 0.5
      set freq_top = 0
    end
    if $reached > 0
      meas tran ta when fbd=0 td=$settle rise=1
      meas tran tb when fbd=0 td=$settle rise=4
      meas tran swing pp fbd from=$settle to=$stop
      if ta > 0 and tb > ta
        set edges = 1
      end
      if $edges > 0 and swing > 0.3
        set ok = 1
      end
    end

    * A run with edges but less than 0.3 V pp at fb is written with its frequency
    * and marked short. It does not count as a failed run here, because the post
    * script names it and keeps the band rows from it.
    if $edges > 0
      let freq = 3 / (tb - ta) / 1e9
      let measured = (tb - ta) / 3
      set estimate = "$&measured"
      echo "freq_band{$band}_{$vctrl} = $&freq"
      echo "$band,$vctrl,$&freq,$&swing,$ok" >> bands.csv
    else
      let count = $failures + 1
      set failures = "$&count"
      if $reached < 0
        echo "ERROR: band $band at vctrl $vctrl stopped in every try"
      else
        echo "ERROR: band $band at vctrl $vctrl did not oscillate (swing $&swing V)"
      end
      echo "$band,$vctrl,nan,$&swing,0" >> bands.csv
    end
    if $ok > 0
      if $vctrl > 0.5
        set freq_top = "$&freq"
      else
        * the band whose span holds 3.2 GHz nearest its centre takes the memory run
        let centre = abs(($freq_top + freq) / 2 - 3.2)
        if $freq_top >= 3.2 and freq <= 3.2 and centre < $memory_centre
          set memory_centre = "$&centre"
          set memory_band = $band
          let point = 0.35 + 0.45 * (3.2 - freq) / ($freq_top - freq)
          set memory_vctrl = "$&point"
        end
      end
    end

    * multiplexer and stage delays on one ring edge
    let ringd = v(ring_p) - v(ring_n)
    let tin = -1
    let tout = -1
    let tfb = -1
    meas tran tin when fbd=0 td=$settle rise=1
    meas tran tout when ringd=0 td=$&tin rise=1
    meas tran tfb when fbd=0 td=$&tout fall=1
    let delay_mux = (tout - tin) * 1e12
    let delay_stage = (tfb - tout) / 4 * 1e12

    * supplies, itail and swing
    meas tran idl avg i(vsupdl) from=$settle to=$stop
    meas tran imux avg i(vsupmux) from=$settle to=$stop
    meas tran ivtoi avg i(vsupvtoi) from=$settle to=$stop
    meas tran idl12 avg i(vsupdl12) from=$settle to=$stop
    meas tran ivtoi12 avg i(vsupvtoi12) from=$settle to=$stop
    meas tran iitail avg i(vitail) from=$settle to=$stop
    meas tran swstage pp v(xdl.n1p) from=$settle to=$stop
    meas tran swmux pp v(ring_p) from=$settle to=$stop
    let power_dline = -idl * $vdd33_v * 1e3
    let power_mux = -imux * $vdd33_v * 1e3
    let power_vtoi = -ivtoi * $vdd33_v * 1e3
    let power_dline12 = -idl12 * $vdd_v * 1e3
    let power_vtoi12 = -ivtoi12 * $vdd_v * 1e3
    let itail_ua = iitail * 1e6
    echo "run band $band vctrl $vctrl: itail $&itail_ua uA, dline $&power_dline mW, mux $&power_mux mW, vtoi $&power_vtoi mW, swing stage 1 $&swstage V, mux $&swmux V, delay mux $&delay_mux ps, stage $&delay_stage ps"
    if $vctrl < 0.5
      set itail_low = "$&itail_ua"
    else
      set itail_high = "$&itail_ua"
    end

    * run nearest 3.2 GHz
    if $ok > 0
      let distance = abs(freq - 3.2)
      if distance < $nearest
        set nearest = "$&distance"
        set near_band = $band
        set near_vctrl = $vctrl
        set near_freq = "$&freq"
        set near_mux = "$&delay_mux"
        set near_stage = "$&delay_stage"
        set near_swing = "$&swstage"
        set near_dline = "$&power_dline"
        set near_muxpower = "$&power_mux"
        set near_vtoi = "$&power_vtoi"
        set near_dline12 = "$&power_dline12"
        set near_vtoi12 = "$&power_vtoi12"
      end
    end

    * largest HBT Vce on the ring, the fan-out buffers and the driver
    let vces = vector(22)
    let vces[0] = vecmax(v(xdl.n1n) - v(xdl.xs1.tail))
    let vces[1] = vecmax(v(xdl.n1p) - v(xdl.xs1.tail))
    let vces[2] = vecmax(v(tap2_n) - v(xdl.xs2.tail))
    let vces[3] = vecmax(v(tap2_p) - v(xdl.xs2.tail))
    let vces[4] = vecmax(v(xdl.n3n) - v(xdl.xs3.tail))
    let vces[5] = vecmax(v(xdl.n3p) - v(xdl.xs3.tail))
    let vces[6] = vecmax(v(fb_n) - v(xdl.xs4.tail))
    let vces[7] = vecmax(v(fb_p) - v(xdl.xs4.tail))
    let vces[8] = vecmax(v(xdl.rep) - v(xdl.tailrep))
    let vces[9] = vecmax(v(vdd33_mux) - v(xmux.fsel_p))
    let vces[10] = vecmax(v(vdd33_mux) - v(xmux.fsel_n))
    let vces[11] = vecmax(v(xmux.emit_a) - v(xmux.tail))
    let vces[12] = vecmax(v(xmux.emit_b) - v(xmux.tail))
    let vces[13] = vecmax(v(ring_n) - v(xmux.emit_a))
    let vces[14] = vecmax(v(ring_p) - v(xmux.emit_a))
    let vces[15] = vecmax(v(ring_n) - v(xmux.emit_b))
    let vces[16] = vecmax(v(ring_p) - v(xmux.emit_b))
    let vces[17] = vecmax(larger(v(clk_n), v(clk_p)) - v(xfan.clk_tail))
    let vces[18] = vecmax(larger(v(tapb_n), v(tapb_p)) - v(xfan.tap_tail))
    let vces[19] = vecmax(larger(v(fbd_n), v(fbd_p)) - v(xfan.fbd_tail))
    let vces[20] = vecmax(larger(v(refd_n), v(refd_p)) - v(xfan.refd_tail))
    let vces[21] = vecmax(larger(v(clk_out_n), v(clk_out_p)) - v(xdrv.tail))
    let vce = vecmax(vces)
    if vce > $vce_max
      set vce_max = "$&vce"
    end
  end
end

* Memory: the ring in the band that holds 3.2 GHz, at the vctrl that the two end
* points interpolate for it. A first run finds the ring's free edges and the
* reference's delay, a second swaps reference edges in through the A path, each
* two ring cycles after the last and up to 10 ps early or late, so the low
* phase before each injected edge differs. The post script fits the delay from
* the multiplexer output to the line's output against that low phase.
if $memory_band < 0
  let count = $failures + 1
  set failures = "$&count"
  echo "ERROR: no band holds 3.2 GHz, so the memory was not measured"
else
  let bits = $memory_band
  let gate0 = (bits - 2 * floor(bits / 2)) * $vdd_v
  let bits = floor(bits / 2)
  let gate1 = (bits - 2 * floor(bits / 2)) * $vdd_v
  let bits = floor(bits / 2)
  let gate2 = (bits - 2 * floor(bits / 2)) * $vdd_v
  let gate3 = floor(bits / 2) * $vdd_v
  alter vband0 = $&gate0
  alter vband1 = $&gate1
  alter vband2 = $&gate2
  alter vband3 = $&gate3
  alter vctrlsrc = $memory_vctrl
  echo "memory_band = $memory_band"
  echo "memory_vctrl_v = $memory_vctrl"

  * free edges; a reference pulse at 0.3 ns with select low times the reference
  let low = $vdd33_v - 0.3
  let high = $vdd33_v
  set low = "$&low"
  set high = "$&high"
  alter @vrefin_p[pwl] = [ 0 $low 0.3n $low 0.35n $high 0.9n $high 0.95n $low ]
  alter @vrefin_n[pwl] = [ 0 $high 0.3n $high 0.35n $low 0.9n $low 0.95n $high ]
  tran 2p 2.6n 0 2p
  let ringd = v(ring_p) - v(ring_n)
  let refd = v(ref_p) - v(ref_n)
  let tr = -1
  let t0 = -1
  let t3 = -1
  meas tran tr when refd=0 rise=1
  meas tran t0 when ringd=0 td=0.7n rise=1
  meas tran t3 when ringd=0 td=0.7n rise=4
  if tr < 0 or t0 < 0 or t3 < t0 or time[length(time) - 1] < 2.59e-9
    let count = $failures + 1
    set failures = "$&count"
    echo "ERROR: the memory's free run gave no edges or stopped short"
  else
    * Targets are times at the multiplexer output. The reference's delay is taken
    * from the source's mid-point, and the A path adds about 10 ps after ref.
    let ring_period = (t3 - t0) / 3
    let reference_delay = tr - 0.325e-9
    set refwave_p = ( 0 $low 0.3n $low 0.35n $high 0.9n $high 0.95n $low )
    set refwave_n = ( 0 $high 0.3n $high 0.35n $low 0.9n $low 0.95n $high )
    set selwave_p = ( 0 $low )
    set selwave_n = ( 0 $high )
    let offsets = 0 * vector(5)
    let offsets[1] = 10e-12
    let offsets[2] = -10e-12
    let offsets[3] = 5e-12
    let offsets[4] = -5e-12
    let target = t3 + 2 * ring_period
    let index = 0
    while index < 5
      let target = target + offsets[index]
      let rise = target - 10e-12 - reference_delay - 25e-12
      let risen = rise + 50e-12
      let fall = target + ring_period
      let fallen = fall + 50e-12
      let open = target - 70e-12
      let opened = open + 30e-12
      let shut = target + 50e-12
      let closed = shut + 30e-12
      set refwave_p = ( $refwave_p "$&rise" $low "$&risen" $high "$&fall" $high "$&fallen" $low )
      set refwave_n = ( $refwave_n "$&rise" $high "$&risen" $low "$&fall" $low "$&fallen" $high )
      set selwave_p = ( $selwave_p "$&open" $low "$&opened" $high "$&shut" $high "$&closed" $low )
      set selwave_n = ( $selwave_n "$&open" $high "$&opened" $low "$&shut" $low "$&closed" $high )
      let target = target + 2 * ring_period
      let index = index + 1
    end
    alter @vrefin_p[pwl] = [ $refwave_p ]
    alter @vrefin_n[pwl] = [ $refwave_n ]
    alter @vselin_p[pwl] = [ $selwave_p ]
    alter @vselin_n[pwl] = [ $selwave_n ]
    let stop = target
    set stop = "$&stop"
    let ring_ps = ring_period * 1e12
    echo "memory_ring_period_ps = $&ring_ps"
    tran 1.5p $stop 0 1.5p
    if time[length(time) - 1] < 0.999 * $stop
      let count = $failures + 1
      set failures = "$&count"
      echo "ERROR: the memory run stopped short of its end"
    end
    let muxd = v(ring_p) - v(ring_n)
    let lined = v(fb_n) - v(fb_p)
    let seld = v(sel_p) - v(sel_n)
    set wr_singlescale
    set wr_vecnames
    option numdgt=9
    wrdata memory.txt muxd lined seld
  end
end

* figures
echo "mux_b_delay_ps = $near_mux"
echo "stage_delay_ps = $near_stage"
echo "swing_v = $near_swing"
echo "near_3g2_band = $near_band"
echo "near_3g2_vctrl_v = $near_vctrl"
echo "near_3g2_freq_ghz = $near_freq"
echo "power_dline_mw = $near_dline"
echo "power_mux_mw = $near_muxpower"
echo "power_vtoi_mw = $near_vtoi"
echo "power_dline_vdd_mw = $near_dline12"
echo "power_vtoi_vdd_mw = $near_vtoi12"
echo "itail_low_ua = $itail_low"
echo "itail_high_ua = $itail_high"
echo "vce_max_v = $vce_max"
echo "failed_runs = $failures"
* CPU seconds of all analyses, read by the post script
rusage time
if $failures > 0
  echo "ERROR: $failures runs failed, see the nan rows in bands.csv"
  quit 1
end
.endc
.end
