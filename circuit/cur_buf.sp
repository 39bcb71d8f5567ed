.subckt cur_buf IN_P IN_N OUT_P OUT_N IB_FOLD IB_CAS VDD

* FOLD REFERENCE
* The reference device is cascoded like the common-gate pair, so it sits at
* the fold sources' own low Vsd and the 20:1 ratio holds at every corner. It is
* four separate fingers because a short device's length spread does not shrink
* with width, and a single finger set the two paths' fold currents 2% apart.
XMFR1 fold_ref IB_FOLD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ one fold finger
XMFR2 fold_ref IB_FOLD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ one fold finger
XMFR3 fold_ref IB_FOLD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ one fold finger
XMFR4 fold_ref IB_FOLD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ one fold finger
XMFC IB_FOLD IB_CAS fold_ref VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ at the common-gate pair's mean density, 5 uA/um

* FOLD SOURCES
XMF1 IN_P IB_FOLD VDD VDD sg13_lv_pmos w=240u l=0.13u ng=80 $ 80 fingers, 1.2x the peak core and tuner current of one side
XMF2 IN_N IB_FOLD VDD VDD sg13_lv_pmos w=240u l=0.13u ng=80 $ 80 fingers, 1.2x the peak core and tuner current of one side

* CASCODE BIAS
* The triode drop alone tracks the fold Vdsat too weakly at ss_cold. The diode
* therefore runs at over three times the pair's mean density, and the extra Vsg
* lowers the input nodes so that the fold sources stay saturated there.
XMCT cas_mid IB_CAS VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ triode drop near the fold Vdsat
XMCR IB_CAS IB_CAS cas_mid VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 17 uA/um at 10 uA, balances fold and pair margins at ss_cold

* COMMON-GATE PAIR
XMC1 OUT_P IB_CAS IN_P VDD sg13_lv_pmos w=102u l=0.13u ng=34 $ drain load on S is set by width, Vsdsat still fits S at 0.75 V at ss_cold
XMC2 OUT_N IB_CAS IN_N VDD sg13_lv_pmos w=102u l=0.13u ng=34 $ drain load on S is set by width, Vsdsat still fits S at 0.75 V at ss_cold

.ends cur_buf
