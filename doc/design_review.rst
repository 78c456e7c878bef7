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
     - ``select_ff`` bench shows sel held low with ``inj_en`` low. The band
       search itself is not yet covered (logic and model).
   * - R5
     - A count at mid-window accepts only 1.6 %, so a binary search can end
       one band away, and 75 ps/V gave too little tuning.
     - high
     - Count the chosen band and its neighbour at both window ends.
     - Not yet covered (logic bench and model). The dline bench prints the
       measured Kt.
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
       The gain setting is not yet covered (logic and model).
   * - R9
     - A slow ring whose reference edge came before sel produced a runt, which
       could stall the ring and dump 0.65 V onto vctrl.
     - medium
     - sel may rise only while ``ref_cml`` is low, so such an injection is
       skipped.
     - Loop run starts inside the window and its margins are printed. The
       ``select_ff`` bench shows a skipped injection. Acquisition from outside
       the window is not yet covered (model).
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
     - Not yet covered (logic bench).
   * - R13
     - A band search that leaves vctrl at mid-window leaves up to 6 %, outside
       the 1.1 % select window.
     - high
     - The logic presets vctrl through a 6-bit DAC in ``cfilt``.
     - The loop run starts from the preset DAC. Acquisition from 2 % is not yet
       covered (model).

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
     - ``pfd`` is held in reset while ``pump_en`` is low. A skipped injection
       still leaves up set for a reference cycle: the ring cell needs a
       window that does not depend on the injection being taken. That part is
       open.
     - Loop run enables the pump within the last reference cycle before the
       first injection. The skipped-injection case is open.
   * - S2
     - With the pump gated outside the window, a ring preset within 0.01 % but
       with its terminal count just after the reference edge is never
       captured.
     - high
     - Not built. Rule for the start sequence: when injection is enabled or
       has been skipped, raise sel while the reference is low so the ring
       waits for its edge, and reload the counter on that edge.
     - Not yet covered (logic and model).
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
     - Not built. Rule for the logic: declare lock only after an interval
       with an injection in every reference cycle, and clear it when
       injections are skipped.
     - Not yet covered (logic bench).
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
     - ``clk50`` is an output of the top cell. Its port constraints belong to
       the logic's flow.
     - Not yet covered (flow).
