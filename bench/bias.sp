* ---------------------------------------------------------------------------
* bias.sp  Bench bias generator for IREF and IOFS
* ---------------------------------------------------------------------------
* The generator belongs to the PHY and shares PD. Its outputs are mirrors with
* real compliance, so an IP branch that opens takes no current from it.
* ref_n, ref_p: ideal reference currents into the two diodes

.subckt bias_generator iref iofs ref_n ref_p vgen vss
* IREF sink, NMOS mirror
Xn1   ref_n  ref_n  vss   vss  sg13_lv_nmos w=8u l=2u ng=2
Xn2   iref   ref_n  vss   vss  sg13_lv_nmos w=8u l=2u ng=2

* IOFS source, PMOS mirror
Xp1   ref_p  ref_p  vgen  vgen sg13_lv_pmos w=8u l=2u ng=2
Xp2   iofs   ref_p  vgen  vgen sg13_lv_pmos w=8u l=2u ng=2
.ends bias_generator
