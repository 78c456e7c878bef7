Model memory: the delay line's memory on the ring of the band bench, at one band and vctrl
* The fields between at-signs are filled in by python/foydl/fit.py.
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
@PARENTS@
.include @RING@

* rshunt, the nodesets and the operating point's options as in the ring deck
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

* controls
Vctrlsrc vctrl_src 0 @VCTRL@
Rctrl vctrl_src vctrl 1k
Ven en 0 {vdd}
Vband0 band0 0 @BAND0@
Vband1 band1 0 @BAND1@
Vband2 band2 0 @BAND2@
Vband3 band3 0 @BAND3@

* reference and select held low until the runs set their edges
Vrefin_p refin_p_src 0 pwl(0 {vdd33-0.3} 1 {vdd33-0.3})
Vrefin_n refin_n_src 0 pwl(0 {vdd33} 1 {vdd33})
Vselin_p selin_p_src 0 pwl(0 {vdd33-0.3} 1 {vdd33-0.3})
Vselin_n selin_n_src 0 pwl(0 {vdd33} 1 {vdd33})

.control
set vdd33_v = @VDD33@

* Two runs as in the band bench: free edges and the reference's delay, then
* reference edges swapped in two ring cycles apart, up to 10 ps early or late.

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
if tr < 0 or t0 < 0 or t3 < t0
  echo "ERROR: the memory's free run gave no edges"
  quit 1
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
  let ring_ps = ring_period * 1e12
  echo "memory_ring_period_ps = $&ring_ps"
  tran 1.5p $&stop 0 1.5p
  let muxd = v(ring_p) - v(ring_n)
  let lined = v(fb_n) - v(fb_p)
  let seld = v(sel_p) - v(sel_n)
  set wr_singlescale
  set wr_vecnames
  option numdgt=9
  wrdata memory.txt muxd lined seld
end
quit
.endc
.end
