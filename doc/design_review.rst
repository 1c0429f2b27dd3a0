.. ==============================================================================
.. design_review.rst : review findings on the architecture and their coverage
.. ==============================================================================

Design review
=============

1. Findings on the architecture
-------------------------------

The architecture was reviewed before design work, and the findings below were fixed in
the architecture. Each row names the bench and row of signoff/duiq.toml that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A thick-oxide sense gate trips only at 0.9 V at ss_cold, so quench takes
       1.6 to 2.0 ns
     - high
     - Native sense device (nfet_05v0_nvt) tripping about 0.3 V above the rest
       level
     - quench bench, row quench_time at every corner
   * - 2
     - Quench plus hold-off plus reset pulse exceeds 6.67 ns, so photons at
       150 Mcps are lost
     - high
     - Cycle budget with a 0.7 ns reset pulse
     - function bench, rows function_typical and function_corners; reset bench
       prints reset_pulse_ns
   * - 3
     - One-sided quantisation and a half-counted offset put the hold-off under
       3.6 ns at the slow corners
     - high
     - One signed offset budget and a step of at most 0.08 ns
     - holdoff bench, rows holdoff and holdoff_mismatch; calfront bench, row
       calfront_offset
   * - 4
     - The trim range left out the fixed path, so code 0 was too long for the
       stretch row
     - medium
     - Whole-path budgets at code 0 (ss_hot) and code 127 (ff_cold), and a
       saturated flag
     - range bench, rows holdoff_code0 and holdoff_code127; rate bench, row
       count_rate
   * - 5
     - The running bench clock toggles the shifter and flops, so power passes
       only with the clock stopped
     - medium
     - Kit clock gate (sky130_fd_sc_hd__dlclkp_1) on the 1.8 V side, enabled by
       cal
     - power bench, row power, with the clock running
   * - 6
     - cal crossed unshifted, and the 3.3 V side had no defined power-up state
     - medium
     - cal through duiq_lsup, whose output is low without vdd_logic, and a
       launch flop held idle while cal33 is low
     - holdoff bench (vdd_logic first) and function bench (vdd first)
   * - 7
     - M_R fights M_Q on every reset
     - medium
     - M_Q is turned off from the reset gate, one stage ahead of the three-stage
       M_R driver
     - reset bench, row reset_time; power bench, row power
   * - 8
     - Leakage lifts the resting anode at ff_hot and eats into the sense margin
     - medium
     - Resting anode held within 0.1 V of ground
     - quench bench, row resting_anode
   * - 9
     - Co-simulated calibration runs exceed the CI time
     - medium
     - Benches save only their timing nodes, and every bench's CPU time is
       recorded
     - CPU table of the README, and the CI run time

2. Cases from the second review
-------------------------------

A second review of the architecture raised the following cases. Each was worked
through against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 1
     - duiq_cal's clock either never starts or toggles 20 flops at 250 MHz,
       which the co-simulation does not charge to the power row
     - medium
     - duiq_cal's clock passes through its own kit clock gate, enabled by start
       or cal. Its synchroniser is cleared while start is low, so a later start
       is never missed. With both low the flops see no edge. The front end's
       clk takes this gated clock, so the free-running clock reaches only the
       logic's gate. The routed netlist's idle power is not added yet, because
       the flow is not built
     - power bench (kit cells of the gate at transistor level); routed idle
       power on the pending list
   * - 2
     - The up-shifters may fail to flip at vdd 3.63 V with vdd_logic 1.62 V,
       ss, -20 C
     - medium
     - duiq_lsup's pull-down is sized for that crossing (2.7 times the
       cross-coupled PMOS). Its own bench ran there once, outside CI, with a
       rise of 0.53 ns and a fall of 0.46 ns. Calibration at that crossing is
       not run yet
     - shifters bench (outside CI); calibration at the crossing on the pending
       list
   * - 3
     - A final compare at the same period cannot find the nearer code, and a
       late-resolving sample can split the code
     - high
     - The centring compare is dropped, so the quantisation is one full step
       and the budget is 0.26 ns. One capture flop in duiq_cal reads early a
       full cycle after the sample edge and alone steers the code
     - holdoff bench, row holdoff; Icarus testbench tests/cases/tb_duiq_cal.sv
   * - 4
     - The hold-off drifts when temperature or supply change after calibration
     - medium
     - start can be asserted again at any time and runs a new search. The drift
       at a fixed code over temperature is not measured yet
     - on the pending list

