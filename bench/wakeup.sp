* Aurvex wake-up bench, routed search logic (fill included) on its switched supply
.include spice/logic_supply.sp
.include build/flow/aurvex_fsm.sp
.include build/flow/aurvex_aon.sp
.include spice/aurvex_logic.sp

* Second-order Gear and trapezoidal integration stop with a time step too
* small when the header turns on at the ss corners (at node PD with a 200 ohm
* PD driver, at node VDDL with PD driven straight), so this deck integrates
* by backward Euler.
.option method=gear maxord=1

* reltol 1e-3 takes about half the CPU time of the 1e-4 that the sign-off
* configuration sets for every bench, with the same figures at ss_cold.
.option reltol=1e-3

* ---------------------------------------------------------------------------
* Pins
* ---------------------------------------------------------------------------
* CLK runs at 4 MHz, twice the product's clock, so that the two release edges
* come sooner. The flow times the routed logic at 2 MHz with 299.65 ns of
* setup slack (fsm_flow), more than the 250 ns by which the period shrinks.
*
* PD falls at 50 ns while CLK is high, so the first release edge is at 250 ns
* and the release at 500 ns. The pulse from 650 to 850 ns is shorter than one
* CLK period and again ends while CLK is high, so the release returns at
* 1.25 us. Each settling window, from PD falling to the release, is longer
* than the 250 ns limit, so a slow supply still reads as a failing figure.
Vdd   vdd    0     {vdd}
* The pins are driven straight by their sources. With 200 ohm drivers on the
* routed netlists the runs stopped with a time step too small at the release
* edge, at node PD and, with PD driven straight, at node BYP (see the design
* notes). CLK keeps its 1 ns edges.
Vpd   pd     0     pwl(0 {vdd} 50n {vdd} 52n 0 650n 0 652n {vdd} 850n {vdd} 852n 0)
Vbyp  byp    0     0
Vrst  rstn   0     {vdd}
Vclk  clk    0     pulse(0 {vdd} 0 1n 1n 124n 250n)
Vcmp  cmp    0     {vdd}
Vw3   wait3  0     0
Vw2   wait2  0     0
Vw1   wait1  0     0
Vw0   wait0  0     0

* ---------------------------------------------------------------------------
* Step windows
* ---------------------------------------------------------------------------
* Each source sets a time breakpoint every 0.5 ns for a few ns after a PD
* edge or a rising CLK edge, which holds the step there at 0.2 ns or less,
* while the quiet time runs at up to 2 ns. A 1 ns or 2 ns step through the
* header turn-on and the release edge stopped with a time step too small at
* ss_cold (Aurvex design failures and fixes, section 2.16). The sources
* drive nothing.
Vsw00 sw00   0     pulse(0 1m 0     0.5n 0.5n 0.5n 2n 5)
Vsw01 sw01   0     pulse(0 1m 50n   0.5n 0.5n 0.5n 2n 20)
Vsw02 sw02   0     pulse(0 1m 250n  0.5n 0.5n 0.5n 2n 3)
Vsw03 sw03   0     pulse(0 1m 500n  0.5n 0.5n 0.5n 2n 5)
Vsw04 sw04   0     pulse(0 1m 650n  0.5n 0.5n 0.5n 2n 5)
Vsw05 sw05   0     pulse(0 1m 750n  0.5n 0.5n 0.5n 2n 3)
Vsw06 sw06   0     pulse(0 1m 850n  0.5n 0.5n 0.5n 2n 10)
Vsw07 sw07   0     pulse(0 1m 1000n 0.5n 0.5n 0.5n 2n 3)
Vsw08 sw08   0     pulse(0 1m 1250n 0.5n 0.5n 0.5n 2n 5)

* ---------------------------------------------------------------------------
* Search logic and its loads
* ---------------------------------------------------------------------------
Xlog  clk rstn pd byp wait3 wait2 wait1 wait0 cmp code5 code4 code3 code2 code1 code0 ready vdd 0 aurvex_logic

