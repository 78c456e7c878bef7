dline ring: 16 bands at both ends of the vctrl window

* rshunt gives each band capacitor's bottom plate a DC path, and the raised gmin
* and the nodesets keep the first Newton steps clear of NaN in the HBT thermal
* nodes. Without them the operating point fails at the slow corner.
.options method=trap rshunt=1e10 gmin=1e-10 abstol=1e-11 noinit
.nodeset v(vbn)=1.1 v(vctrl)=0.35 v(itail)=1.2 v(xdl.vgate)=2.0 v(xvtoi.sum)=1.8 v(xvtoi.shifted)=1.6

* supplies, one source a cell for power
Vsup33 vdd33 0 {vdd33}
Vsup12 vdd 0 {vdd}
Vsupmux vdd33_mux 0 {vdd33}
Vsupdl vdd33_dl 0 {vdd33}
Vsupdl12 vdd_dl 0 {vdd}
Vsupvtoi vdd33_vtoi 0 {vdd33}
Vsupvtoi12 vdd_vtoi 0 {vdd}

* bias stand-in, one unit
Rbias vdd33 vbn 22.7k
XMbias vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2

* controls
Vctrlsrc vctrl_src 0 0.35
Rctrl vctrl_src vctrl 1k
Ven en 0 {vdd}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0

* ring, closed with one crossed pair
Xmux ref_p ref_n fb_n fb_p sel_p sel_n mux_p mux_n vbn vdd33_mux 0 mux
Xdl mux_p mux_n fb_p fb_n tap2_p tap2_n itail band0 band1 band2 band3 vbn vdd33_dl vdd_dl 0 dline
Xvtoi vctrl itail_vtoi en vbn vdd33_vtoi vdd_vtoi 0 vtoi
* zero-volt source, reads itail
Vitail itail_vtoi itail 0
XCmux_p mux_p 0 cap_cmim w=2.5u l=2.5u
XCmux_n mux_n 0 cap_cmim w=2.5u l=2.5u

* start-up kick
Ikick 0 fb_p pulse(0 0.5m 20p 10p 10p 50p 1)

* reference stand-in on A, a CML stage at 200 MHz
Vrefin_p refin_p_src 0 pulse({vdd33-0.3} {vdd33} 0.3n 50p 50p 2.45n 5n)
Vrefin_n refin_n_src 0 pulse({vdd33} {vdd33-0.3} 0.3n 50p 50p 2.45n 5n)
Rrefin_p refin_p_src refin_p 50
Rrefin_n refin_n_src refin_n 50
XQref1 ref_n refin_p ref_tail 0 npn13G2 Nx=2
XQref2 ref_p refin_n ref_tail 0 npn13G2 Nx=2
XMref_tail ref_tail vbn 0 0 sg13_hv_nmos w=120u l=1u ng=24
XRref_p vdd33 ref_p 0 rppd w=2u l=1.67u b=0
XRref_n vdd33 ref_n 0 rppd w=2u l=1.67u b=0
XCref_p ref_p 0 cap_cmim w=3.6u l=3.6u
XCref_n ref_n 0 cap_cmim w=3.6u l=3.6u

* select stand-in, held low
Vselin_p selin_p_src 0 {vdd33-0.3}
Vselin_n selin_n_src 0 {vdd33}
Rselin_p selin_p_src selin_p 50
Rselin_n selin_n_src selin_n 50
XQsel1 sel_n selin_p sel_tail 0 npn13G2 Nx=1
XQsel2 sel_p selin_n sel_tail 0 npn13G2 Nx=1
XMsel_tail sel_tail vbn 0 0 sg13_hv_nmos w=40u l=1u ng=8
XRsel_p vdd33 sel_p 0 rppd w=1u l=2.65u b=0
XRsel_n vdd33 sel_n 0 rppd w=1u l=2.65u b=0

