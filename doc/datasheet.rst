duiq active quench and recharge front end
=========================================

1. Description
--------------

duiq is the active quench and recharge front end of one SPAD pixel for a SKY130
photon-counting image sensor. A low-threshold sense stage sees the avalanche
lift the anode, a positive-feedback loop pulls the anode to the 3.3 V rail, a
Schmitt trigger waits until the avalanche is quenched, a trimmed
current-starved delay sets the hold-off, and a reset transistor returns the
anode to ground. At start-up a successive-approximation search (duiq_cal, in
SystemVerilog) trims the hold-off to one period of a 250 MHz clock (4.0 ns), so
the hold-off follows the clock and not the process. The quench, Schmitt and
reset core is drawn, and every figure of the front end below is taken with that
core extracted from its layout (capacitance only) and the other blocks from
their schematics.

::

                 SPAD (bench model)
                   | anode
   +---------------+--------------------------------------------------+
   | duiq_core (drawn): sense, M_S/M_T, M_Q, Schmitt, reset gate,     |
   |   kill latch, three-stage driver, M_R                            |
   +------|sch--------^sch_int--------^dly---------|rst-----------------+
   +------v---------------+--------+  +-+-------------+   +------------+
   | duiq_calfront: mux,  |        |->| duiq_holdoff  |   | duiq_output|--> count
   | launch and sample    |        |  | 7-bit trim    |   +------------+
   +--^clk33--^launch_en33-|early33-+  +--^trim33[6:0]-+
      duiq_lsup x10                     duiq_lsdown x2
   +--+-------------------------------+-------------------------------+
   | kit clock gate (dlclkp)           | duiq_cal (SystemVerilog, 1.8 V)|
   +-----------------------------------+-------------------------------+

2. Pins
-------

The following table lists the pins of the front end (design/duiq_frontend.spice).

==============  =========  =======  ===========================================================
pin             direction  supply   function
==============  =========  =======  ===========================================================
anode           inout      3.3 V    SPAD anode
clk             in         1.8 V    250 MHz calibration clock, gated inside by cal
cal             in         1.8 V    calibration mode, from duiq_cal
launch_en       in         1.8 V    launch request of one trial, from duiq_cal
trim0 to trim6  in         1.8 V    hold-off trim code, from duiq_cal
early           out        1.8 V    sample of the reset node, to duiq_cal
count           out        1.8 V    one pulse per avalanche, low while cal is high
vdd             supply              3.3 V
vdd_logic       supply              1.8 V
vss             supply              ground
==============  =========  =======  ===========================================================

The following table lists the pins of duiq_cal (rtl/duiq_cal.sv).

=========  =========  ================================================================
pin        direction  function
=========  =========  ================================================================
clk        in         250 MHz clock after the kit clock gate, enabled by start or busy
rst_n      in         asynchronous reset, active low
start      in         asynchronous request of a calibration, at least two periods high
early      in         from the front end
cal        out        high during the search
launch_en  out        launch request of one trial, from a falling-edge register
trim[6:0]  out        trim code
done       out        set when the search has ended
saturated  out        set when the code ends at 0 or 127
busy       out        enable of the clock gate, with start
=========  =========  ================================================================

3. Operating conditions
-----------------------

The following table gives the conditions over which every row of section 4 is
judged.

================================  ==========  ==========  ==========
parameter                         min         typical     max
================================  ==========  ==========  ==========
vdd (V)                           2.97        3.3         3.63
vdd_logic (V)                     1.62        1.8         1.98
temperature (C)                   -20         27          85
calibration clock (MHz)                       250
SPAD excess bias (V)                          2.5
SPAD breakdown resistance (kOhm)              3.07
SPAD latch current (uA)                       100
SPAD stray capacitance (pF)                   0.783
================================  ==========  ==========  ==========

The corners are tt (3.3 V, 1.8 V, 27 C), ss_cold and ss_hot (2.97 V, 1.62 V,
-20 and 85 C, resistors and capacitors high), and ff_cold and ff_hot (3.63 V,
1.98 V, -20 and 85 C, resistors and capacitors low).

4. Electrical characteristics
-----------------------------

The following table gives every row of the specification with its limit and its
figure at each corner, from ``signoff run signoff/duiq.toml`` in the .ci/run of
commit 62ce169 on a clean clone. The front end figures are taken with duiq_core
extracted from its layout (marked extracted), the model row from the model
bench, the logic rows from Icarus and the flow rows from the routed netlist.

