Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan, and it was fixed where they showed a failing case.
A second review of the plan added cases S1 to S6. Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. "Not yet covered" means that the part which the test needs is not
built, and the row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector took the CMOS reference directly and the ring through the
       select gate and a translator, so at balance the ring led the reference
       at the multiplexer by 80 to 160 ps, beyond the trim.
     - high
     - Both detector inputs come from two equal ``pfd_in`` cells fed at the
       multiplexer's inputs, the reference through a gate held open by
       ``cml_tie``, the ring through the sel gate.
     - Loop run ``spe_ps`` with the preset trim code. The detector bench
       prints both cells' delays.
   * - R2
     - The select flop was clocked by the falling ring edge, so sel fell after
       the ring's next edge and the cycle after each injection ran long.
     - high
     - ``select_ff`` is clocked from tap2 and gates sel with tap2, so both sel
       edges fall in half-cycles where the reference and the ring agree.
     - Loop run: ``sel_rise_margin_ps``, ``sel_fall_margin_ps``,
       ``dj_pp_ps``.
   * - R3
     - A 1.2 V translator fed at the CML common mode has no gain and sees 2 to
       3 V on thin oxide. The gated ring pulse was shorter than the kit
       flip-flop's minimum clock width.
     - high
     - ``cml2cmos`` shifts down with sg13_hv devices on vdd33 first. The
       ``pfd_in`` output pulse is stretched.
     - Translator bench (``make bench BENCH=translator``): levels at -40 and
       125 C. Loop run at each corner.
   * - R4
     - With injection always on, every count window ends on a reference
       edge, so a fast ring reads on frequency and the band search fails.
     - high
     - ``inj_en`` holds sel low while the band search counts.
     - ``select_ff`` bench shows sel held low with ``inj_en`` low. The
       logic bench's cold starts from a ring 2 % fast and 2 % slow at
       N = 12, 14 and 16 (passes, model view).
   * - R5
     - A count at mid-window accepts only 1.6 %, so a binary search can end
       one band away, and 75 ps/V gave too little tuning.
     - high
     - Count the chosen band and its neighbour at both window ends.
     - Logic bench, target at a band edge and cold starts at every N
       (passes, model view). The dline bench prints the measured Kt.
   * - R6
     - Driver followers feeding the load's followers put 1.5 to 2.3 V across
       the load's HBTs.
     - high
     - The driver ends at its collectors, and ``serializer_load`` is one
       follower pair and a clock pair.
     - Loop run ``vce_max_v`` includes the load, and ``load_tail_v`` is
       printed.
   * - R7
     - No allowance for extraction, so an extracted ring tops out near
       2.9 GHz.
     - high
     - The schematic band plan aims at 3.7 GHz at the slow corner.
     - dline bench ``band_high_ghz`` at the slow corner. The extracted ring is
       not yet covered (release 0.3).
   * - R8
     - A fixed icp table cannot hold 8 to 15 MHz over Kt, C and corner, and a
       trim on the up current changes the gain.
     - medium
     - icp is set from the measured gain, and the trim current flows only in
       the reset overlap.
     - The trim in the overlap is in ``cp`` and shown by the detector bench.
       The logic bench checks g inside 0.22 to 0.36 after each cold start,
       and the model bench prints ``bandwidth_mhz`` at each N and corner.
   * - R9
     - A slow ring whose reference edge came before sel produced a runt, which
       could stall the ring and dump 0.65 V onto vctrl.
     - medium
     - sel may rise only while ``ref_cml`` is low, so such an injection is
       skipped.
     - Loop run starts inside the window and its margins are printed. The
       ``select_ff`` bench shows a skipped injection. The logic bench's half
       reference cycle case and cold starts cover acquisition (model view).
       Since K3 a cycle with a window but no reference edge pumps less than
       one side of a normal event (detector bench, 22:23). A late ring still
       pumps vctrl up through every skipped injection, 0.27 to 0.47 ns a
       cycle from the reference edge to the skip flag, because no window
       opens there (logic bench with a model trace of the N = 14 cold case,
       21:05), so the pump is not yet gated to cycles whose reference edge
       fell inside the window. Listed.
   * - R10
     - The loop run was estimated at 28 to 47 minutes a corner.
     - medium
     - Lock, spe and dj are measured over the last 8 reference cycles, and the
       run settles in about 120 ns.
     - The loop run's CPU time at tt is recorded in the README.
   * - R11
     - The reset overlap of a PFD of kit flip-flops is about 0.35 ns, not
       150 ps.
     - medium
     - The overlap is budgeted at 0.35 ns, and the trim covers it.
     - Detector bench prints the overlap and the trim step.
   * - R12
     - Lock was declared on a count that is always on frequency with
       injection on.
     - medium
     - Lock needs the trim tracking and both signs of the early samples.
     - Logic bench lock, skipped-injection and loss-of-lock cases (pass,
       model view).
   * - R13
     - A band search that leaves vctrl at mid-window leaves up to 6 %, outside
       the 1.1 % select window.
     - high
     - The logic presets vctrl through a 6-bit DAC in ``cfilt``.
     - Logic bench and model bench cold starts from 2 % at every N.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the pump enabled before injection, or after a skipped injection,
       the detector sees a reference edge without a ring edge, sets up and
       holds vctrl at a rail.
     - high
     - ``pfd`` is held in reset while ``pump_en`` is low, and while
       ``skipped`` from ``select_ff`` is high (from the skipped terminal
       count until the reference falls).
     - Select bench shows ``skipped`` for an early reference (tt and fast).
       Logic bench skipped-injection case holds the detector and drops lock
       (passes, model view).
   * - S2
     - With the pump gated outside the window, a ring preset within 0.01 % but
       with its terminal count just after the reference edge is never
       captured.
     - high
     - Capture mode: with ``capture`` high, ``select_ff`` holds sel high for
       the whole reference cycle so the ring follows the reference, and
       ``load`` holds the counter cleared. Both fall on one clk50 edge, and
       the pump starts one clk50 edge later.
     - Select bench: no ring edge in the 4 ns before the captured edge, the
       ring edge 5 to 9 ps after the reference (tt, slow, fast). Logic bench
       cold starts (model view). The model holds sel high only while the
       reference is low, which differs from the cell.
   * - S3
     - A band chosen at -40 C leaves too little of the vctrl window for the
       ring's drift up to 125 C.
     - high
     - Not built. Rule for the band plan: each band's span covers the band
       spacing plus the measured drift over temperature.
     - Not yet covered (dline bench with the band fixed at one temperature).
   * - S4
     - The lock detector holds lock while the ring slips, because early
       samples beating against the ring never show one sign for 64 cycles.
     - medium
     - Lock needs a window of 16 clk50 cycles with both early signs and no
       skipped injection, and a skip clears it.
     - Logic bench skipped-injection case, and the planted fault
       ``lock_through_skip`` that it catches (passes, model view).
   * - S5
     - 0.45 pF cannot hold vctrl through a standby of 0.5 ms at 125 C, and a
       preset code stored cold is wrong hot.
     - medium
     - Not built. Rule for standby: preset vctrl on every wake and correct it
       from one short count before injection.
     - Not yet covered (standby and model).
   * - S6
     - The register port is synchronous to clk50, which the user cannot see.
     - medium
     - ``clk50`` is an output of the top cell, and the port's setup, hold and
       clock-to-output times are written in ``doc/interfaces.md``. They are
       constrained in the logic's flow, which is not built.
     - Not yet covered (flow). Listed in ``signoff/pending``.

