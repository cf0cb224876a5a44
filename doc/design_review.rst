=====================================
Aurvex design review findings
=====================================

1 Scope
=======

The plan was reviewed before design work by working concrete cases through
it by hand and with small calculations. No circuit was simulated in the
review. A second reading of the plan added findings 9 to 11. The switched
logic supply, the rebuilt detector offset path, the run budget and the drawn
core were reviewed again in the same way, with short ngspice runs of single
kit cells and devices, and added findings 12 to 15. The run cost, the
search range, the drawn detector and comparator and the modes were reviewed
a third time, with small ngspice circuits (tanks, the board model), copies
of the FSM bench and copies of the layout script with the rule script, and
added findings 16 to 20. The stronger core, the search from the threshold
and the calibrate run were reviewed a fourth time, with the negres deck at
ss_hot over twelve amplifier sizes and six cascode variants, 3.5 us
enable-edge runs of the core, detector and comparator at five corners, and a
copy of the envelope model with the landed and the planned FSM. No whole
circuit was run in that review, which added findings 21 to 23. The
calibrate waveforms of a clean-clone run, the modes, the squarer for jitter,
the analog top and the change to XOUT's rest level were reviewed a fifth
time, by hand arithmetic and nine short schematic transients of the cascoded
core with the board and the Q 400 crystal, and added findings 24 to 34. Each
finding is listed below with the test or run that now covers it. Findings
20 and 25 to 30 are not covered yet, and the second part of finding 17
waits for the drawn detector.

2 Findings
==========