* fb wire
XCfb_p fb_p 0 cap_cmim w=3.6u l=3.6u
XCfb_n fb_n 0 cap_cmim w=3.6u l=3.6u

* fb load: counter clock followers
XQcnt_fp vdd33 fb_p cnt_f_p 0 npn13G2 Nx=1
XQcnt_fn vdd33 fb_n cnt_f_n 0 npn13G2 Nx=1
XMcnt_fp cnt_f_p vbn 0 0 sg13_hv_nmos w=30u l=1u ng=6
XMcnt_fn cnt_f_n vbn 0 0 sg13_hv_nmos w=30u l=1u ng=6

* fb load: pfd_in and sample_ff data pairs
XQpfd_1 pfd_c_n fb_p pfd_tail 0 npn13G2 Nx=1
XQpfd_2 pfd_c_p fb_n pfd_tail 0 npn13G2 Nx=1
XMpfd_tail pfd_tail vbn 0 0 sg13_hv_nmos w=40u l=1u ng=8
XRpfd_p vdd33 pfd_c_p 0 rppd w=1u l=2.65u b=0
XRpfd_n vdd33 pfd_c_n 0 rppd w=1u l=2.65u b=0
XQsmp_1 smp_c_n fb_p smp_tail 0 npn13G2 Nx=1
XQsmp_2 smp_c_p fb_n smp_tail 0 npn13G2 Nx=1
XMsmp_tail smp_tail vbn 0 0 sg13_hv_nmos w=40u l=1u ng=8
XRsmp_p vdd33 smp_c_p 0 rppd w=1u l=2.65u b=0
XRsmp_n vdd33 smp_c_n 0 rppd w=1u l=2.65u b=0

* fb load: driver input pair
XQdrv_1 drv_c_n fb_p drv_tail 0 npn13G2 Nx=4
XQdrv_2 drv_c_p fb_n drv_tail 0 npn13G2 Nx=4
XMdrv_tail drv_tail vbn 0 0 sg13_hv_nmos w=300u l=1u ng=60
XRdrv_p vdd33 drv_c_p 0 rppd w=4u l=1.28u b=0
XRdrv_n vdd33 drv_c_n 0 rppd w=4u l=1.28u b=0

* tap2 wire and the select flop clock followers
XCtap_p tap2_p 0 cap_cmim w=3.6u l=3.6u
XCtap_n tap2_n 0 cap_cmim w=3.6u l=3.6u
XQselck_fp vdd33 tap2_p selck_f_p 0 npn13G2 Nx=1
XQselck_fn vdd33 tap2_n selck_f_n 0 npn13G2 Nx=1
XMselck_fp selck_f_p vbn 0 0 sg13_hv_nmos w=30u l=1u ng=6
XMselck_fn selck_f_n vbn 0 0 sg13_hv_nmos w=30u l=1u ng=6

.control
op
set vdd_v = "$&v(vdd)"
set vdd33_v = "$&v(vdd33)"
echo "band,vctrl_v,freq_ghz" > bands.csv
set failures = 0
set vce_max = 0
set nearest = 1
set fastest = 8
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

foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach vctrl 0.35 0.80
    if $vctrl < 0.5
      set window = low
    else
      set window = high
    end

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
    * 200 steps a cycle of the fastest ring so far, bands run from fast to slow
    let step = 1 / ($fastest * 1e9 * 200)
    tran $&step 4.5n 0 $&step

    * frequency over three periods after start-up
    * Each result is preset to a failing value, because a failed meas keeps the
    * value of an earlier run.
    let fbd = v(fb_p) - v(fb_n)
    let ta = -1
    let tb = -1
    let swing = 0
    meas tran ta when fbd=0 td=1.2n rise=1
    meas tran tb when fbd=0 td=1.2n rise=4
    meas tran swing pp fbd from=1.2n to=4.5n
    set ok = 0
    if ta > 0 and tb > ta and swing > 0.3
      set ok = 1
    end
    if $ok > 0
      let freq = 3 / (tb - ta) / 1e9
      echo "freq_{$window}_band$band = $&freq"
      echo "$band,$vctrl,$&freq" >> bands.csv
      if $vctrl > 0.5
        let next = freq * 1.05
        set fastest = "$&next"
      end
    else
      let count = $failures + 1
      set failures = "$&count"
      echo "ERROR: band $band at vctrl $vctrl did not oscillate (swing $&swing V)"
      echo "$band,$vctrl,nan" >> bands.csv
    end

    * multiplexer and stage delays on one ring edge
    let muxin = v(fb_n) - v(fb_p)
    let muxout = v(mux_p) - v(mux_n)
    let tin = -1
    let tout = -1
    let tfb = -1
    meas tran tin when muxin=0 td=2.5n rise=1
    meas tran tout when muxout=0 td=$&tin rise=1
    meas tran tfb when fbd=0 td=$&tout rise=1
    let delay_mux = (tout - tin) * 1e12
    let delay_stage = (tfb - tout) / 4 * 1e12

    * supplies, itail and swing
    meas tran idl avg i(vsupdl) from=1.2n to=4.5n
    meas tran imux avg i(vsupmux) from=1.2n to=4.5n
    meas tran ivtoi avg i(vsupvtoi) from=1.2n to=4.5n
    meas tran idl12 avg i(vsupdl12) from=1.2n to=4.5n
    meas tran ivtoi12 avg i(vsupvtoi12) from=1.2n to=4.5n
    meas tran iitail avg i(vitail) from=1.2n to=4.5n
    meas tran swstage pp v(xdl.n1p) from=1.2n to=4.5n
    meas tran swmux pp v(mux_p) from=1.2n to=4.5n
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

    * largest HBT Vce
    let vces = vector(31)
    let vces[0] = vecmax(v(xdl.n1n) - v(xdl.tail1))
    let vces[1] = vecmax(v(xdl.n1p) - v(xdl.tail1))
    let vces[2] = vecmax(v(tap2_n) - v(xdl.tail2))
    let vces[3] = vecmax(v(tap2_p) - v(xdl.tail2))
    let vces[4] = vecmax(v(xdl.n3n) - v(xdl.tail3))
    let vces[5] = vecmax(v(xdl.n3p) - v(xdl.tail3))
    let vces[6] = vecmax(v(fb_n) - v(xdl.tail4))
    let vces[7] = vecmax(v(fb_p) - v(xdl.tail4))
    let vces[8] = vecmax(v(xdl.rep) - v(xdl.tailrep))
    let vces[9] = vecmax(v(vdd33_mux) - v(xmux.fsel_p))
    let vces[10] = vecmax(v(vdd33_mux) - v(xmux.fsel_n))
    let vces[11] = vecmax(v(xmux.emit_a) - v(xmux.tail))
    let vces[12] = vecmax(v(xmux.emit_b) - v(xmux.tail))
    let vces[13] = vecmax(v(mux_n) - v(xmux.emit_a))
    let vces[14] = vecmax(v(mux_p) - v(xmux.emit_a))
    let vces[15] = vecmax(v(mux_n) - v(xmux.emit_b))
    let vces[16] = vecmax(v(mux_p) - v(xmux.emit_b))
    let vces[17] = vecmax(v(vdd33) - v(cnt_f_p))
    let vces[18] = vecmax(v(vdd33) - v(cnt_f_n))
    let vces[19] = vecmax(v(pfd_c_n) - v(pfd_tail))
    let vces[20] = vecmax(v(pfd_c_p) - v(pfd_tail))
    let vces[21] = vecmax(v(smp_c_n) - v(smp_tail))
    let vces[22] = vecmax(v(smp_c_p) - v(smp_tail))
    let vces[23] = vecmax(v(drv_c_n) - v(drv_tail))
    let vces[24] = vecmax(v(drv_c_p) - v(drv_tail))
    let vces[25] = vecmax(v(vdd33) - v(selck_f_p))
    let vces[26] = vecmax(v(vdd33) - v(selck_f_n))
    let vces[27] = vecmax(v(ref_n) - v(ref_tail))
    let vces[28] = vecmax(v(ref_p) - v(ref_tail))
    let vces[29] = vecmax(v(sel_n) - v(sel_tail))
    let vces[30] = vecmax(v(sel_p) - v(sel_tail))
    let vce = vecmax(vces)
    if vce > $vce_max
      set vce_max = "$&vce"
    end
  end
