* constant-gm bias, vbn for the unit tail of 100 uA
.subckt bias standby vbn vdd33 vdd vss

* core on small nodes
XM1 vref vref vss vss sg13_hv_nmos w=9u l=0.45u ng=2            $ 200 uA, short for a fast loop
XM2 pg vref src vss sg13_hv_nmos w=36u l=0.45u ng=8             $ K = 4
XR1 src vss vss rppd w=1u l=3.58u b=0                           $ sets 100 uA a unit at tt
XP1 vref pg vdd33 vdd33 sg13_hv_pmos w=10u l=0.5u ng=2          $ short to keep pg light
XP2 pg pg vdd33 vdd33 sg13_hv_pmos w=10u l=0.5u ng=2

* replica column
XP3 x pg vdd33 vdd33 sg13_hv_pmos w=10u l=0.5u ng=2             $ 200 uA
XMR x x rep vss sg13_hv_nmos w=40u l=0.45u ng=8                 $ a quarter of XMF
XMD rep rep vss vss sg13_hv_nmos w=20u l=1u ng=4                $ two units

* output follower
* XMF and XMS copy XMR and XMD at four times the current, so vbn sits at the
* two-unit diode voltage. Keep the ratios exact when resizing.
XMF vdd33 x vbn vss sg13_hv_nmos w=160u l=0.45u ng=32           $ 800 uA
XMS vbn vbn vss vss sg13_hv_nmos w=80u l=1u ng=16               $ eight units

* core start-up
XPS start_p standby vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPV start vref start_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNV start vref vss vss sg13_hv_nmos w=2u l=0.45u ng=1           $ lets go below the final vref
XNK pg start vss vss sg13_hv_nmos w=6u l=0.45u ng=1             $ kick on pg
XNP vdd start vref vss sg13_lv_nmos w=2u l=0.13u ng=1           $ lifts vref to about 0.6 V

* output start-up, active while vbn is low
XPS2 low_p standby vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XPV2 low vbn low_p vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNV2 low vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1             $ trips near 0.7 V
XNX2 low standby vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIB1 boost_n low vdd vss sg13g2_inv_2
XIB2 boost boost_n vdd vss sg13g2_inv_4                         $ drives XLN1 and its Miller charge
XLN1 kg boost vss vss sg13_hv_nmos w=32u l=0.45u ng=8           $ beats XLP1 at 1.14 V and 125 C
XLN2 kh boost_n vss vss sg13_hv_nmos w=16u l=0.45u ng=4
XLP1 kg kh vdd33 vdd33 sg13_hv_pmos w=2u l=0.45u ng=1           $ ends the boost in about 0.1 ns
XLP2 kh kg vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ng=1
XP4 vbn kg vdd33 vdd33 sg13_hv_pmos w=8u l=0.45u ng=2           $ about 2 mA into the tail gates
XP6 x kg vdd33 vdd33 sg13_hv_pmos w=1.5u l=0.45u ng=1           $ lifts x with vbn

* standby clamps
XNX start standby vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XNR vref standby vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XNF x standby vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XNO vbn standby vss vss sg13_hv_nmos w=4u l=0.45u ng=1          $ drains the tail gates in a few ns
.ends