3. Findings on the first circuit
--------------------------------

The first circuit was reviewed against the architecture after its landing.
Each finding below names the bench and row of signoff/duiq.toml (or the record
or list item) that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 1
     - A 1.69 ns reset pulse at ss_hot delays each photon that lands in it, and
       the fifth of eight photons at 150 Mcps is lost
     - high
     - Kill latch inside duiq_core, set by rst and cleared by dly falling; the
       pulse is 0.655 ns at ss_hot and 0.371 ns at ff_cold on the extracted
       core
     - function bench, row function_corners; reset bench, rows reset_pulse and
       reset_margin; phase bench, row phase_errors
   * - 2
     - A short pulse releases M_Q while the anode is still near the sense trip,
       so the loop latches again and the pixel free-runs
     - high
     - M_Q's gate stack and the sense footer take foot_en, which rises only
       after rst has fallen and the Schmitt has seen the anode low; the sense
       stage is re-armed while foot_en is low
     - phase bench (photon at rst falling and after re-arm), row phase_errors;
       function bench, row function_corners
   * - 3
     - A one-shot active in calibration clears every kept trial, and the code
       ends at 0
     - high
     - cal33 holds the kill latch clear, so rst lasts until launch returns
     - holdoff bench, rows holdoff and holdoff_mismatch at every corner
   * - 4
     - Quench of 1.48 ns at ss_hot on the schematic leaves no room for wiring
     - high
     - Skewed sense inverter, wider native device, lower Schmitt threshold
       (2.30 V at ss_hot, latch-off level 2.19 V), 12 um footer; 1.483 ns at
       ss_hot on the extracted core, so the 1.2 ns schematic budget is open
     - quench bench, row quench_time; extracted core row core_quench of
       signoff/duiq_core.toml; quench_budget on signoff/pending
   * - 5
     - cal changing within an event cuts a count pulse short or adds one
     - medium
     - cal33 reaches the count gate through a latch that is open only while
       sch is high
     - phase bench (cal entry cases), row phase_errors; record
       doc/records/shifters.rst
   * - 6
     - The SPAD bench model stays part latched below the latch current and
       gives an extra count
     - medium
     - Bistable state that grows above the latch current and decays below it
     - tests/test_spad.py (triggers on the latch-off edge); phase bench
   * - 7
     - The static-code fixture sets wrong bits, because ngspice pastes braced
       text into a B source without parentheses
     - medium
     - Each bit is a plain parameter; codes 85 and 42 are read back through
       the up-shifters
     - readback bench, row readback_errors at every corner
   * - 8
     - The hold-off drifts with temperature and supply after calibration
     - medium
     - start can be asserted again; the drift is not measured yet
     - holdoff_drift on signoff/pending
   * - 9
     - Power had 2 % margin
     - medium
     - The power bench prints idle_ua and energy_pj; 199.2 uW at tt with the
       extracted core, against the 180 uW aim
     - power bench, row power; power_aim on signoff/pending

4. Findings on the drawn core, the model and the logic
------------------------------------------------------

