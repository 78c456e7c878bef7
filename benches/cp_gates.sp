cp_gates: thin-gate voltages of the pump's switch drivers, power-up included
.include $ROOT/cells/pfd_in.spice
.options method=trap klu gmin=1e-10 rshunt=1e10
.include $ROOT/benches/detector_drive.inc
vicp0 icp0 0 0
vicp1 icp1 0 {vdd}
vicp2 icp2 0 {vdd}
vtrim_on trim_on 0 {vdd}
vtrim_off trim_off 0 0
xcp up dn icp0 icp1 icp2 trim_off trim_on trim_on trim_on trim_off trim_off trim_on en pump vbn vdd 0 cp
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

* icp code 6 and trim 78, where the whole deck locks at fast
let worst = 0
foreach n up_g dn_g both_g up_a up_b up_off_g up_on_g dn_a dn_b dn_c dn_d dn_on_g dn_off_g both_a both_b both_c both_d ts_on_g ts_off_g tk_on_g tk_off_g th1_n th2_n th3_n th4_n th5_n th6_n th7_n trim0_n trim1_n trim2_n trim3_n trim4_n trim5_n trim6_n
  let power_up = vecmax(v(xcp.$n)*up_window)
  let running = vecmax(v(xcp.$n)*run_window)
  let worst = larger(worst, larger(power_up, running))
  echo "peak xcp.$n power_up $&power_up running $&running"
end
echo "drivers_max_v = $&worst"
.endc
.end