end

* A path: select high, one reference edge through the multiplexer
let select_high = $vdd33_v
let select_low = $vdd33_v - 0.3
alter vselin_p = $&select_high
alter vselin_n = $&select_low
tran 1p 1.5n 0 1p
let refd = v(ref_p) - v(ref_n)
let muxout = v(mux_p) - v(mux_n)
let tin = -1
let tout = -1
meas tran tin when refd=0 rise=1
meas tran tout when muxout=0 td=$&tin rise=1
if tin > 0 and tout > tin
  let delay_a = (tout - tin) * 1e12
  echo "mux_a_delay_ps = $&delay_a"
else
  let count = $failures + 1
  set failures = "$&count"
  echo "ERROR: no reference edge at the multiplexer output with select high"
end
let vces = vector(31)
let vces[0] = vecmax(v(xdl.n1n) - v(xdl.tail1))
let vces[1] = vecmax(v(xdl.n1p) - v(xdl.tail1))
let vces[2] = vecmax(v(tap2_n) - v(xdl.tail2))
let vces[3] = vecmax(v(tap2_p) - v(xdl.tail2))
let vces[4] = vecmax(v(xdl.n3n) - v(xdl.tail3))
let vces[5] = vecmax(v(xdl.n3p) - v(xdl.tail3))
let vces[6] = vecmax(v(fb_n) - v(xdl.tail4))
let vces[7] = vecmax(v(fb_p) - v(xdl.tail4))
let vces[8] = vecmax(v(xdl.rep) - v(xdl.tailrep))
let vces[9] = vecmax(v(vdd33_mux) - v(xmux.fsel_p))
let vces[10] = vecmax(v(vdd33_mux) - v(xmux.fsel_n))
let vces[11] = vecmax(v(xmux.emit_a) - v(xmux.tail))
let vces[12] = vecmax(v(xmux.emit_b) - v(xmux.tail))
let vces[13] = vecmax(v(mux_n) - v(xmux.emit_a))
let vces[14] = vecmax(v(mux_p) - v(xmux.emit_a))
let vces[15] = vecmax(v(mux_n) - v(xmux.emit_b))
let vces[16] = vecmax(v(mux_p) - v(xmux.emit_b))
let vces[17] = vecmax(v(vdd33) - v(cnt_f_p))
let vces[18] = vecmax(v(vdd33) - v(cnt_f_n))
let vces[19] = vecmax(v(pfd_c_n) - v(pfd_tail))
let vces[20] = vecmax(v(pfd_c_p) - v(pfd_tail))
let vces[21] = vecmax(v(smp_c_n) - v(smp_tail))
let vces[22] = vecmax(v(smp_c_p) - v(smp_tail))
let vces[23] = vecmax(v(drv_c_n) - v(drv_tail))
let vces[24] = vecmax(v(drv_c_p) - v(drv_tail))
let vces[25] = vecmax(v(vdd33) - v(selck_f_p))
let vces[26] = vecmax(v(vdd33) - v(selck_f_n))
let vces[27] = vecmax(v(ref_n) - v(ref_tail))
let vces[28] = vecmax(v(ref_p) - v(ref_tail))
let vces[29] = vecmax(v(sel_n) - v(sel_tail))
let vces[30] = vecmax(v(sel_p) - v(sel_tail))
let vce = vecmax(vces)
if vce > $vce_max
  set vce_max = "$&vce"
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