* core bit-driver gate and wiring on each code pin, pin load on READY
Cc5   code5  0     10f
Cc4   code4  0     10f
Cc3   code3  0     10f
Cc2   code2  0     10f
Cc1   code1  0     10f
Cc0   code0  0     10f
Crdy  ready  0     100f

.control
save v(vdd) v(xlog.vddl) v(xlog.enable) v(ready) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0)

* The supply starts discharged and the logic settles while PD is high.
tran 1n 1.4u 0 2n uic

* code and READY as numbers
meas tran vsup find v(vdd) at=40n
let half = vsup / 2
let code = 32 * (v(code5) gt half) + 16 * (v(code4) gt half) + 8 * (v(code3) gt half)
+ + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
let ready_high = v(ready) gt half

* supply settling after each enable edge
* Taken as the last time VDDL is more than 20 mV under VDD, because in the
* short pulse at -40 C it may never fall that far.
let settled = vsup - 0.02
let low_up = (time gt 51e-9) * (time lt 500e-9) * (v(xlog.vddl) lt settled)
let low_back = (time gt 851e-9) * (time lt 1.2e-6) * (v(xlog.vddl) lt settled)
let last_up = vecmax(low_up * time)
let last_back = vecmax(low_back * time)
if last_up eq 0
  echo "wakeup: VDDL never below VDD less 20 mV after the long power-down"
else
  let settle_up = last_up - 51e-9
  let settle_back = 0
  if last_back gt 0
    let settle_back = last_back - 851e-9
  end
  let vddl_settle_ns = max(settle_up, settle_back) * 1e9
  echo "vddl_settle_ns = $&vddl_settle_ns"
end

* supply droop once the search runs
meas tran vddl_low min v(xlog.vddl) from=500n to=650n
meas tran vddl_low_back min v(xlog.vddl) from=1.25u to=1.39u
let vddl_droop_mv = (vsup - min(vddl_low, vddl_low_back)) * 1e3
echo "vddl_droop_mv = $&vddl_droop_mv"

* release two CLK edges after each enable edge
* Taken from the enable edge on, because ENABLE of the routed netlist rises
* for about 0.1 ns while VDD steps up at time zero.
meas tran release_up when v(xlog.enable)=$&half rise=1 from=51n
meas tran release_down when v(xlog.enable)=$&half fall=1 from=600n
meas tran release_back when v(xlog.enable)=$&half rise=1 from=700n

* full code and READY low once the supply is up, both low in power-down
* CMP is tied high, but full code ends no sooner than the fourth
* search-clock edge after a release. The PD pulse cuts the first release
* before its first search-clock edge, and after the second release that
* edge would come at 1.5 us, after the record.
meas tran code_off find code at=40n
meas tran ready_off find ready_high at=40n
meas tran code_wake1 find code at=200n
meas tran code_wake2 find code at=450n
meas tran code_wake3 find code at=600n
meas tran ready_wake max ready_high from=200n to=600n
meas tran code_pulse find code at=800n
meas tran ready_pulse find ready_high at=800n
meas tran code_back1 find code at=950n
meas tran code_back2 find code at=1.2u
meas tran code_back3 find code at=1.39u
meas tran ready_back max ready_high from=950n to=1.39u

let errors = (code_off ne 0) + (ready_off ne 0)
+ + (code_wake1 ne 63) + (code_wake2 ne 63) + (code_wake3 ne 63) + (ready_wake ne 0)
+ + (abs(release_up - 500e-9) gt 50e-9)
+ + (code_pulse ne 0) + (ready_pulse ne 0) + (release_down gt 700e-9)
+ + (code_back1 ne 63) + (code_back2 ne 63) + (code_back3 ne 63) + (ready_back ne 0)
+ + (abs(release_back - 1.25e-6) gt 50e-9)
let wake_errors = errors gt 0
echo "wake_check_failures = $&errors"
echo "wake_errors = $&wake_errors"
.endc
.end
