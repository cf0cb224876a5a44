* ---------------------------------------------------------------------------
* enable.sp  Supply, enable edge and bias references
* ---------------------------------------------------------------------------
* PD falls at 1 us with a 1 ns edge. The bias generator of the PHY shares PD,
* so IREF and IOFS start with it. Vgen keeps its current out of VDD.

Vdd   vdd    0     {vdd}
Vpd   pd_s   0     pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd   pd_s   pd    200
Vbyp  byp_s  0     0
Rbyp  byp_s  byp   200
Vgen  vgen   0     {vdd}
Irefn vgen   refn  pwl(0 0 1u 0 1.1u 10u)
Irefp refp   0     pwl(0 0 1u 0 1.1u 10u)
Xbias iref iofs refn refp vgen 0 bias_generator
