# Block interfaces

Every block of foydl is one subcircuit in cells/, and the blocks meet only through the nets below. These conventions let each block be designed and benched alone and still drop into the top cell.

## Supplies and levels

| Net | Value | Used by |
|---|---|---|
| vdd33 | 3.3 V within 5 % | HBT CML, sg13_hv tails, followers, translators' front ends |
| vdd | 1.2 V within 5 % | sg13_lv CMOS, kit standard cells, pump, filter |
| vss | 0 V | everything, one ground |

A CML signal is differential (name_p, name_n). Between blocks it is always at collector level: high at vdd33, low at vdd33 - 0.3 V. A block that drives a lower (clock or select) pair with it puts its own emitter followers on that input, so exactly one follower drop lies between any collector and the lower pair that it drives. Follower level is therefore vdd33 - Vbe to vdd33 - Vbe - 0.3 V. Every HBT is npn13G2 and must stay at or below Vce = 1.4 V at every corner.

CMOS control inputs (band, nsel, icp, trim, preset, preset_en, iso, inj_en, capture, load, pump_en, standby, en) are 1.2 V levels from the logic, which changes them only on clk50 edges. Only sg13_hv devices may see a node above 1.5 V.

## Bias

The bias block delivers one voltage, vbn. An sg13_hv_nmos with w=10u l=1u ng=2 and its gate at vbn carries 100 uA (the unit) in saturation. Every tail, follower sink and reference current is a whole number of such units, drawn as a device with w = k x 10u, l=1u and ng = 2k, so that the ratios hold over corners. In standby vbn falls to vss and every unit turns off.

## Ports

Ports are in this order. Band, code and select bits are listed least significant first.

| Cell | Ports |
|---|---|
| ref_rx | in out vdd vss |
| cmos2cml | in out_p out_n vbn vdd33 vdd vss |
| mux | a_p a_n b_p b_n sel_p sel_n out_p out_n vbn vdd33 vss |
| dline | in_p in_n out_p out_n tap2_p tap2_n itail band0 band1 band2 band3 vbn vdd33 vdd vss |
| dline_stage | in_p in_n out_p out_n itail vgate band0 band1 band2 band3 vdd33 vss |
| vtoi | vctrl itail en vbn vdd33 vdd vss |
| cml_ef | in_p in_n out_p out_n vbn vdd33 vss |
| cml_buf | in_p in_n out_p out_n vbn vdd33 vss |
| cml_latch | d_p d_n ck_p ck_n q_p q_n vbn vdd33 vss |
| cml_and | a_p a_n b_p b_n y_p y_n vbn vdd33 vss |
| cml2cmos | in_p in_n out vbn vdd33 vdd vss |
| counter | clk_p clk_n nsel0 nsel1 load tc_p tc_n vbn vdd33 vdd vss |
| select_ff | tc_p tc_n tap2_p tap2_n ref_p ref_n inj_en capture sel_p sel_n skipped vbn vdd33 vdd vss |
| sample_ff | ref_p ref_n fb_p fb_n early vbn vdd33 vdd vss |
| pfd_in | d_p d_n g_p g_n out vbn vdd33 vdd vss |
| pfd | ref fb en skip up dn vdd vss |
| cp | up dn icp0 icp1 icp2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 en out vbn vdd vss |
| cfilt | vctrl pump preset0 preset1 preset2 preset3 preset4 preset5 preset_en iso vdd vss |
| bias | standby vbn vdd33 vdd vss |
| driver | in_p in_n out_p out_n vbn vdd33 vss |
| fanout | fb_p fb_n tap2_p tap2_n ref_p ref_n clk_p clk_n tapb_p tapb_n fbd_p fbd_n refd_p refd_n vbn vdd33 vss |
| serializer_load | in_p in_n vbn vdd33 vss |
| div4 | in out rst_n vdd vss |
| ref_det | ref_cmos ref_ok vdd vss |
| foydl (analog top) | ref_in clk_out_p clk_out_n clk50 early skipped fcount_clk ref_ok rst_n band0 band1 band2 band3 nsel0 nsel1 icp0 icp1 icp2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 preset0 preset1 preset2 preset3 preset4 preset5 preset_en iso inj_en capture load pump_en standby vdd33 vdd vss |
| foydl_logic (rtl) | clk50 rst_n early skipped fcount_clk ref_ok reg_addr[3:0] reg_wdata[7:0] reg_write, and out reg_rdata[7:0] locked cal_fail band[3:0] nsel[1:0] icp[2:0] trim[6:0] preset[5:0] preset_en iso inj_en capture load pump_en standby |