The landed design was reviewed again by reading the netlists, the layout
script and its GDS, the RTL, the model, the benches and the flow script, with
the logic bench and a few Icarus cases run. The following table gives each
finding. Rows that stay open name their item on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 1
     - start raised again during a search is lost, because the start edge is
       acted on only in IDLE
     - high
     - A request seen during a search is kept as pending and served at the
       next trial boundary (the capture edge of a trial, the last one
       included), where the search starts again from bit 6
     - logic bench, row logic_bench (restart cases at every trial phase)
   * - 2
     - Moving every register of duiq_cal to one edge races the front end's
       launch flop (rising) or leaves the sample flop a few tenths of a ns
       (falling)
     - high
     - Every register but launch_en is on the rising edge, and launch_en
       is set on the falling edge from the state, so the launch flop never
       samples it as it changes and a trial keeps three cycles. early goes
       into the trim register a full cycle after the sample edge (section 6)
     - flow bench, rows flow_setup_slack and flow_hold_slack; logic bench
   * - 3
     - After rst_n during a trial the model keeps rst high and launch low, so
       a later photon is not counted
     - medium
     - cal33 falling forces the model's launch high and early low and ends a
       reset under way, as cal_b does in duiq_calfront and duiq_core
     - logic bench, case rst_n during a trial then a photon
   * - 4
     - The model calibrates to code 25 at tt where the transistors give 27,
       because its offset comes from a replica rst net
     - medium
     - The offset is measured on the pixel in calibration mode, with its own
       rst net, on each side of the transistors' calibrated code, and the
       model is fitted to it. At tt it is -0.132 ns, and both codes are 27
     - model bench, row model_code
   * - 5
     - Checks that cannot fail: the flow's search result is not compared, the
       SPEF is read before the SDC, the idle power is leakage by construction,
       the logic bench counts its own launches and reads old trials, the reset
       test passes without a search
     - medium
     - The flow compares the routed netlist's code with the RTL's, reads the
       SPEF after the SDC, with the worst RC at the slow view and the best at
       the fast one, and names its idle figure leakage. The logic bench
       counts launches at the front end, reads the answering search's trials
       and takes the expected code from the placed hold-off. The reset test
       requires done, seven launches and a code
     - flow, logic and reset benches; planted fault cal_saturated_reset
   * - 6
     - No guard ring between M_Q and M_R, which face each other as a
       parasitic thyristor driven from the anode
     - high
     - Open: a closed n-tap ring inside M_Q's well and a p-tap ring around M_R
     - core_guard_rings on signoff/pending
   * - 7
     - The anode current leaves M_Q and M_R through one via each
     - high
     - Open: every drain contact kept, via arrays and wider straps sized from
       the average and RMS current
     - core_anode_current on signoff/pending
   * - 8
     - M_Q's and M_R's gates are fed through about 550 and 430 ohm of local
       interconnect, which a capacitance-only extraction does not show
     - medium
     - Open: a metal strap at every gate finger
     - core_gate_straps on signoff/pending
   * - 9
     - The layout script places and routes by search, and the reset's end
       relies on its wiring
     - high
     - The reset's end is set by XMKIP at l = 0.6, a device of the
       schematic: with the schematic alone the reset margin is at least
       0.05 ns at every corner and no corner free-runs. Open: tracks and
       risers from explicit tables
     - make schematic-corners (doc/records/schematic_corners.rst); rows
       reset_margin and reset_margin_mismatch; core_layout_tables on
       signoff/pending
   * - 10
     - Quench and power have no margin, and sizing alone is exhausted
     - high
     - M_Q's gate is pulled down by two devices in series (senseh and
       foot_en), and the sense load has a ninth of its gate area. The quench
       at ss_hot is 1.436 ns (1.483 ns before) and the power at tt 197.1 uW
       (199.3 uW before). Open: the 1.35 ns aim
     - doc/budget.rst (time, energy and ledger); rows quench_margin and
       quench_mismatch on signoff/pending; power_aim on signoff/pending
   * - 11
     - Calibration at ss_hot ends at code 1
     - medium
     - Open: a shorter fixed hold-off path
     - holdoff_code0 and calibrated_code_range on signoff/pending
   * - 12
     - CI takes 39 minutes, 20 of them in the power bench
     - medium
     - The routed netlist's idle current comes from a 30 ns deck of its own,
       run beside the pixel deck, and the power bench adds the two
     - CI run time in the README, section 5

5. Findings on the revised architecture
---------------------------------------