==========================  ============  ======  =======  ======  =======  ======  =========
row                         limit         tt      ss_cold  ss_hot  ff_cold  ff_hot  source
==========================  ============  ======  =======  ======  =======  ======  =========
quench time (ns)            at most 1.5   1.281   1.396    1.436   1.151    1.160   extracted
avalanche at reset (uA)     at most 10    0       0        0       0        0       extracted
reset time (ns)             at most 1.0   0.345   0.354    0.449   0.281    0.352   extracted
hold-off (ns)               3.6 to 4.4    4.105   4.029    4.091   4.099    4.137   extracted
count rate (Mcps)           at least 150  233.1   206.9    176.2   294.8    252.7   extracted
count rate, stretch (Mcps)  at least 200  233.1   206.9    176.2   294.8    252.7   extracted
power (uW)                  at most 200   200.79                                    extracted
function, typical (errors)  0             0                                         extracted
function, corners (errors)  0             0       0        0       0        0       extracted
model agreement (%)         at most 5     0.190                                     model
logic bench (failures)      0             0                                         model
logic reset (unknowns)      0             0                                         Icarus
flow setup slack (ns)       at least 0    0.059                                     routed
flow hold slack (ns)        at least 0    0.186                                     routed
route violations            0             0                                         routed
==========================  ============  ======  =======  ======  =======  ======  =========

The count rates are taken as 1/dead time under periodic triggers at 150 Mcps.
Under a 200 Mcps train each photon lands just after the previous dead time and
is quenched late, so photons are lost at ss_cold as well as at ss_hot, and the
stretch row, which gates nothing, is missed at both corners (176.2 Mcps at
ss_hot as 1/dead time; no bench of the project runs a 200 Mcps train). The power misses 200 uW by 0.79 uW (section 6). Every
other row is met. The quench time row is taken on an isolated photon; a photon
that lands 0.05 ns after the previous dead time ends is quenched in 1.564 ns at
ss_cold and 1.748 ns at ss_hot (below), and every photon of 24 at 150 Mcps
after calibration within 1.472 ns. The following table gives the hold-off after
calibration over ten fixed-seed mismatch samples at each corner, from the same
run (limit 3.6 to 4.4 ns).

=========  ===========  ============
corner     lowest (ns)  highest (ns)
=========  ===========  ============
tt         4.069        4.122
ss_cold    4.006        4.044
ss_hot     4.071        4.112
ff_cold    4.083        4.104
ff_hot     4.125        4.170
=========  ===========  ============

The following table gives the budgets of the blocks from the same run.

===========================  =============  ======  =======  ==============  ==============  ======
row                          limit          tt      ss_cold  ss_hot          ff_cold         ff_hot
===========================  =============  ======  =======  ==============  ==============  ======
resting anode (V)            at most 0.1    0.073   0.073    0.070           0.071           0.063
calfront offset (ns)         -0.05 to 0.05  -0.014  0.047    0.001           -0.015          -0.047
hold-off at code 0 (ns)      at most 2.5                     3.764
hold-off at code 127 (ns)    at least 4.25                                   5.231
trim read-back (bits)        0              0       0        0               0               0
phase errors                 0              0       0        0               0               0
quench after dead time (ns)  at most 1.5    1.408   1.564    1.748           1.197           1.302
quench in a train (ns)       at most 1.5    1.288   1.400    1.472           1.162           1.187
back-to-back cycle (ns)      at most 6.45                    6.864
reset margin (ns)            at least 0.05  0.193   0.251    0.290           0.122           0.144
reset margin, 30 draws (ns)  at least 0.05                                   0.121 to 0.125
quench margin (ns)           at most 1.35   1.281   1.396    1.436           1.151           1.160
quench, 30 draws (ns)        at most 1.35                    1.433 to 1.450
Schmitt margin, 3 sigma (V)  at least 0                      0.122 to 0.189
core idle, 3.3 V (uA)        at most 2      0.16    0.01     0.47            0.08            2.95
pixel idle, 3.3 V (uA)       at most 2      0.17    0.01     0.50            0.08            3.33
pixel idle, 1.8 V (uA)       at most 2      3.70    3.33     3.40            4.01            4.96
model code (codes)           at most 1      0
===========================  =============  ======  =======  ==============  ==============  ======

