* ---------------------------------------------------------------------------
* logic_supply.sp  Switched supply of the search logic
* ---------------------------------------------------------------------------

.subckt logic_supply PD VDDL VDD VSS

* header, off while PD is high
* 5 um keeps the off leakage near 18 nA at ff, 1.32 V, 85 C, and gives about
* 500 ohm at ss, 1.08 V, -40 C, so the average search current drops well
* under 1 mV across it.
XHDR  VDDL  PD    VDD   VDD  sg13_lv_pmos w=5u l=0.13u ng=1

* decoupling, 2.4 pF
* Holds the clock-edge charge of the search flip-flops to a few mV, because
* the header alone can not refill VDDL within an edge. It is charged through
* the header in about 10 ns at wake-up, far inside the release delay.
XCDL  VDDL  VSS   cap_cmim w=40u l=40u

.ends logic_supply
