model ring: the band bench's ring with its bias, fan-out buffers and loads, over every band and its vctrl points
* The fields between at-signs are filled in by python/foydl/fit.py.
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
@PARENTS@
.include @RING@

* rshunt and the nodesets as in the band bench. Where Newton fails from the nodesets (the
* slow corner), the fit's options send the operating point straight to source stepping
* on KLU, because gmin stepping took three times as long there.
.options method=trap rshunt=1e10 gmin=1e-10 abstol=1e-11 noinit @OP_OPTIONS@
.include @NODESETS@

* supplies
Vsup33 vdd33 0 {vdd33}
Vsup12 vdd 0 {vdd}
Vsupmux vdd33_mux 0 {vdd33}
Vsupdl vdd33_dl 0 {vdd33}
Vsupdl12 vdd_dl 0 {vdd}
Vsupvtoi vdd33_vtoi 0 {vdd33}
Vsupvtoi12 vdd_vtoi 0 {vdd}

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

* reference and select held low
Vrefin_p refin_p_src 0 {vdd33-0.3}
Vrefin_n refin_n_src 0 {vdd33}
Vselin_p selin_p_src 0 {vdd33-0.3}
Vselin_n selin_n_src 0 {vdd33}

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
  set points = ( @POINTS@ )
@CHECKS@
  foreach vctrl $points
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