The hold-off at code 0 misses its budget at ss_hot, so the shortest code cannot
reach the stretch dead time there. The quench of a photon just after the dead
time (a second photon at code 0 whose trigger starts 0.05 ns after the first
one's dead time ends) misses 1.5 ns at ss_cold and ss_hot, because the loop is
enabled only once rst has fallen and the Schmitt has seen the anode low. The
back-to-back cycle, the quench margin of 1.35 ns, the 3.3 V idle current at
ff_hot and the 1.8 V idle current at every corner miss too. Each stands in
signoff/pending with its analysis in doc/failures.rst. The quench and reset margins under
mismatch and the Schmitt margin are taken on the core alone
(bench/core_mismatch.spice); doc/budget.rst gives where the quench time and
the energy of a count go. The calfront offset is taken on the calfront
bench, whose sample flop reads a replica of the rst driver and load; the
offset on the pixel's own rst net, which sets where calibration lands, is
-0.121 ns at tt (model bench, section 7). The model code row is the difference
between the model's calibrated code and the transistor pixel's.

.. image:: function_tt.png

The plot above shows the anode, rst and count at tt for 24 photons at
150 Mcps after calibration (function bench of the run above, core extracted).

5. Calibration
--------------

duiq_cal changes cal and the trim code on the rising clock edge, and launch_en
on the falling edge. For each bit from the MSB down, the trial code is set, the
launch flop starts one event on the next rising edge after launch_en, the
sample flop reads rst on the rising edge after that, and duiq_cal reads early
into the trim code one cycle later. The bit is kept when rst was already high,
so the search ends on the longest code whose hold-off is shorter than the
period less the calibration offset. With the offset measured on the pixel at
tt (-0.121 ns, section 7), the calibrated hold-off at tt lies within one step
below 4.121 ns, so above the 4.0 ns target. start is asynchronous
and must stay high for two periods. done is set within 24 periods of a start
edge from idle, and within 26 periods of the last start edge when start is
asserted again during a search, which restarts the search at the next trial
boundary. README section 4 gives the start rules and the cases that the logic
bench holds. After power-up, and after vdd has been out of its range, the pixel
counts only once a calibration has run, because an avalanche during the ramp
can leave the kill latch set with the anode high, and only cal clears it.

.. image:: holdoff_calibrated.png

The plot above gives the hold-off after calibration at each corner, nominal and
over ten fixed-seed mismatch samples (the .ci/run of commit 62ce169).

Calibration corrects the process and the temperature and supply at which it
ran. At a fixed code the hold-off moves with both, because the starving
current does. The following table gives the drift at the code calibrated at
27 C and 3.3 V on transistors (``make drift``, doc/records/drift.rst).

=======  ===============  ============  ============
process  calibrated code  drift (ps/C)  drift (ps/V)
=======  ===============  ============  ============
tt       27               +7.44         -1773
ss       18               +7.70         -1807
ff       37               +7.12         -1719
=======  ===============  ============  ============

start must be asserted again once the temperature has moved by 40 C, or the
supply by 150 mV, from its value at calibration, whichever comes first. The
rule holds for one variable at a time and for calibration at 27 C and 3.3 V.
When a rise of temperature comes with a fall of supply, the two drifts add,
and a new calibration is needed before either limit is reached.

6. Power
--------

The power row is taken at tt with photons at 10 Mcps over whole periods, the
bench clock running at the pixel input and calibration idle. The power bench
runs two decks and adds their figures: the pixel with the core extracted and
duiq_cal co-simulated (bench/power.spice), and the routed netlist of duiq_cal at
transistor level, reset and then idle with its clock gated by the kit's clock
gate (bench/cal_idle.spice). The following table gives its parts from the power
bench of the run of section 4.

==========================================  ==========
part                                        value
==========================================  ==========
total from 3.3 V and 1.8 V (uW)             200.79
from 3.3 V (uW)                             193.28
from 1.8 V (uW)                             7.52
idle, 1.8 V (uW)                            6.66
routed duiq_cal idle, part of 1.8 V (uW)    0.097
idle current from 3.3 V (uA)                0.17
energy a count (pJ)                         19.33
==========================================  ==========

The kit's 1.8 V cells of the pixel deck (the clock gates, the or2 and the
buffers) are taken from their layouts, extracted by Magic with junction areas
and wiring capacitance (tools/kit_cells.py). The logic's clock gate, which the
free-running clock toggles between searches, takes most of the 1.8 V power.
The anode recharge through M_Q costs about half of the energy a count. The
power misses 200 uW; the attempts on the energy of a count are in
doc/failures.rst, section 13.

7. Behavioural model
--------------------