cml_latch is transparent while ck_p is above ck_n. Its ck inputs are at follower level, and d is at collector level. cml_and gives y = a AND b, with a on the upper pair at collector level and b on the lower pair at follower level (no block uses it since pfd_in builds its own gate). cml_ef shifts a collector-level pair down by one Vbe.

## Signal meanings

| Net | Meaning |
|---|---|
| fb | the multiplexer's B input; the top cell crosses the delay line's outputs onto it, so a rising fb edge is the ring edge that the reference replaces |
| tap2 | the delay line's stage-2 output, crossed like fb, so its edges lead the same fb edges by two stage delays |
| clk, tapb | fb and tap2 through the fan-out buffers: clk clocks the counter and drives the driver, tapb clocks the select flop |
| fbd, refd | fb and ref_cml through two equal fan-out buffers, into the detector input cells and the sampling flop |
| itail | current that vtoi sources into the delay line's mirror diode; it rises with vctrl |
| tc | one ring cycle high in every N, from the counter |
| sel | high for the half-cycle window around the N-th ring edge; the multiplexer then passes A (the reference) |
| early | 1 when fb_cml was already high at the rising reference edge (the ring edge came first) |
| up, dn | up is set by the reference edge and moves vctrl up, which speeds the ring |
| nsel | 0 gives N = 12, 1 gives 14, 2 and 3 give 16 |
| icp | pump current 50 uA x 1.245^code, geometric: 50, 62, 78, 96, 120, 150, 186 and 232 uA for codes 0 to 7 by design |
| trim | 7 bits, offset binary, 64 is no trim; a higher code moves the balance point later (the ring's edge locks later). The trim current flows into vctrl only while up and dn are both on, and into the dump node otherwise |
| preset | 6-bit code of the vctrl preset, 0.35 V at code 0 to 0.80 V at code 63 |
| load | high: the counter is held cleared (q1 high, every other stage low) and tc stays low; the clear lets go about 0.58 ns after load falls, and the first tc comes with the (N - 1)-th rising fb edge after that |
| capture | high with inj_en: select_ff holds sel high for the whole reference cycle, so the ring follows the reference and the counter sees one fb edge a reference cycle. capture and load fall together on a clk50 edge while the reference is high, and pump_en rises one clk50 edge later |
| skipped | 1.2 V pulse from select_ff, rising 270 to 330 ps after a terminal count whose reference edge came before sel could open, and falling with the reference (about 2.5 ns). It holds the PFD in reset and is caught by the logic on its rising edge. It may pulse once just after inj_en rises, which the logic ignores until pump_en |
| fcount_clk | the terminal count translated to 1.2 V, f_ring / N, for the logic's frequency count |
| ref_ok | 1.2 V level from ref_det: low from power-up until the first rising edge on ref_cmos, high within 0.9 ns of a rising edge, and low again 27 to 51 ns after the last one, whether the reference stopped high or low |

## Loads between blocks

Each net that leaves a block carries an estimated wire capacitance in the top cell: 20 fF on each side of fb_cml, tap2 and ref_cml, 10 fF on each side of every other CML net, 5 fF on each CMOS net. fb_cml carries only the multiplexer's B input and the input pairs of two fan-out buffers, and tap2 the next stage and one buffer. clk carries 20 fF a side, tapb 10 fF, and fbd and refd 15 fF each. The top cell puts 5 fF on each new CMOS net (skipped, fcount_clk, load, capture).

## Logic, registers and port timing

The logic (`rtl/foydl_logic.sv`) runs on clk50, the reference divided by four. After reset it starts by itself at N = 16: it waits 0.5 us for the bias, searches the band, picks icp and the vctrl preset from frequency counts, captures the ring, searches the offset trim and then tracks it. With the made-up test parameters of the model a cold start reaches lock in about 8 us. Writing CTRL with a new nsel, or setting enable again, starts the whole sequence over.

### Register map

Every register is 8 bits wide. A write is taken on the rising clk50 edge where reg_write is high. The read port is registered, so reg_rdata shows the register that reg_addr selected at the previous clk50 edge. The registers leave reset on the second clk50 edge after rst_n rises, and a write before then is lost.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | CTRL | read/write | 0x49 | bit 0 enable, bit 1 standby, bits 3:2 nsel (0 gives N = 12, 1 gives 14, 2 gives 16), bit 4 manual band, bit 5 manual trim, bit 6 trim enable, bit 7 reserved |
| 1 | BAND | read/write | 0x08 | write: the band used while manual band is set. read: the band on the band pins |
| 2 | TRIM | read/write | 0x40 | write: the trim used while manual trim is set. read: the trim on the trim pins |
| 3 | ICP | read/write | 0x03 | bits 2:0 the icp code used while bit 3 (manual icp) is set. read: bit 3 and the icp code on the pins |
| 4 | STATUS | read, write 1 to clear | 0x00 | bit 0 locked, bit 1 loss of lock (sticky), bit 2 cal_fail, bit 3 busy, bit 4 bad write (sticky), bit 5 reference lost (read only, clears when lock is declared again) |
| 5 | FCOUNT_LO | read | 0x00 | bits 7:0 of the last frequency count |
| 6 | FCOUNT_HI | read | 0x00 | bit 0 is bit 8 of the last frequency count |
| 7 to 15 | | reserved | | read as 0 |

A bad write is ignored whole, and it sets the bad-write bit in STATUS. These writes are bad:

| Write | Why it is bad |
|---|---|
| any address from 7 to 15 | reserved |
| FCOUNT_LO or FCOUNT_HI | read only |
| CTRL with nsel = 3 or bit 7 set | no such divider, reserved bit |
| BAND above 15, TRIM above 127, ICP with any of bits 7:4 set | code out of range |
| STATUS with a 1 in any bit other than 1 and 4 | only the sticky bits can be cleared |

While manual band is set the sequencer skips the band search, counts only that band at both preset ends, and still sets icp and the preset from the two counts. Clearing trim enable freezes the trim where it is. Standby turns the tails and the pump off and opens the filter switch, and keeps every code. When standby is cleared, the sequencer waits 200 ns for the bias, closes the filter switch, presets vctrl from the stored code, counts the ring once at that preset and captures the ring again with no band search. In the logic bench's standby case (the model with the tt test parameters, 1 us of standby) locked rises 2.08 us after the standby pin falls, so the built wake path misses the specification's 2 us; the case checks only that lock comes within 3 us (a scratch copy of that case that prints the time, commit 669fd6d, 2026-12-23 17:29, model, not committed).

The wake count uses M = 128, like the end counts. If it reads c instead of 128, the ring has drifted since calibration, so c0 is moved by c - 128 and the preset is interpolated again from the moved c0 and the stored d. For example, a ring 3 % slower than at calibration reads about 124, and with d = 17 the preset rises by about 15 codes. A 32-cycle count would resolve only 3 %, and the model does not pull in from a start that far off within 5 us.

### Reference loss

A reference that stops also stops clk50, so the logic cannot see the loss by itself. ref_det, a retriggerable one-shot on ref_cmos, drops ref_ok 27 to 51 ns after the last rising reference edge. ref_ok low sets the reference-lost flag asynchronously, and the flag gates locked, pump_en and inj_en low at once, with no clk50 edge. Every code (band, icp, trim, preset) is held. By the time the flag is set, a reference that stopped low has left dn set and the pump has driven vctrl to its rail (about 0.29 V a ns), so the stored preset, not vctrl, is the state that survives.

When the reference returns, ref_ok rises on its first edge and clk50 runs again. The flag reaches the sequencer through two flops, and the sequencer turns its own pump_en, inj_en and locked off, sets the loss-of-lock bit if the loop was locked, and clears the flag. It then takes the wake path: filter switch closed, vctrl preset from the stored code, one count that corrects the preset, capture, and trim tracking with no trim search until lock. A frequency count that the stop cut short is left to drain before the wake count starts. A reference lost before calibration finished starts the whole sequence over. In standby, in cal_fail and while disabled the flag is only cleared.

The reference-lost bit in STATUS is set while the sequencer sees the flag and stays set until lock is declared again, so a read after the return shows that the reference was lost. The register port runs on clk50, so nothing can be read while the reference is away. The locked pin reads 0 then.

ref_det's output must reach the logic's ref_ok input as its own net. The top cell places ref_det on ref_cmos beside div4 and cmos2cml and brings ref_ok out as a port after fcount_clk, with the same 5 fF wire estimate as every other CMOS net.

The pump must not be enabled until its replica loop has settled, because until then the up current wins in the reset overlap and every detector event pushes vctrl up. On the whole transistor deck at tt the replica's control node settles about 45 ns after the supplies are up. The sequencer's first pump_en comes at least 0.5 us after reset and at least 0.3 us after wake, which covers it with margin. The wake at slow and after standby is not measured yet.

### Port timing

Every output leaves a flop clocked by clk50, except icp and trim, which pass a two-way mux behind their flops that changes only on a register write, and locked, pump_en and inj_en, which pass an AND gate with the reference-lost flag. The nsel pins leave a flop of their own one clk50 edge after the write, the edge on which the restart clears locked, so locked never reads 1 at a new ratio. reg_addr, reg_wdata and reg_write are sampled on the rising clk50 edge. early, skipped, fcount_clk and ref_ok are asynchronous and are synchronised inside, so they carry no constraint. ref_ok is the flag's asynchronous set; the flag's reset and clear are synchronous to clk50. rst_n is asserted asynchronously and released through two flops.

| Pin group | Parameter | Value, against the rising edge of clk50 at the foydl pins |
|---|---|---|
| reg_addr, reg_wdata, reg_write | setup | at least 4 ns |
| reg_addr, reg_wdata, reg_write | hold | at least 2 ns |
| reg_rdata, locked, cal_fail | clock to output | at most 8 ns |
| band, nsel, icp, trim, preset, preset_en, iso, inj_en, capture, load, pump_en, standby | clock to output | at most 8 ns |
| skipped | pulse width seen by the logic | at least 2 ns |

Note that the capture sequence has one timing exception. The counter is released by the clk50 edge that follows the cycle with capture high. The ring restarts on the reference edge just before that clk50 edge, and its first rising fb edge comes one ring period later (313 ps at 3.2 GHz, 417 ps at 2.4 GHz). The counter's load must therefore be low before that fb edge, so the reference-to-clk50 delay of div4 plus the logic's clock to output and the wire to the counter must stay under one ring period. A later release drops one count and every following injection is skipped. After 32 clk50 cycles of skips the logic presets vctrl again from the stored code and captures again, which also brings the loop back after a jump of the reference phase.

### Calibration arithmetic

A frequency count runs for a whole number of reference cycles M and counts terminal counts (f_ring / N), so the target count is exactly M. The band search uses M = 32 at the preset centre (code 32). A higher band code adds capacitance and is slower, so the search keeps a band bit while the count is at least 32. The result and the next slower band are then counted at preset codes 0 and 63 with M = 128, and the band whose two counts bracket 128 with their mean nearest 128 is kept. If neither band brackets the target, cal_fail is set.

The loop gain is g = N Kt Icp / C. The two end counts c0 and c63 of the kept band differ by d = c63 - c0, so the fractional tuning over the preset span V63 - V0 is d / M. Near the target N T = T_ref, which gives

g = T_ref Icp d / (M C (V63 - V0)).

The logic holds, for every icp code, the weight w(code) = 8192 T_ref Icp(code) / (128 C (V63 - V0)), with T_ref = 5 ns, C = 0.705 pF (the 0.45 pF capacitor with the pump's, the isolation switch's and the V-to-I converter's loading, as the model bench measures the node at tt), V63 - V0 = 0.45 V and Icp(code) the pump's effective current per detector event, from settled events on a free vctrl as the model bench fits the pump at tt. That current is geometric like the DAC, 51.7 uA at code 0 to 218 uA at code 7 in the fit from which the weights were set. The weights that the sequencer holds are 53, 64, 79, 96, 117, 144, 178 and 222 for codes 0 to 7, and the logic picks the code for which d w(code) lies nearest the target 0.40 x 8192 = 3277. The end counts see the ring's gain but not the pump's current over the filter capacitance, which is about 1.2 times its tt value at fast. The delay line's memory (alpha near 0.38) slows the loop's slower mode, and the target puts that mode near 9.7 MHz at tt on the model. For example, d = 17 gives d w = 2448 (0.30 of 8192) at code 5, 3026 (0.37) at code 6 and 3774 (0.46) at code 7, and code 6 is picked. The weights must be recomputed when the pump's measured Icp or the capacitor changes.

The preset code is the linear interpolation p = 63 (128 - c0) / d, rounded to the nearest code. The logic finds it by a binary search over the six bits, which needs no divider.

The trim is a binary search over seven bits from code 64. Each step waits 4 clk50 cycles and takes 4 early samples, and a majority of early = 1 keeps the bit, because early means that the ring's edge came first and the balance point must move later. The tracking then moves the trim by one code after every 8 clk50 cycles in which the early samples lean one way. A trim that reaches code 0 or 127 sets cal_fail.

### Lock

Lock is declared when the trim tracks and, within one window of 16 clk50 cycles, the early samples have shown both signs and no skipped injection was flagged. Lock is lost on a skipped injection, or after 64 clk50 cycles of one sign, and each loss sets the sticky loss-of-lock bit. The skipped pulse (4 to 6 ns) sets a flop asynchronously, which is then synchronised to clk50.

The analog top cell and the logic are joined by name, port for port. In this release the transistor benches drive the logic's outputs from the bench with the codes that the model's calibration chose, because the logic is not yet co-simulated with the transistor deck.