Review of release 0.1
---------------------

The landed release 0.1 was read as netlists and benches, and its pump and
detector were simulated with the pump settled and vctrl held. "Passes" and
"fails" below give the state of the covering run in release 0.2. Every
figure is from the schematic. The detector figures are from the detector
bench (``make bench BENCH=detector``) at icp code 3 and vctrl 0.55 V, run at
tt, slow and fast on the final cells.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The pump's switch pairs were driven one inverter apart with
       rail-to-rail gates, so the source drain floated and emptied 9.5 to
       9.9 fC a cycle into vctrl, most of the 52 to 223 ps static error.
     - high
     - Each pair gets true and complement gates from one node, through an
       inverter and an always-on transmission gate, skewed so both switches
       are on at the crossing.
     - Detector bench ``offset_ps`` (trim 64): -14.9 ps tt, -1.3 ps slow,
       -21.0 ps fast, against 61 to 236 ps in release 0.1. Passes at tt and
       slow against the aim of 15 ps and fails at fast, where the trim covers
       it. The loop row ``spe_loop`` is the final cover.
   * - F2
     - A fixed divider held the dump node, so about 47 fF shared charge with
       vctrl (+66 to -42 ps over the window).
     - high
     - A one-stage buffer holds dump at vctrl. Its input pair is sg13_lv in
       weak inversion, not thick oxide, because an sg13_hv pair carries no
       current at a 0.35 V input.
     - Detector bench: dump within 7 to 16 mV of vctrl at 0.40, 0.55 and
       0.70 V (passes). The charge per event at zero error still rises at
       0.70 V: 1.6 / 1.9 / 3.7 fC at 0.40 / 0.55 / 0.70 V at tt, -0.2 / 0.1 /
       4.5 fC at slow, 1.5 / 3.0 / 5.3 fC at fast. That fails the aim of
       1 fC, and the trim absorbs it at the lock vctrl.
   * - F3
     - Up and down currents differed by 4.8 uA at 0.575 V over a 0.52 ns
       overlap, about 19 ps.
     - medium
     - A quarter-scale replica loop sets an adjust device that carries about
       20 % of the down current.
     - Detector bench ``icp_up_ua`` and ``icp_dn_ua`` from the events at
       plus and minus 200 ps: 122.8 / 127.5 uA tt, 97.2 / 88.6 uA slow,
       137.2 / 138.9 uA fast. The large-signal currents still differ by up to
       9 % at slow (fails the aim), while the charge at zero error is held
       by the replica.
   * - F4
     - pump_en cut the mirror reference, so at enable the sink ran first
       (one event of -47 fC).
     - high
     - The reference is never cut. pump_en only steers both currents to the
       dump node.
     - Detector bench ``q_enable``: -0.02 fC tt, -0.44 fC slow, -0.005 fC
       fast (passes).
   * - F5
     - The detector bench read an unsettled cycle, so its offsets, gain and
       the slow trim preset were wrong.
     - high
     - The bench settles the pump, holds vctrl with a source, integrates the
       charge per event and converts with the measured Icp.
     - Detector bench prints ``offset_ps``, ``gain`` (1.02 tt, 1.06 slow,
       1.01 fast), ``overlap_ps`` (482, 674, 352) and ``trim_step_ps``
       (2.00, 1.38, 1.72) at each corner (passes).
   * - F6
     - The lock flag needed only N edges, one injection and a steady error,
       which a pump-off run also shows.
     - high
     - Lock also needs every injection taken, vctrl inside 0.40 to 0.75 V and
       still, the halves of the window in agreement, and the ring's own edge
       within 20 ps of the reference.
     - ``tests/test_measure.py``: each condition failing alone, and a
       stalled fast ring with the pump off, read 0 (passes). Loop run
       ``locked``.
   * - F7
     - fb and tap2 carry the whole fan-out, and the band bench used a
       resistor-fed diode.
     - high
     - The ``fanout`` cell buffers fb for the counter and the driver, and
       tap2 for the select flop. The band bench runs the ring with the bias
       cell, the buffers and the devices behind them.
     - dline bench ``band_low_ghz``, ``band_high_ghz``,
       ``band_overlap_pct`` at tt, slow and fast (passes).
   * - F8
     - = S3.
     - high
     - As S3 (release 0.3).
     - Not yet covered. Listed in ``signoff/pending``.
   * - F9
     - The counter had no reset, and its tap switches dropped 0.1 V of the
       tail overdrive.
     - medium
     - ``load`` from the logic holds the counter cleared and releases it at
       capture. The tap is chosen by switching its unit's gate.
     - Counter bench: N = 12, 14, 16, first tc 11, 13, 15 edges after
       release, tap swing 322 to 327 mV (passes at tt, slow and fast). The
       loop bench has no current pulses on the counter any more.
   * - F10
     - Thin gates saw 2.1 to 2.5 V in cml2cmos at power-up and in standby,
       and band-switch drains 2.6 to 2.9 V.
     - high
     - cml2cmos's divider goes to vss with no switch. Each band plate bleeds
       to vss through rhigh sized with its capacitor.
     - Translator bench ``thin_gate_max_v``: 1.21 V tt, 1.15 V slow, 1.27 V
       fast (passes). The loop run prints ``thin_gate_max_v`` over the whole
       run. It found the reference receiver's trigger node at 1.38 to 1.41 V,
       and the receiver was rebuilt (refpath ``thin_gate_max_v`` 1.243 V tt,
       1.184 V slow, 1.300 V fast). The loop run's largest is now on kit
       cells' outputs in the PFD (1.333 V at tt, over 1.32 V). The band
       plates rise to about 1.4 V during a 2 ns ramp and settle in about
       1.3 ns (scratch ring deck at tt); no bench prints their largest yet.
       Both are listed in ``signoff/pending``.
   * - F11
     - The Vce row left out the first 12 ns of the run.
     - medium
     - Both supplies ramp over 10 ns and the row judges the whole run.
     - Loop run ``vce_max_v``, whole run.
   * - F12
     - pfd_in's delay moved with pulse width at slow, and it missed a pulse
       at -40 C.
     - high
     - pfd_in builds its own gate and stretches through a NAND. cml2cmos got
       a stronger first stage and a skewed first inverter.
     - Translator bench: the spread over 100 ps to 2.5 ns is under 0.9 ps at
       tt, slow, fast and tt at -40 C (passes for the widths seen in lock).
       A 70 ps pulse is 7.3 ps late at slow and 0.8 ps late at -40 C, and
       at slow each cell gives one extra edge after standby. Both are listed.
   * - F13
     - ``make test`` and ``make plots`` failed on a fresh machine.
     - low
     - make installs pytest and matplotlib into ``build/venv`` from
       ``requirements.txt``.
     - CI on a clean clone with an empty HOME.
   * - F14
     - Tests missed a worst picked in one order, the since filter, the loop
       checks, bad inputs and netlist cases.
     - medium
     - A test for each.
     - ``tests/test_measure.py`` and ``tests/test_netlist.py`` (pass).
   * - F15
     - Figures in the notes named no run, and the review cited failing runs
       without saying so.
     - low
     - Each figure names its bench, corner and view, or says that its run was
       not kept. Each covering run above says whether it passes.
     - Reading of ``doc/bringup.md`` and ``doc/failures``.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A buffer on fb alone delays the ring's detector input by about one
       stage, so the ring locks that much early, and a tap2 buffer eats the
       select window's rise margin.
     - high
     - The detector cells and the sampling flop take fb and ref_cml through
       two equal buffers. The delay line's 40 fF floor sits after tap2, so
       tap2 leads fb by about 10 ps more and pays for the tap buffer.
     - Select bench window margins at tt, slow and fast. The static phase
       error is not yet covered: the loop bench has not run with the buffers.
   * - P2
     - A 0.25 ns overlap cannot be built from kit flip-flops.
     - medium
     - The overlap stays as the flip-flops give it, and the replica loop, not
       the overlap, removes the mismatch. The trim step is set at slow and
       its reach at fast.
     - Detector bench ``overlap_ps`` 482 / 674 / 352 and trim reach about
       plus and minus 127, 85 and 109 ps at tt, slow and fast (passes).
   * - P3
     - Ten transistor cycles cannot hold both an 8-cycle window and a phase
       step, and a DAC preset is 5 ps off.
     - medium
     - vctrl is set from a short open-loop transistor run. Count, spe, dj and
       lock are judged on four cycles before the step and the model on the
       five after. The open-loop points lie in the same transistor run, before
       capture: the first at the model's vctrl steers the DAC to the code
       nearest lock, the second there gives the lock vctrl, and a bench
       charge on vctrl at the DAC's release adds the rest.
     - Loop run in the two-run form, ``step_error_pct``.