The model (model/duiq_frontend_model.sv) is real-number SystemVerilog. The
anode voltage and the SPAD current are reals stepped every 2 ps while an event
is in progress, and the model sleeps between events. duiq_cal connects to it
unchanged through model/duiq_pixel_model.sv, which adds the clock gate. The
following table gives the model's named parameters and where the model bench
takes them from.

==========================================  =========================================================
parameter                                   fitted from
==========================================  =========================================================
EXCESS_V, SPAD_OHM, LATCH_A, SPAD_RISE_NS   the SPAD bench model (2.5 V, 3.07 kOhm, 100 uA, 50 ps)
ANODE_F                                     anode rise from onset to 0.2 V, pixel at code 32
SENSE_TRIP_V                                two ramped, armed cores, current into the ramp source
LOOP_NS, QUENCH_V_PER_NS                    anode at 1.2 V and at the Schmitt upper threshold
SCHMITT_UPPER_V, SCHMITT_LOWER_V            two ramped cores each way
PATH_CODE0_NS, LINE_NS_PER_CODE[2,3]        pixel hold-off at code 32, and the line at nine codes
RESET_V_PER_NS, RESET_TAU_NS, PULSE_NS      reset time, anode at the end of the pulse, pulse width
COUNT_ON_NS, COUNT_OFF_NS, SCHMITT_RISE_NS  count and sch edges of the pixel
SHIFT_UP_NS, SHIFT_DOWN_NS                  duiq_lsup and duiq_lsdown, loaded as in the front end
CLOCK_TO_LAUNCH_NS, SCHMITT_NS              calfront bench (clock to launch, Schmitt delay)
SETUP_NS                                    calibration offset on the pixel (bench/pixel_offset.spice)
DRIFT_PER_C[2], DRIFT_PER_V[2]              line at five temperature and supply points (records only)
==========================================  =========================================================

The model bench (``signoff sim signoff/duiq.toml model --corner tt``,
tools/model_bench.py) runs the block decks through signoff's header and
netlist, with the core extracted, fits the parameters, lets duiq_cal calibrate
the model against the 250 MHz clock in Icarus, and then simulates the
transistor pixel at the code that the model chose. It also runs the transistor
pixel through its own calibration (bench/calibrated_code.spice). The following
table gives the model bench at each corner (``make model-records`` from the
sources of commit ffef16d, doc/records/model_fits.csv). Only the tt figures are rows of the
specification and of the project (model_agreement and model_code).

=======  =====  ==========  =============  ==============  =========  ==========  ===========
corner   model  transistor  pixel offset   model           model      transistor  dead time
         code   code        (ns)           hold-off (ns)   dead time  dead time   error (%)
                                                           (ns)       (ns)
=======  =====  ==========  =============  ==============  =========  ==========  ===========
tt       31     31          -0.121         4.098           5.724      5.735       0.190
ss_cold  13     13          -0.055         4.028           5.778      5.783       0.093
ss_hot   4      4           -0.137         4.098           5.982      5.982       0.007
ff_cold  82     82          -0.105         4.088           5.520      5.533       0.241
ff_hot   56     55          -0.164         4.154           5.666      5.681       0.267
=======  =====  ==========  =============  ==============  =========  ==========  ===========

The model's hold-off at code 0 at ss_hot (3.764 ns) and at code 127 at ff_cold
(5.218 ns) can be set beside the range bench's 3.764 and 5.231 ns on
transistors, which the fit does not read. A net slip in the hold-off line
(tests/faults/holdoff_bank_gate.patch, the 64-unit bank switched by trim5) is
a planted fault of signoff/duiq.toml. On a patched copy the model's dead time
error at tt was 41.3 %, so model_agreement fails.

The model's calibration decision uses the offset measured on the pixel
(bench/pixel_offset.spice): at a fixed code on each side of the transistors'
calibrated code, the pixel first gives its photon-mode hold-off, then runs
calibration trials with its own rst net and sample flop at clock periods swept
from 3.7 to 4.3 ns and again inside the step where early turns high. The
offset is the period at which early turns high less the photon-mode hold-off,
and the model bench sets SETUP_NS so that
CLOCK_TO_LAUNCH_NS + SETUP_NS - SCHMITT_NS equals that offset. The table above
gives the model's code and the code that the transistor pixel (bench
calibrated_code.spice) calibrates to at each corner; the row model_code of
signoff/duiq.toml holds the two within one code of each other at tt.

.. image:: holdoff_code.png

The plot above gives the model's hold-off against the trim code at the five
corners, with the parameters fitted at each corner (``make model-records``,
doc/records/model_holdoff_code.csv).

.. image:: count_rate.png

