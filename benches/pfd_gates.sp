pfd_gates: thin-gate voltages of the detector's flops, reset path and sel image, power-up included
.include $ROOT/cells/pfd_in.spice
.options method=trap klu gmin=1e-10 rshunt=1e10
.include $ROOT/benches/detector_drive.inc
vicp0 icp0 0 {vdd}
vicp1 icp1 0 {vdd}
vicp2 icp2 0 0
vtrim trim 0 0
vtrim6 trim6 0 {vdd}
xcp up dn icp0 icp1 icp2 trim trim trim trim trim trim trim6 en pump vbn vdd 0 cp
cpump pump 0 5f
vlow low 0 0
xfilt vctrl pump low low low low low low low low vdd 0 cfilt
vhold vctrl 0 0.55

.control
save all
tran 2p 70n 0 2p

define larger(a, b) (a + b + abs(a - b))/2
let up_window = time lt 4n
let run_window = time gt 4n

* reset path, then the flops and the detector's inputs
let worst = 0
foreach n xpfd.both_n xpfd.stretch xpfd.reset_n xpfd.skip_n xpfd.sel_n xpfd.win xpfd.win_n xpfd.arm xpfd.hold_arm xpfd.up_n xpfd.dn_n xpfd.up_q xpfd.up_clear xpfd.dn_q xpfd.dn_clear
  let power_up = vecmax(v($n)*up_window)
  let running = vecmax(v($n)*run_window)
  let worst = larger(worst, larger(power_up, running))
  echo "peak $n power_up $&power_up running $&running"
  meas tran at_peak max v($n) from=4n to=70n
end
echo "reset_path_max_v = $&worst"
let reset_path = worst

let worst = 0
foreach n ref_pfd fb_pfd en skip up dn xpfd.xup.net1 xpfd.xup.net2 xpfd.xup.net4 xpfd.xup.net5 xpfd.xup.net6 xpfd.xup.clkneg xpfd.xup.clkpos xpfd.xdn.net1 xpfd.xdn.net2 xpfd.xdn.net4 xpfd.xdn.net5 xpfd.xdn.net6 xpfd.xdn.clkneg xpfd.xdn.clkpos
  let power_up = vecmax(v($n)*up_window)
  let running = vecmax(v($n)*run_window)
  let worst = larger(worst, larger(power_up, running))
  echo "peak $n power_up $&power_up running $&running"
  meas tran at_peak max v($n) from=4n to=70n
end
echo "flops_and_inputs_max_v = $&worst"
let worst = larger(worst, reset_path)
let flops = worst

* the translator that gives the detector its image of sel
let worst = 0
foreach n sel_cmos xsel_cmos.lp xsel_cmos.ln xsel_cmos.ap xsel_cmos.an xsel_cmos.mirror xsel_cmos.o1 xsel_cmos.ob
  let power_up = vecmax(v($n)*up_window)
  let running = vecmax(v($n)*run_window)
  let worst = larger(worst, larger(power_up, running))
  echo "peak $n power_up $&power_up running $&running"
  meas tran at_peak max v($n) from=4n to=70n
end
echo "sel_image_max_v = $&worst"
let worst = larger(worst, flops)
wrdata pfd_waves v(ref_pfd) v(fb_pfd) v(up) v(dn) v(xpfd.both_n) v(xpfd.stretch) v(xpfd.reset_n) v(xpfd.skip_n) v(skip) v(xpfd.xup.clkneg) v(sel_cmos) v(xpfd.win_n) v(xpfd.arm)
echo "thin_gate_max_v = $&worst"

* overlap of up and dn at zero error, reference edges at 20 and 45 ns
let half = vdd_param/2
let starts = vector(2)
let starts[0] = 19.5e-9
let starts[1] = 44.5e-9
let k = 0
foreach cycle 1 6
  let t_start = starts[k]
  meas tran up_rise when v(up)=$&half rise=1 td=$&t_start
  meas tran up_fall when v(up)=$&half fall=1 td=$&t_start
  meas tran dn_rise when v(dn)=$&half rise=1 td=$&t_start
  meas tran dn_fall when v(dn)=$&half fall=1 td=$&t_start
  let first_fall = up_fall
  if dn_fall < up_fall
    let first_fall = dn_fall
  end
  let last_rise = up_rise
  if dn_rise > up_rise
    let last_rise = dn_rise
  end
  let overlap_ps = (first_fall - last_rise)*1e12
  echo "overlap_ps_$cycle = $&overlap_ps"
  let k = k + 1
end
.endc
.end