The table gives each failing case, its severity, the fix taken and the
coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A uniform wait of N cycles per bit leaves about a quarter of each
       amplitude step unsettled. After the large full-code swing the bit-4
       trial reads high and the search freezes near code 15, at 0.27 to
       0.36 V peak-to-peak.
     - high
     - Waits tapered by bit (full code 1.5 N, bit 5 0.5 N, bit 4 2 N, bit 3
       1.5 N, bits 2 and 1 N, bit 0 0.5 N). The freeze stays at 8 N plus the
       synchroniser.
     - ``fsm_bench`` (landings at the crystal's tau0 for every target at
       WAIT 1 to 3 and nine at WAIT 9, amplitude steps through the
       threshold in both orders, WAIT 15); ``calibrate`` and
       ``model`` at every corner; ``make model-records`` (WAIT 1 to 12).
   * - 2
     - The DAC fixes the average current, so the DC level of XIN falls by
       0.16 to 0.44 V with amplitude. A DC-coupled replica follower runs
       out of headroom and the code stays at 63 with 109 uW of drive.
     - high
     - The detector is AC-coupled through cmim and biased through rhigh at
       V_B, so both followers sit near 0.23 V at every amplitude.
     - ``detector_threshold`` (core-driven at code 32, every corner);
       ``calibrate`` prints the frozen code.
   * - 3
     - Bond wire, trace and pad with Cgd form loops near 1.7 and 3.5 GHz
       that need only 1.5 to 9.4 mS, well below the full-code gm.
     - high
     - An rppd gate stopper of about 150 ohm between XIN and the amplifier
       gate.
     - ``spurious`` at every corner; ``negres`` swept to 5 GHz.
   * - 4
     - With the FSM clock gated by PD, the enable synchroniser never sees
       PD. A second enable restarts at the frozen code with READY high, and
       a PD pulse inside a trial corrupts the code.
     - medium
     - RESET_N low or PD high resets the FSM asynchronously. The release
       passes a two-flop synchroniser on the free-running CLK, whose output
       enables the clock gate.
     - ``make test-rtl`` (two enables, PD pulse inside a trial, reset in
       mid-search, reset with PD in both orders).
   * - 5
     - Forcing the squarer input in power-down puts the supply across its
       rhigh self-bias resistor, about 2 uA at the fast, hot corner.
     - high
     - The self-biased stage is a NOR with PD and BYPASS, so its output and
       input both sit at VSS in power-down.
     - ``powerdown`` at ff_cold and 85 C.
   * - 6
     - The stock flow fills the FSM block with decap cells, which leak about
       1.9 uA by gate tunnelling at 1.32 V.
     - high
     - The flow places fill cells only, and ``powerdown`` simulates the
       routed netlist.
     - ``fsm_flow`` (fails on any decap cell); ``powerdown`` at ff_cold and
       85 C on the routed netlists, fill included.
   * - 7
     - The whole-circuit transient could exceed the default 30-minute run
       limit.
     - medium
     - ``calibrate`` has a 60-minute limit and runs once per corner. Faults
       aim at short benches.
     - Bench wall times of the CI run in ``doc/bench_times.rst``.
   * - 8
     - With a 10 uA unit the calibrated codes lie at 11 to 20, not 16 to
       28, and one code moves XIN by about 0.04 V.
     - medium
     - The window budget uses codes 10 to 22 and the envelope sweep.
     - ``calibrate`` prints the frozen code at every corner.
   * - 9
     - Leaving bypass did not restart the search. A code searched while the
       amplifier and detector were off stayed frozen at 0 or 63 with READY
       high.
     - high
     - BYPASS high also resets the FSM asynchronously, and READY takes its
       bypass term outside the reset state. Leaving bypass restarts from
       full code with READY low.
     - ``make test-rtl`` (bypass entered and left).
   * - 10
     - At Q 50,000 the code-32 trial can be judged before the crystal has
       started, which freezes code 32 or more with XIN too high.
     - high
     - The FSM stays at full code for at least 1.5 N and until the
       comparator reads above the threshold, with READY low.
     - ``make test-rtl`` (slow start); ``q50k_calibrated_amplitude``
       (``model_q50k``, WAIT 9, at every corner).
   * - 11
     - An AC-coupled squarer can not hold a stopped or slow tester clock in
       bypass. Its input returns to the trip point within microseconds and
       CLK_OUT floats between the rails.
     - medium
     - In bypass the self-biased stage is disabled and a DC-coupled gate
       from XIN drives the sizing chain.
     - ``bypass`` (clock stopped low and high for 100 us each).
   * - 12
     - A row that holds each of ten samples inside 0.47 to 0.67 V does not
       protect the swing row. A sample at 0.47 V calibrates toward 0.36 to
       0.40 V at ss_cold, one at 0.67 V toward 0.69 to 0.72 V at ff_cold,
       and at a 35 mV sigma ten samples pass nine times in ten.
     - high
     - The typical threshold must lie in 0.51 to 0.65 V over mismatch,
       judged with the 3sigma statistic on ten fixed-seed samples. The
       offset current now flows in the offset resistor through no mirror.
     - ``detector_threshold_mismatch`` (``detector_threshold_single``, ten
       samples at tt, 3sigma).
   * - 13
     - With the offset resistor returning into the replica's source, the
       replica current is the sink less the offset current. At 2 uA each 1%
       of copy error is about 8 mV at XIN. Raising it in the same device
       adds about 54 mV of PTAT VGS.
     - medium
     - The replica runs at 8 uA or more and is widened by the same ratio.
     - ``detector_threshold_mismatch``; ``detector_threshold`` at every
       corner.
   * - 14
     - Two ten-sample mismatch rows, four model transistor runs, a model
       fault and a wake-up bench bring the benches from 218 to about 330
       CPU-minutes, 41 minutes on eight cores.
     - medium
     - A budget of 200 CPU-minutes, bench by bench. Single-code threshold
       deck for mismatch, tester clock in short bursts in ``bypass``.
     - ``doc/bench_times.rst`` from the clean-clone CI run.
   * - 15
     - The always-on part needs isolation gates, two flip-flops and a reset
       gate. A reset flip-flop leaks 22 nA at ff, 1.32 V and 85 C but 72 nA
       with CLK running, about 190 nA against a 50 nA budget.
     - medium
     - PD also gates the clock of the always-on flip-flops. Budget 0.1 uA
       always-on, 0.30 uA in all.
     - ``powerdown_current`` at ff_cold, 85 C, on the kit-cell netlist with
       the header; ``wakeup`` at every corner; ``make test-rtl``.
   * - 16
     - The ``spurious`` bench integrated by second-order Gear at a 0.05 ns
       cap, whose numerical Q is about 21 at 1.71 GHz and 5 at 3.44 GHz. A
       package mode with a net Q between about -20 and zero read as
       decaying, so the stability row could not fail.
     - high
     - The bench integrates by the trapezoidal method and reads XIN from 3
       to 4 us. A planted fault enters the gate stopper 16 um wide (37
       instead of 147 ohm) in schematic and layout. It oscillated at every
       corner on the new bench and read the clean figures on the old one.
       On the cascoded core every package mode is damped with that
       stopper, so the fault is no longer caught and stands as a listed
       miss in ``signoff/pending``.
     - ``stability`` at every corner; Aurvex design failures and fixes,
       sections 5.2 to 5.4 and 5.6 (AC search of the modes on the
       cascoded core).
   * - 17
     - Without the enable NAND in the bit drivers the logic rows of the
       core are shorter, and the planted fault that drew the logic NMOS row
       without ties gave no LU.b violation. Once the detector is drawn,
       faults that patch its schematic reach no run.
     - high
     - The layout fault now draws the NMOS-row substrate ties without
       their pSD implant (21 violations). Each fault is run on the layout
       as it stands. The detector faults move to what is simulated once the
       detector is drawn.
     - ``logic_row_ties`` fault of ``signoff/core.toml``; every
       ``[[fault]]`` of ``signoff/aurvex.toml`` in the clean-clone run.
   * - 18
     - Fewer bit-driver devices, a shorter wake-up record and cheaper fault
       reruns bring 381 CPU-minutes only to about 290, past CI's two hours
       on two cores, and in a small board-model circuit the trapezoidal
       method took twice the time points of Gear.
     - high
     - One budget of 190 CPU-minutes. Startup at reltol 1e-3, the corner
       threshold row from the single-code deck, a shorter wake-up record and
       model comparison, the longest benches first, and time points counted
       before a bench changes its integration method.
     - ``doc/bench_times.rst`` from the clean-clone run, with the critical
       path; Aurvex design failures and fixes, sections 2.14 to 2.17 and 5.2.
   * - 19
     - The FSM bench modelled the envelope with 400 ns and 1000 ns time
       constants, 5 to 13 times faster than the crystal's 5.2 us, and
       checked the exact code. In a copy of the bench at 5.2 us every
       target from 32 to 48 froze at 31 at WAIT 2 and targets 8, 16 and 20
       landed one code low, so the bench passed a search that the crystal
       never sees.
     - medium
     - The bench takes the envelope at tau0 (Q 400, and Q 50,000 at WAIT
       9), the settled swing per code from the model's transistor drive
       table, and the threshold through an extra comparator offset. Every
       target from 1 to 62 runs at WAIT 1, 2 and 3 and is judged in volts
       against the -0.085 to +0.03 V landing window, and each miss stays
       in as a listed case. The fast envelopes check sequencing only.
     - ``fsm_bench`` (``fsm_landing_misses``, open with 36 of 195
       landings outside the window); Aurvex design failures and fixes,
       sections 4.12 and 4.13.
   * - 21
     - The full-scale current was to rise as far as a peak-drive row
       allowed, but the peak-drive row stopped at the freeze and the
       locked drive row reads only the last microsecond of the record.
       With RESET_N held low and PD low the search sat in reset at code 63
       while the core ran, so the crystal settled at full code, about
       1.2 V peak-to-peak and 108 uW at tt, over its 100 uW rating for as
       long as the reset was held.
     - high
     - While RESET_N is low with PD low the always-on part holds CODE[4:0]
       low, so the core runs at code 32. The peak drive is taken from the
       enable edge to the end of the calibrate record. The full-scale
       current is set by the larger of the search's peak and the
       held-reset drive.
     - ``search_peak_drive`` (``calibrate`` at every corner, over the whole
       record); ``held_reset_drive`` (``held_reset`` at ss_cold and
       ff_cold, the corners of the largest drive, with the logic itself
       holding code 32); the held-reset case of ``fsm_bench``.
   * - 22
     - Width and channel length do not reach 500 ohm. On the negres deck
       at ss_hot, amplifiers 640 to 2134 um wide and 0.3 to 1 um long give
       377 to 428 ohm against 416 ohm. g_o stays at 0.05 to 0.07 of gm,
       and the extra Cgd sits across XIN and XOUT like C0. A cascode gives
       488 to 536 ohm, but XOUT rests at the main VGS, 0.33 to 0.41 V at
       the corners and 0.20 to 0.24 V at the ff, 1.08 V, 85 C crossing, so
       a fixed 0.6 V cascode bias leaves 14 mV there.
     - medium
     - A cascoded amplifier on a 960 um main device at 0.3 um with a
       480 um cascode. The cascode gate comes from a replica of the
       cascode finger on 0.2 V of rppd, so the main device keeps 0.17 to
       0.23 V of drain, and about 4 uA drawn from XIN through the feedback
       resistor lifts XOUT 0.13 to 0.30 V above XIN. g_o falls to 0.008 to
       0.016 of gm. Full-scale current unchanged.
     - ``negative_resistance_stretch`` at every corner and ``negres`` at
       the crossings (the bench prints the rest levels and g_o);
       ``dac_headroom`` and the rest of ``calibrate`` at every corner;
       ``calibrate`` at the ff, 1.08 V, 85 C crossing, outside CI; the
       ``cascode_bias_resistor`` fault on ``negative_resistance``.
   * - 23
     - The claim that ending the full-code phase at the first trip gives
       heavier loads freeze margin, and that a crystal that never trips
       freezes by a timeout, was wrong. The freeze is the first trip plus
       6.5 N either way, and the FSM has no timeout. The comparator reads
       a false high after the enable edge that ends 0.55 to 0.94 us after
       PD falls, so a first trip judged on one synchronised sample keeps
       80 ns of margin at ss_cold.
     - medium
     - The claim is dropped. The full-code phase ends on two synchronised
       comparator samples in a row, which come at least 1.0 and 1.5 us
       after PD falls with CLK at 2 MHz. A crystal that never trips holds
       full code with READY low, as the datasheet states.
     - ``fsm_bench`` cases for an early trip after enable, a slow start, no
       start at WAIT 9 and RESET_N held low for 200 us;
       ``first_trip_margin`` (``startup`` at every corner).
   * - 24
     - At the calibrated code XOUT reached VSS on every cycle at every
       corner, so the swing was set by XOUT's rest level, the main VGS plus
       a lift that collapses under swing, and not by the DAC current. A part
       calibrated at ff_cold read 0.400 V at ff, 1.08 V, 85 C.
     - high
     - Below code 32 a servo holds XOUT's average near 0.52 VDD through a
       sink from XIN whose gate rides on XIN through a cmim, biased by an
       error amplifier on half of XOUT (design failures and fixes, 1.14 and
       1.20).
     - ``xout_floor`` (``calibrate`` at every corner, lowest XOUT over the
       settled record, at least 0.3 V); ``calibrate`` at the ff, 1.08 V,
       85 C crossing and ``make drift`` at every corner, outside CI.
   * - 31
     - Out of the rail XIN averages VSS or below at the ff, 1.08 V, 85 C
       crossing, so a lift sink gated at a fixed level delivers current into
       XIN, a loop through it turns to positive feedback, and the
       power-down clamp conducts backwards.
     - high
     - The sink's gate follows XIN's swing, so its forward drive at XIN's
       crests always exceeds its backward drive at the troughs, and the net
       current stays forward with the loop's sign kept. The clamp is a
       thick-oxide device. Shown on XIN's waveform at the crossing before
       the redraw (design failures and fixes, 1.14).
     - ``xout_floor`` at every corner; ``calibrate`` at the crossing,
       outside CI; ``servo_ripple`` (``servo`` at every corner) with the
       ``servo_loop_capacitor`` fault.
   * - 32
     - Out of the rail, full code and the code-32 trial would drive the
       crystal past 100 uW at ff_cold, where the rail had bounded them.
     - high
     - The servo runs only below code 32. Through full code, the code-32
       trial and held reset its sink's source switch is open and the fixed
       lift of the earlier core stays, so XOUT keeps its earlier level there
       and the rail still bounds the drive.
     - ``search_peak_drive`` (``calibrate`` at every corner) and
       ``held_reset_drive`` (``held_reset`` at ss_cold and ff_cold).
   * - 33
     - XOUT's trough lies 0.50 XIN's peak-to-peak under its average and its
       crest 0.41 above, so at 1.08 V the 0.69 V landings of the slow corners
       need nearly the whole window that the cascode and the DAC leave.
     - medium
     - XOUT's average is set near 0.52 VDD, near the middle of the window at
       1.08 V, and the floor row's limit is the cascode's knee of 0.3 V. A
       0.69 V landing does not fit that window, which is stated (design
       failures and fixes, 1.14 and 1.18).
     - ``xout_floor`` and ``dac_headroom`` (``calibrate`` at every corner).
   * - 34
     - The DAC current is not held against VDD less XOUT, so the swing
       still drifts after the freeze.
     - low
     - The remaining drift is stated at every corner. The re-search on
       demand stays its remedy.
     - ``make drift`` at every corner, outside CI, in the datasheet's
       section 9.
   * - 35
     - At ff, 1.08 V, 85 C a smaller swing made the servo's sink draw more,
       and the servo rang after the freeze.
     - low
     - Loop zero, 1.5 pF coupling, target 0.52 VDD (design failures and
       fixes, 1.20).
     - ``servo_ripple_crossing`` (``servo`` there at code 29).