The plot above gives the model's count rate against the incident photon rate
under Poisson light (2000 photons a point, seed 1) at tt and ss_hot after
calibration, with the non-paralysable curve for the model's dead time beside
it (doc/records/model_count_rate.csv). At 150 Mcps of Poisson light the model
counts 81.8 Mcps at tt and 80.7 Mcps at ss_hot, and at 500 Mcps 132.3 and
129.6 Mcps, 2 to 3 % above the non-paralysable curve. A photon that lands while
rst is high is held by M_R and counted when rst falls, so the pixel is blind
for less than its dead time.

8. Calibration logic
--------------------

duiq_cal goes through the kit's stock OpenROAD flow on sky130hd by one script
(flow/run_flow.py, bench flow of signoff/duiq.toml), at the 250 MHz clock with
the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views and a
5 % derate. The following table gives its figures from the .ci/run of commit
08cad42 (slacks and violations) and from the flow script's own OpenSTA power
reports of the same netlist (power).

=================================  =========  ==================================
figure                             value      note
=================================  =========  ==================================
setup slack (ns)                   0.059      slow view
hold slack (ns)                    0.186      fast view
route violations                   0          after the detailed router
cells with devices                 148        of 198, the 50 tap cells left out
idle power, clock stopped (nW)     0.79       OpenSTA, typical view
power during a search (uW)         634        OpenSTA, typical view, 250 MHz
=================================  =========  ==================================

Every register but launch_en changes on the rising edge, so the only
half-cycle paths are from the state into launch_en and from launch_en to the
front end's launch flop. The rising-edge capture flop's sample is read straight
into the trim code, with the two results (bit kept or cleared) and the
saturated flags precomputed from registered values, so that the sample only
selects; the flow keeps that selection as a module of its own (flow/
synth_keep.tcl) so that synthesis does not fold the sample back into the
compares. The routed netlist (bench/duiq_cal_routed.spice, generated by the
flow script) runs at transistor level, reset and then idle with its clock
gated, in a short deck of its own (bench/cal_idle.spice) whose current the
power bench adds to the pixel's (section 6).

The logic bench (tools/logic_bench.py, model/tb_logic.sv) runs duiq_cal around
the model on 41 hold-off lines: code-0 hold-offs of 1.5 to 4.5 ns and per-code
slopes scaled 0.5 to 2.5 times, which covers every corner and the crossings and
both rails of the code. On each line it holds the cases of README section 4:
start while the clock is high, start again at every phase of a search and at
the last trial boundary, a start of two periods during a search, start held
across the end of a search, a photon before, during and at the end of a
search, a clock that stops while idle, between trials and between launch and
sample, and rst_n during a trial followed by a photon with no new search. Each
check compares against the code that the hold-off as the bench places it gives,
not the model's own decision. The reset test (model/tb_reset.sv) asserts rst_n
from time zero with the inputs unknown or toggling and checks every output for
X or Z. The following table gives the figures of the logic bench in the same
run.

====================================  =======
figure                                value
====================================  =======
cases                                 451
checks                                33911
failed checks                         0
reset checks                          82
outputs left unknown                  0
start edge to done, idle (periods)    23.98
start edge to done, search (periods)  25.89
====================================  =======

A planted fault (tests/faults/cal_saturated_reset.patch, saturated left out of
the reset branch) left 8 outputs unknown after reset on a patched copy in the
faults stage of the same run, so logic_reset fails there.

9. Layout
---------

duiq_core is drawn by layout/duiq_core.py (gdstk). It is 40.87 x 33.49 um
(1368.7 um2, against an aim of 300 um2) with 193.2 fF of extracted wiring, of
which 20.3 fF is on the anode. DRC, LVS and extraction are judged by
``signoff run signoff/duiq_core.toml``, which passes with the core's quench
time at 1.149 to 1.434 ns over the corners.

.. image:: duiq_core_layout.png

10. Records
-----------

The following table lists the records behind this datasheet.

=============================  ===============================================================
record                         contents
=============================  ===============================================================
doc/design_review.rst          faults found in the plan and the first circuit, with their tests
doc/failures.rst               design failures, with cause and fix
doc/crossings.rst              the shortest benches at the crossings of the ranges
doc/records/holdoff_range.rst  hold-off line against all 128 codes
doc/records/shifters.rst       level shifters and count output
doc/records/drift.rst          hold-off drift after calibration on transistors
doc/records/model_*.csv        model fits, hold-off against code, count rate, drift curves
signoff/pending                every row and item not met yet, with its reason
=============================  ===============================================================