The architecture revised after section 4 was read once more against the
netlists, the RTL and the pending list. The following table gives each
finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 1
     - A reset ended on the anode's level makes the pulse at least 1.11 ns at
       ss_hot and the back-to-back cycle longer than the 150 Mcps period
     - high
     - The timed kill loop stays, its length set by XMKIP at l = 0.6. Open:
       the cycle, which counts the loop armed only once foot_en enables the
       footer and M_Q, after rst has fallen and the Schmitt has seen the
       anode low, is over 6.45 ns at ss_hot
     - make schematic-corners; row back_to_back_cycle on signoff/pending
   * - 2
     - A lower sense trip meets the resting anode's spread and relatches the
       loop
     - high
     - The DC trip is unchanged: the new sense load carries its old current
       within 3 % at every corner. The quench bench's trip, taken where sns
       has switched, is lower by about 0.05 V because sns now falls faster
     - quench bench figures sense_trip_v and trip_distance_v at every
       corner
   * - 3
     - The layout repairs and a higher Schmitt threshold add quench time that
       nothing pays for
     - high
     - The quench ledger at ss_hot is in doc/budget.rst. The Schmitt
       threshold was left where it was, and its margin over the latch-off
       level is at least eight sigma of its mismatch at every corner and
       crossing
     - doc/budget.rst section 6; make mismatch-record
       (doc/records/mismatch.rst); row schmitt_margin
   * - 4
     - A short start during a search is cleared from the synchroniser, and a
       request left at the last trial finds the clock gate closed
     - high
     - The synchroniser is cleared by rst_n alone. duiq_cal's busy output (cal,
       a pending request, or a start still in the synchroniser) enables the
       clock gate with start, so the synchroniser drains before the clock
       stops, and a request is served at every trial boundary, the last one
       included
     - logic bench, short-start cases at every phase and at the end of a
       search
   * - 5
     - The native sense device conducts at the resting anode, 11.98 uA from
       3.3 V at ff_hot
     - medium
     - Open: three attempts on the native sense device (doc/failures.rst
       11.9) either leave the idle current over 2 uA at ff_hot or move the
       trip
     - rows idle_core, idle_vdd and idle_vdd_logic; make mismatch-record
       (sns_trip_distance_v at ff_hot)
   * - 6
     - A photon just after the dead time waits for arm, so its quench is
       2.04 ns at ss_hot
     - high
     - foot_en enables the footer and M_Q once rst falls. Open: 1.75 ns at
       ss_hot, 1.56 ns at ss_cold
     - rows quench_after_dead_time and train_quench
   * - 7
     - The power bench took the kit's clock gate from a netlist without
       junctions or wiring; extracted, the power is 200.79 uW at tt
     - medium
     - The kit's 1.8 V cells are extracted from their layouts. Open: three
       attempts on the energy of a count
     - rows power and idle_vdd_logic on signoff/pending
   * - 8
     - An avalanche while the supplies ramp leaves the kill latch set with the
       anode high, and no photon is counted until cal
     - medium
     - A calibration is required after power-up (README section 4,
       datasheet section 5)
     - none: not simulated here

6. Clock edges of duiq_cal
--------------------------

Every register of duiq_cal but launch_en is on the rising edge, and launch_en
is on the falling edge. The front end launches and samples on rising edges,
so launch_en is set half a period before the launch flop reads it and never
changes on that edge, and a trial keeps three cycles. cal and trim change on
a rising edge, but the launch and sample flops then read the level that cal33
forces on them, and trim only sets the hold-off line's current, a full cycle
before the next launch. early leaves the sample flop on a rising edge and is
read by the trim register on the next one, through a single select between
two results computed from registered values. A slow-resolving sample flop
thus has most of a cycle to settle. The one half-cycle path left runs from
the state to launch_en and holds one gate.

The first fix kept the search registers on the falling edge, with the
synchroniser and a capture flop on the rising edge and the capture flop only
selecting between precomputed results. At the slow view the select alone
missed its half period by 0.6 ns, and busy, decoded from falling-edge
registers, missed the clock gate's setup by 2.7 ns.