Review of release 0.2
---------------------

Release 0.2 (commit d48b28a) was read as netlists, benches and run records.
The pump was simulated at tt with vctrl held from 0.45 to 0.70 V, the ring
deck was stepped in vctrl at tt, the loop's error sequences were read cycle
by cycle, and CI was repeated on a clean clone with an empty HOME. Every
figure is from the schematic, and the loop figures are from the CI run of
d48b28a unless the row names another run. The covering runs of the repairs are the development runs of
2026-12-21 named in the rows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The transistor loop does not decay at the model's gain of 0.24 an
       event. At tt and fast a quick first step is followed by a drift of
       about 0.9 a cycle, and at slow the error alternates in sign. The
       answer to the 20 ps step is -20.83, +7.86, +0.24, +2.09, +0.66 ps at
       tt against the model's -20.00, +4.03, +3.77, +2.89, +2.22 ps. The
       bandwidth row is met by the model alone, and the icp DAC steps by
       1.54 and 1.35 at its low codes, where the fast corner calibrates.
     - high
     - The loop bench measures the transistors' K from the decay after the
       phase step. The model's ring follows the ring's law, a fixed delay
       plus a charge over the tail current, fitted per band. The icp DAC
       becomes geometric with steps of at most 1.25.
     - Loop bench prints ``k_transistor``, ``k_model`` and the bandwidth
       from ``k_transistor``, read from the answer to the step once the
       loop fitted to the ten cycles has taken off the unsettled start
       (passes for the gain: 0.433, 0.343 and 0.499 against the model's
       0.412, 0.314 and 0.441 at tt, slow and fast in the development runs of 2026-12-21 from 22:48; fails
       for the bandwidth at fast, 15.4 MHz, listed in ``signoff/pending``).
       Model bench fits the
       ring's law to each band's window ends and checks it at the window's
       centre on bands 0 and 15, where it must hold within 0.5 ps (passes,
       residuals 0.10 to 0.30 ps over tt, slow and fast).
       The icp DAC is now geometric, 50 uA times 1.245 to the code from a
       thermometer of kit gates: the model bench's pump fit at tt gives
       51.7, 62.9, 77.2, 94.4, 115.3, 141.6, 174.9 and 218.1 uA, steps of
       1.22 to 1.25 (model bench, tt, 2026-12-22 from 10:08; passes), and
       the logic's icp weights follow that fit.
   * - G2
     - The pump's charge at zero error moves 4.2 fC from vctrl 0.45 to
       0.70 V (tt, icp code 2, about 40 ps). The dump buffer and the replica
       amplifier sit 6 to 13 mV above vctrl, the 10 kohm from r_mid to dump
       turns that into up-over-down current, and the wide output switches
       add their channel charge. A trim found at one vctrl leaves 9 ps at
       slow and about 35 ps at fast.
     - high
     - The model's pump balance is a function of vctrl and icp code. The
       pump loses the resistor from r_mid to dump, its amplifiers hold
       within 1 mV of vctrl, and its switches are sized to the current.
     - Model bench fits the balance at three vctrl points (runs at every
       corner). Detector bench prints the charge at zero error at 0.40, 0.55
       and 0.70 V for icp codes 1, 3 and 7, each event's charge counted to
       2.4 ns after the edge: largest span 3.65, 12.04 and 3.45 fC at tt,
       slow and fast against an aim of 1 fC (runs of 2026-12-22 from 18:10,
       schematic; fails, listed). The released cell keeps the resistor and
       loads the on-switch gates, which took the span down from 5.85, 13.33
       and 5.00 fC. Two repairs without the resistor were built and not kept
       ("cp: the balance repairs that were not kept"). The second met 1 fC
       at tt and fast on the detector bench, but its hold of r_mid at enable
       started the loop bench 10 mV off and gave 29.6 ps of static error at
       tt.
   * - G3
     - The fit's ring deck loaded fb with always-biased pairs, so the whole
       deck's ring ran 1.7 to 7.0 % faster than the fit's at the same vctrl.
     - high
     - The ring's nodes now see only the fan-out buffers' input pairs. The
       band bench and the fit's ring deck carry the same ring, bias cell,
       buffers and the devices behind them (``benches/ring_loads.inc``).
     - The fit's ring deck and the band bench agree within 0.04 % at tt
       (bands 0 and 5 at both window ends). The rest of the difference was
       the open band plates, which floated up with the supply ramp; they now
       bleed to vss (F10). The whole deck's HBTs were also still warming
       when the free-running period was read, so their thermal nodes are
       now kicked to the temperature of their own power first. Loop bench
       ``deck_over_fit`` 1.0017, 0.9997 and 1.0033 at tt, slow and fast in
       the development runs of 2026-12-22 from 03:11 and the CI run of
       05af5bb (passes).
   * - G4
     - The loop bench took the model bench's fit from a shared store keyed by
       a hash of listed files. Which bench fitted depended on which started
       first, and a change to a file outside the key (the model's
       SystemVerilog, the kit's cell netlists) reused a stale fit.
     - high
     - No store. Each bench fits what it uses in its own folder, the model
       bench the whole table and the loop bench its band and the points its
       model run needs.
     - The model and loop benches' code (landed).
   * - G5
     - CI took 239 and 248 CPU minutes in two clean runs, which a 2-core
       machine cannot finish in 120 minutes. The loop bench alone took 52 to
       71 CPU minutes a corner, because its 161 ns transistor run held the
       power-up, open-loop steering, eight settling events and eighteen
       reference cycles after capture, against the specification's ten.
     - high
     - The transistor run starts in lock (H3). The loop bench aims at 18 CPU
       minutes a corner and the model bench at 5, inside the plan's budget
       table (H4).
     - Loop bench transistor run of ten reference cycles from lock: capture,
       one settling event, four measured cycles and five after the phase
       step (runs; no corner in lock, in ``signoff/pending``). 17.8, 17.5
       and 19.7 CPU minutes at tt, slow and fast in the CI run of 05af5bb
       (15.5, 15.4 and 18.2 in that of 7cf234d), against an aim of 18, over
       at fast after the attempts recorded in "CPU time of the benches"
       (listed). The model bench took 4.1, 4.5 and 5.1 in the same run (aim
       5) and the dline bench 2.0, 4.3 and 2.4 (aim 4), both listed. CI
       took 91.1 CPU minutes in all, and 102.2 in the run of 4c31d10 with
       the same benches, inside the plan's 165, and prints each bench's CPU
       minutes and their sum.
   * - G6
     - Thin gates pass their 1.32 V rating every cycle. The PFD's kit nand2
       output reaches 1.333 V at tt and 1.390 V at fast, and other kit
       outputs in the PFD and the select flop pass 1.32 V at tt.
     - high
     - Find the mechanism (likely a Miller kick from the dfrbp_2 edges on a
       5 fF node) and fix it in the cell.
     - The mechanism is a gate-drain kick: an output about to fall first
       rises above vdd when a fast edge meets a lightly loaded node ("pfd:
       kit gate outputs over the thin-gate rating on fast edges"). The reset
       path is rebuilt around an a21oi with loaded nodes: its largest node
       falls from 1.352 to 1.234 V at tt and from 1.413 to 1.301 V at fast
       (pfd_gates bench, 2026-12-22, schematic; passes), with the overlap
       513, 743 and 369 ps. The loop bench now prints each block's worst
       thin gate. In the whole run the reset path stays under the rating,
       and the worst nodes at fast are the pump's tk_off_g at 1.363 V,
       div4's flop and both pfd_in cells at 1.358 V, the PFD flops' clock
       node at 1.352 V and the select flop's kit capture flop at 1.336 V
       (loop bench, CI run of 32ba77e, 2026-12-22 from 18:09, schematic;
       fails, listed). ref_det's kit delay gate, the worst node before at 1.427 V,
       was replaced by an RC ("ref_det: the kit delay gate's inner nodes
       over the thin-gate rating"). Loads on the pump's trim drivers were
       tried and taken out ("cp: switch-driver gates over the thin-oxide
       rating").
   * - G7
     - A reference that stops stops clk50, so nothing clears locked, the
       register port freezes, and the pump, left on, drives vctrl to a rail
       (logic with the model). The user reads locked over a dead clock.
     - high
     - ``ref_det``, a CMOS one-shot on ref_cmos that needs no clk50, clears
       locked and turns the pump and injection off. The return takes the
       wake path (H5).
     - ref_det bench (cells/ref_det.spice): ref_ok falls 35.4, 43.1 and
       28.2 ns after the last edge at tt, slow and fast, stopped low or
       high, rises within 0.81 ns of the first new edge, and holds through
       a single missing pulse (runs of 2026-12-22 from 15:12 to 15:41 with
       the RC delay, schematic; passes). At slow with -40 C and low supply
       it falls after 50.7 ns. At fast with 125 C and low supply the run
       stops on a time step too small in cmos2cml since the RC delay went
       in (fails, listed; the same deck with gear finishes at 27.5 ns).
       Logic bench cases stop the reference low and high in lock: locked,
       pump_en and inj_en fall 50 ns after the last edge with no clk50,
       STATUS shows the reference lost, and the return takes the wake path
       with one count and no band search and relocks (passes). The return
       is shown on the model in the logic bench.
   * - G8
     - The nsel pins change one clk50 cycle before locked falls, so locked
       reads 1 for a cycle at the new ratio.
     - medium
     - The pins change on the edge that clears locked.
     - Logic bench case nsel_lock: the nsel pins and locked change on the
       same clk50 edge (passes; the release 0.2 logic fails it by one
       cycle).
   * - G9
     - Small inverters supplied from vbn in select_ff and in the counter's
       gate drivers pull about 100 fC from the bias line at capture and load
       edges (estimated from the netlist, not run), which disturbs every
       tail at a mode change.
     - medium
     - No gate in select_ff or the counter is supplied from vbn.
     - Every switched tail in select_ff and the counter keeps vbn on its
       gate and is switched at its source from 1.2 V logic ("select_ff and
       counter: tail gates switched from vbn"). The select bench prints vbn at
       capture and release and the counter bench at load: the charge that
       left vbn for good at each capture and release (about 200 fC) is gone,
       and the units' own channel charge of 75 to 100 fC still moves to and
       from vbn at each edge (runs of 2026-12-22, schematic; passes, the
       counter still counts 12, 14 and 16).
   * - G10
     - The deck's pump moves vctrl by 0.093 mV per ps of error at tt and
       0.100 at fast, against the model's 0.147, so the transistor loop's K
       is about 0.145 (tt) and 0.18 (fast) against the model's 0.235. vctrl
       also dips 3.7 to 9 mV for about 0.7 ns at every event, a 200 MHz
       ripple. Between events it rises 0.25 to 0.6 mV, roughly 80 to 150 nA
       into the filter, which the loop balances with static error.
     - high
     - The fit measures the detector's gain with edges like the deck's
       (about 75 ps, 20 to 80 %), and a failure note gives the cause of the
       lost gain. The pump's excursion and its current between events are
       to be made small in a later pump repair.
     - Loop bench prints vctrl's largest excursion inside a reference cycle
       and its slope between events: 8.6, 9.8 and 9.9 mV and 141, 66 and
       177 nA at tt, slow and fast (CI run of 32ba77e, 2026-12-22 from
       18:09, schematic; fails against 1 mV and 10 nA, listed). The
       detector bench prints the same two figures with vctrl held. The
       second pump repair took the current to 3 nA at tt but was not kept
       (G2). The gain itself agrees: ``k_transistor`` is 0.91 to 1.17 times
       ``k_model`` (G1).
   * - G11
     - The delay line keeps a share of each cycle's error: an edge's delay
       grows with the low phase before it.
     - high
     - The dline bench and ``fit.measure_memory`` measure alpha, the slope of
       that delay against the low phase, from reference edges swapped in up
       to 10 ps early and late. The model's ring carries it as the
       ``alpha`` parameter. Not reduced: with four RC stages in the half
       period each stage keeps about 2^-4 of its last swing, whatever the
       band.
     - dline bench ``alpha`` at tt, slow and fast (0.382, 0.349, 0.410).
       The model bench fits it on the memory deck and the model applies it
       to injected edges. The ring also follows vctrl about 2.2 ns late,
       which acts against the memory in the loop, so the answer to the step
       reads 0.16 to 0.19 on the transistors and 0.19 to 0.21 in the model,
       which now carries that lag too (loop bench, development runs of 2026-12-21 from 22:48).

Review of the plan for release 0.2's repairs
--------------------------------------------

One reviewer read the revised plan by reading and arithmetic only. Each
finding was checked against the fit's ring tables and the pump's legs before
the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The first fix for G1 took the gain from two counts around the lock
       vctrl. Two 128-cycle counts 120 mV apart differ by only 2.6 counts at
       fast and 4.8 at tt, so the slope is off by 21 to 38 %, and counts long
       enough for 5 % would break the 10 us cold start. The ring's slope also
       changes by only about 20 % over the window, so the premise was wrong.
     - medium
     - The logic's gain measurement stays as it is. The loop bench compares
       the transistors' K with the model's (G1).
     - As G1, loop bench ``k_transistor`` against ``k_model`` (passes,
       within 5 to 13 %).
   * - H2
     - The icp legs (50 uA fixed plus 27, 54 and 108 uA) step by 1.54 and
       1.35 at the low codes, where the fast corner calibrates. The plan's
       rule of g at 0.31 within a step of 1.25 allows 0.25 to 0.39, wider
       than 0.25 to 0.35.
     - medium
     - The target is the specification's window, a bandwidth of 8 to 15 MHz
       from the measured K. The icp DAC becomes geometric (G1).
     - Loop bench bandwidth from ``k_transistor`` inside 8 to 15 MHz (fails
       at fast, 15.4 MHz, where the logic chose icp code 5; 13.5 and
       10.2 MHz at tt and slow). The geometric DAC is not yet covered, as in
       G1. Both are listed in ``signoff/pending``.
   * - H3
     - The first form of the ten cycles from lock held 4 + 4 + 5 = 13
       cycles. It put the reference on the ring's edge although the deck
       balances 5 to 34 ps away, which fails the halves test at K = 0.3 for
       any start over 4.8 ps, and it assumed an operating point that the
       whole deck does not have.
     - high
     - The run starts from the deck's operating point in the capture state,
       with vctrl at the lock value for the predicted static error, and runs
       1 + 4 + 5 cycles after a skipped first edge.
     - As G5, loop bench transistor run of ten reference cycles (runs; a
       skipped edge was added after capture, so the run is 1 + 1 + 4 + 5
       cycles, and no corner is in lock in its four measured cycles, listed
       in ``signoff/pending``).
   * - H4
     - With the plan's own aims the benches of release 1.0 sum to about 290
       CPU minutes (pfdcp alone 20 samples at 3 corners and 2 minutes each)
       before the extracted blocks and the temperature bench. That is over
       145 minutes on two cores.
     - medium
     - The plan's budget table, 165 CPU minutes with every release built.
     - CI prints each bench's CPU minutes and their sum (runs; the loop and
       model benches are over their aims, listed in ``signoff/pending``).
   * - H5
     - The reference detector acts after about 50 ns, while a stop with dn
       set pumps vctrl at 0.29 V a ns, so vctrl is at a rail first. A single
       missing pulse rails it without the detector firing, and a relock from
       the stored codes then starts far outside the select window.
     - high
     - The return from a reference stop takes the wake path: isolation
       closed, vctrl preset from the stored code, one short count and
       capture.
     - Not yet covered, a later repair with G7. Listed in
       ``signoff/pending``.

Review of commit 5337d5e
------------------------

The CI run of commit 5337d5e (green, SIGNOFF OPEN) was read with the loop
bench's printed sequence and its record, and the plan for the close of
release 0.2 was checked by arithmetic. Rows J1 to J4 are findings in the
loop bench's start, K1 to K5 in the plan that was to repair it. The covering
runs are the loop bench's runs in the CI run of commit cb18d1a from 22:43 on
2026-12-22 (clean clone, empty HOME, SIGNOFF OPEN, schematic; attempt 9 in
doc/attempts/loop.md), unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The ten transistor cycles begin with a capture. The ring waits about
       2.5 ns at the multiplexer, the delay line's memory saturates, and the
       first measured cycle still carries +8.6, +13.4 and +2.6 ps at tt,
       slow and fast, so steady and halves fail while the whole closed runs
       lock at every corner.
     - high
     - No capture. The bench reads the window's ring edge from the select
       flop's master and tapb, delays the reference once by stretching one
       low phase two cycles before injection, raises inj_en 2.2 ns before
       the first injected edge and pump_en 2 ns after it.
     - Loop bench: the first injection is a normal one at every corner (two
       whole select pulses of 154 to 165 ps, no skipped flag, up and dn
       clear before the first event), placed 2.2, 3.3 and 3.2 ps from its
       aim. tests/test_lock_start.py checks the stretch, inj_en and pump_en
       for delays of 0 to 5 ns on ngspice. Lock still fails on halves (J2).
   * - J2
     - The bench aims at the model's balance, but the deck settles 2 to 6 ps
       away, with 30 to 144 nA into vctrl between events that the model's
       pump deck does not carry.
     - high
     - The aim is the error of zero charge of a pump deck run at the run's
       codes and the model's lock vctrl with steady errors of +4 and -4 ps,
       so each event carries the tail that the dump buffer's recovery puts
       into vctrl before the next. The loop bench prints the aimed balance
       beside the one that the ten cycles show.
     - Loop bench ``aimed_balance_ps`` against ``balance_transistor_ps``:
       -0.44 against -2.42 ps at tt, -4.97 against -1.78 at slow, -7.14
       against -8.48 at fast. Not met: the loop still moves through the
       measured cycles and halves fails at every corner. The cause of the
       remaining difference is not found (listed in ``signoff/pending``).
       tests/test_lock_start.py checks the balance of a known pump run.
   * - J3
     - The thermal kick takes each HBT's power while the preset DAC holds
       vctrl, and the charge then moves itail, so the HBTs relax into the
       measured cycles.
     - medium
     - A second kick at the held lock vctrl, and each node's drift printed
       over the measured cycles as well as over the free-running segment.
     - Loop bench ``thermal_kick_2_k`` (5.8, 4.8 and 6.7 K the largest) and
       ``thermal_drift_measured_k`` (-0.59, -0.62 and +0.60 K the largest).
       tests/test_lock_start.py checks that the script kicks twice, before
       the period read and after the hold.
   * - J4
     - The pending list blamed vctrl_still on the current between events,
       which cancels out of a check sampled at the same point of every
       cycle.
     - low
     - The pending rows name the unsettled correction. The lock rules are
       unchanged.
     - ``signoff/pending`` rows lock_typical and lock_3g2. vctrl_still now
       passes at tt and fast, where the start is within 2 ps of the deck's
       balance.
   * - K1
     - A kick after the charge alone would read the ring's period with HBTs
       at 40 % of their rise, and a second shift of the reference cannot
       mend a vctrl error, since every injection restarts the ring.
     - high
     - Kick before the period read and again after the hold. vctrl is
       corrected from the ring's period over a whole reference cycle, once
       before the reference's delay and once just before pump_en.
     - Loop bench ``early_charge_mv`` and ``fine_charge_mv`` (1.95 and
       -0.53 mV at tt, 6.40 and -0.19 at slow, -3.22 and -1.70 at fast);
       the period before injection is then within 0.05, 0.02 and 0.18 ps
       of its aim. tests/test_lock_start.py checks the correction's size
       and sign.
   * - K2
     - The first revised start ran 92 ns, 19 to 23 CPU minutes a corner.
     - medium
     - The reference runs from the start and is delayed once, late in a low
       phase; one settling event; about 87 ns in all.
     - Loop bench ``cpu_s``: 1042, 1006 and 1188 s at tt, slow and fast,
       over 18 minutes at fast (listed; 915, 880 and 1073 s in the
       development runs of commit ec23683 from 21:29).
   * - K3
     - A single missing reference pulse leaves dn set for a reference cycle
       (0.7 to 1.1 V on vctrl), and acquisition from 2 % slow at N = 14 and
       16 takes vctrl to 0.85 V.
     - high
     - A detector that holds only one of up and dn when sel falls is reset
       then, and a normal event keeps its whole overlap. The model carries
       the same rule.
     - Detector bench at tt, slow and fast (commit f1a466a, 2026-12-22
       from 22:23, schematic): with one reference pulse missing the event
       leaves 0.78, 0.72 and 0.95 of the charge that one side gives over a
       normal overlap (``missing_pulse_ratio``, a project row, met; 2.84 at
       tt and 4.57 at fast with the cell before), and the normal overlap is
       510.8, 721.0 and 376.4 ps as before. The model bench's rows stay met
       (bandwidth 8.60 to 8.95 MHz at slow, run of 22:04), once the stack
       reads the flops through inverters of its own ("pfd: lone reset that
       cut the overlap or came too late"). tests/test_model_pfd.py checks the model's
       rule. Open: the logic bench's acquisition from 2 % slow still swings
       vctrl to 0.826 and 0.820 V at N = 14 and 16, because the pull-in comes
       through skipped injections, where no window opens (R9), and the new
       inverters are over 1.32 V at fast (listed).
   * - K4
     - The extraction margin would be measured only after the ring is final.
     - high
     - One drawn and extracted stage first, in release 0.3.
     - Stage bench of the drawn stage (``signoff/dline_stage.toml``, DRC
       and LVS clean, SIGNOFF PASS in the CI run of commit 4787f90). With all four stages extracted the ring keeps 0.906,
       0.905 and 0.905 of its schematic frequency in the top band at tt,
       slow and fast, where the stage's delay is 1.12 times its schematic's
       (1.01 in the bottom band), so the top band at slow reads 3.388 GHz
       with no route between stages. The stage's own wiring is 8.81 fF on
       each output and 0.64 fF on each input; lumped on the schematic it
       gives the extracted ring within 0.4 % at slow. A route of about
       6 fF between stages 1 and 2 and between 3 and 4 takes the extracted
       top band at slow to 3.270 GHz, and about 11 fF to 3.185 GHz. The schematic
       target for release 0.3 is a top band at slow of at least 3.41 GHz
       with those estimates in the schematic (3.88 GHz without them), 5 %
       over 3.2 GHz after the stage and about 1 % for the multiplexer.
       Today's ring gives 3.283 GHz with them, about 4 % short, so the ring
       is resized with release 0.3's bands. Listed in ``signoff/pending``.
   * - K5
     - A shift of the reference while both waveforms are low has no
       solution for shifts near half a period.
     - medium
     - The reference is delayed by 0 to 5 ns by stretching one low phase.
     - tests/test_lock_start.py, delays of 0, 1.7, 2.45 and 4.99 ns, and
       the loop bench's delays of 1.10, 1.02 and 0.59 ns.

Review of commit 2689d3f
------------------------

The landed commit 2689d3f was read as netlists, benches and run records, its
CI was repeated on a clean clone, and the loop bench's waveforms at every
corner were read cycle by cycle. Rows L1 to L7 are findings in the ten
transistor cycles and the records, M1 to M4 the check of L1 to L6 against the
same waveforms. Lock at tt on transistors has failed nine recorded attempts,
so the repairs of L1 to L3 and M1 to M3 wait until every part of the
specification exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - halves fails at every corner because the loop is still converging
       through the four measured cycles. The start misses the deck's balance
       by 1.3 to 3.2 ps, and one settling event is not enough from there.
     - high
     - As M1.
     - Not yet covered, after release 1.0. The lock rows stay in
       ``signoff/pending``.
   * - L2
     - spe_loop at fast (7.45 ps, met) is read from cycles that have not
       settled, and the whole closed run at fast settles at 8.94 ps. The
       run's trim code is the model's, so "after trim" is not shown on
       transistors.
     - high
     - As M2 and L7: spe only from cycles that pass the lock rules, and the
       run's trim one correction from the model's code by the pump deck's
       trim step.
     - Not yet covered, after release 1.0. The settled figure at fast is
       listed in ``signoff/pending`` as ``spe_settled_fast``.
   * - L3
     - The bandwidth from the transistors' gain is 15.7 MHz at fast, and
       slow already sits at the top icp code with 8.5 MHz.
     - high
     - As M3.
     - Not yet covered, after release 1.0. Listed as
       ``loop_transistor_bandwidth``.
   * - L4
     - Power at tt is 156.8 mW against 160 mW, and release 0.3 must bring
       the extracted ring back to speed, where each mA of 3.3 V tail costs
       3.3 mW.
     - medium
     - The extracted ring's band target is met with the band plan and
       capacitance, not tail current, and the loop bench prints each
       top-level block's power by supply.
     - Not yet covered, release 0.3 with the resized ring. The band bench
       prints the delay line's, the multiplexer's and the V-to-I's power at
       its working point. Listed as ``review_l4_block_power``.
   * - L5
     - The same commit's CI took 180.3 CPU minutes on a second host, about
       twice the README's runs, and the loop bench at one corner is one
       single-threaded chain.
     - medium
     - The CPU table stays in the README's minutes, the longest chain stays
       under 30 minutes, and new benches run beside the loop.
     - .ci/run starts the drawn stage's configuration beside the whole
       project's, so its benches do not wait for the loop; CI prints each
       bench's CPU minutes and their sum.
   * - L6
     - The README's status paragraph gave the capture's transient as the
       reason the ten cycles are out of lock, against its own table.
     - low
     - The paragraph says what the table says, with L1's and L2's causes.
     - README, status paragraph.
   * - L7
     - The whole closed runs lock at every corner, and at fast the settled
       static phase error with the model's trim is 8.94 ps, over 8 ps. No
       estimate from unsettled cycles matches a settled figure.
     - high
     - spe only from cycles that pass the lock rules; make loop-full at
       every corner once a release as the settled reference; until then the
       settled figure at fast is recorded as not met.
     - The whole closed runs of this release (doc/runs/loop_full.md) and
       the project's own pending row ``spe_settled_fast``.
   * - M1
     - At slow the balance itself moves through the measured cycles, as the
       pump's current between events settles over about five events.
     - high
     - The bench prints the current between events and the sum of error and
       own error cycle by cycle, and measures only once both are steady.
     - Not yet covered, after release 1.0.
   * - M2
     - The trim nulls the ring's own error, while spe is a period difference
       at clk_out, so after a trim spe keeps the period-profile term.
     - high
     - spe from cycles in lock; the run's trim one correction from the
       model's code by the pump deck's measured trim step, with the sampling
       flop's sign printed; the budget carries the period-profile term.
     - Not yet covered, after release 1.0.
   * - M3
     - The gain target g = 0.31 comes from a formula without the delay
       line's memory, and at slow no icp code is left above the top.
     - high
     - The target is set in the memory-aware K of the loop bench, and the
       icp DAC gets a fourth bit.
     - Not yet covered, after release 1.0.
   * - M4
     - The plan's text misstated the run's length and first edge.
     - low
     - Corrected in the plan.
     - Nothing to run.
   * - M5
     - Records gave spe at the model's trim as after trim, a linear icp
       law, and a wake checked to 3 us.
     - medium
     - Each now states what was run, the geometric law and 2 us.
     - README, Block interfaces, pending list.
