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

* ---------------------------------------------------------------------------
* Pins
* ---------------------------------------------------------------------------
* PD falls at 0.6 us while CLK is high, so the first release edge is at 1.0 us
* and the release at 1.5 us. The pulse from 1.85 to 2.05 us is shorter than
* one CLK period and again ends while CLK is high, so the release returns at
* 3.0 us.
Vdd   vdd    0     {vdd}
* The pins are driven straight by their sources. With 200 ohm drivers on the
* routed netlists the runs stopped with a time step too small at the release
* edge, at node PD and, with PD driven straight, at node BYP (see the design
* notes). CLK keeps its 1 ns edges.
Vpd   pd     0     pwl(0 {vdd} 0.6u {vdd} 0.602u 0 1.85u 0 1.852u {vdd} 2.05u {vdd} 2.052u 0)
Vbyp  byp    0     0
Vrst  rstn   0     {vdd}
Vclk  clk    0     pulse(0 {vdd} 0 1n 1n 249n 500n)
Vcmp  cmp    0     {vdd}
Vw3   wait3  0     0
Vw2   wait2  0     0
Vw1   wait1  0     0
Vw0   wait0  0     0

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
* The largest step is 0.2 ns: on the routed netlists the runs stopped with a
* time step too small at a CLK or PD edge at ss_cold with 1 ns, and at tt
* and ss_cold with 0.5 ns (see the design notes).
tran 1n 3.3u 0 0.2n uic

* code and READY as numbers
meas tran vsup find v(vdd) at=0.5u
let half = vsup / 2
let code = 32 * (v(code5) gt half) + 16 * (v(code4) gt half) + 8 * (v(code3) gt half)
+ + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
let ready_high = v(ready) gt half

* supply settling after each enable edge
* Taken as the last time VDDL is more than 20 mV under VDD, because in the
* short pulse at -40 C it may never fall that far.
let settled = vsup - 0.02
let low_up = (time gt 0.601e-6) * (time lt 1.5e-6) * (v(xlog.vddl) lt settled)
let low_back = (time gt 2.051e-6) * (time lt 2.9e-6) * (v(xlog.vddl) lt settled)
let last_up = vecmax(low_up * time)
let last_back = vecmax(low_back * time)
if last_up eq 0
  echo "wakeup: VDDL never below VDD less 20 mV after the long power-down"
else
  let settle_up = last_up - 0.601e-6
  let settle_back = 0
  if last_back gt 0
    let settle_back = last_back - 2.051e-6
  end
  let vddl_settle_ns = max(settle_up, settle_back) * 1e9
  echo "vddl_settle_ns = $&vddl_settle_ns"
end

* supply droop once the search runs
meas tran vddl_low min v(xlog.vddl) from=1.5u to=1.85u
meas tran vddl_low_back min v(xlog.vddl) from=3.0u to=3.25u
let vddl_droop_mv = (vsup - min(vddl_low, vddl_low_back)) * 1e3
echo "vddl_droop_mv = $&vddl_droop_mv"

* release two CLK edges after each enable edge
* Taken from the enable edge on, because ENABLE of the routed netlist rises
* for about 0.1 ns while VDD steps up at time zero.
meas tran release_up when v(xlog.enable)=$&half rise=1 from=0.601u
meas tran release_down when v(xlog.enable)=$&half fall=1 from=1.8u
meas tran release_back when v(xlog.enable)=$&half rise=1 from=1.9u

* full code and READY low once the supply is up, both low in power-down
meas tran code_off find code at=0.55u
meas tran ready_off find ready_high at=0.55u
meas tran code_wake1 find code at=0.9u
meas tran code_wake2 find code at=1.45u
meas tran code_wake3 find code at=1.8u
meas tran ready_wake max ready_high from=0.9u to=1.8u
meas tran code_pulse find code at=2.0u
meas tran ready_pulse find ready_high at=2.0u
meas tran code_back1 find code at=2.3u
meas tran code_back2 find code at=2.95u
meas tran code_back3 find code at=3.25u
meas tran ready_back max ready_high from=2.3u to=3.25u

let errors = (code_off ne 0) + (ready_off ne 0)
+ + (code_wake1 ne 63) + (code_wake2 ne 63) + (code_wake3 ne 63) + (ready_wake ne 0)
+ + (abs(release_up - 1.5e-6) gt 50e-9)
+ + (code_pulse ne 0) + (ready_pulse ne 0) + (release_down gt 1.9e-6)
+ + (code_back1 ne 63) + (code_back2 ne 63) + (code_back3 ne 63) + (ready_back ne 0)
+ + (abs(release_back - 3.0e-6) gt 50e-9)
let wake_errors = errors gt 0
echo "wake_check_failures = $&errors"
echo "wake_errors = $&wake_errors"
.endc
.end
