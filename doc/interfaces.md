# Block interfaces

Every block of foydl is one subcircuit in cells/, and the blocks meet only through the nets below. These conventions let each block be designed and benched alone and still drop into the top cell.

## Supplies and levels

| Net | Value | Used by |
|---|---|---|
| vdd33 | 3.3 V within 5 % | HBT CML, sg13_hv tails, followers, translators' front ends |
| vdd | 1.2 V within 5 % | sg13_lv CMOS, kit standard cells, pump, filter |
| vss | 0 V | everything, one ground |

A CML signal is differential (name_p, name_n). Between blocks it is always at collector level: high at vdd33, low at vdd33 - 0.3 V. A block that drives a lower (clock or select) pair with it puts its own emitter followers on that input, so exactly one follower drop lies between any collector and the lower pair that it drives. Follower level is therefore vdd33 - Vbe to vdd33 - Vbe - 0.3 V. Every HBT is npn13G2 and must stay at or below Vce = 1.4 V at every corner.

CMOS control inputs (band, nsel, icp, trim, preset, preset_en, iso, inj_en, pump_en, standby, en) are 1.2 V levels, static or slow. Only sg13_hv devices may see a node above 1.5 V.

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
| vtoi | vctrl itail en vbn vdd33 vdd vss |
| cml_ef | in_p in_n out_p out_n vbn vdd33 vss |
| cml_buf | in_p in_n out_p out_n vbn vdd33 vss |
| cml_latch | d_p d_n ck_p ck_n q_p q_n vbn vdd33 vss |
| cml_and | a_p a_n b_p b_n y_p y_n vbn vdd33 vss |
| cml2cmos | in_p in_n out vbn vdd33 vdd vss |
| counter | clk_p clk_n nsel0 nsel1 tc_p tc_n vbn vdd33 vdd vss |
| select_ff | tc_p tc_n tap2_p tap2_n ref_p ref_n inj_en sel_p sel_n vbn vdd33 vdd vss |
| sample_ff | ref_p ref_n fb_p fb_n early vbn vdd33 vdd vss |
| pfd_in | d_p d_n g_p g_n out vbn vdd33 vdd vss |
| pfd | ref fb en up dn vdd vss |
| cp | up dn icp0 icp1 icp2 trim0 trim1 trim2 trim3 trim4 trim5 en out vbn vdd vss |
| cfilt | vctrl pump preset0 preset1 preset2 preset3 preset4 preset5 preset_en iso vdd vss |
| bias | standby vbn vdd33 vdd vss |
| driver | in_p in_n out_p out_n vbn vdd33 vss |
| serializer_load | in_p in_n vbn vdd33 vss |
| div4 | in out rst_n vdd vss |

cml_latch is transparent while ck_p is above ck_n. Its ck inputs are at follower level, and d is at collector level. cml_and gives y = a AND b, with a on the upper pair at collector level and b on the lower pair at follower level. cml_ef shifts a collector-level pair down by one Vbe.

## Signal meanings

| Net | Meaning |
|---|---|
| fb | the multiplexer's B input; the top cell crosses the delay line's outputs onto it, so a rising fb edge is the ring edge that the reference replaces |
| tap2 | the delay line's stage-2 output, crossed like fb, so its edges lead the same fb edges by two stage delays |
| itail | current that vtoi sources into the delay line's mirror diode; it rises with vctrl |
| tc | one ring cycle high in every N, from the counter |
| sel | high for the half-cycle window around the N-th ring edge; the multiplexer then passes A (the reference) |
| early | 1 when fb_cml was already high at the rising reference edge (the ring edge came first) |
| up, dn | up is set by the reference edge and moves vctrl up, which speeds the ring |
| nsel | 0 gives N = 12, 1 gives 14, 2 and 3 give 16 |
| icp | pump current 50 uA + 27 uA x code |
| trim | offset binary; 32 is no trim. The trim current flows only while up and dn are both on |
| preset | 6-bit code of the vctrl preset, 0.35 V at code 0 to 0.80 V at code 63 |

## Loads between blocks

Each net that leaves a block carries an estimated wire capacitance in the top cell: 20 fF on each side of fb_cml, tap2 and ref_cml, 10 fF on each side of every other CML net, 5 fF on each CMOS net. fb_cml is loaded by the multiplexer's B input, the counter's clock input, one pfd_in, sample_ff and the driver.
