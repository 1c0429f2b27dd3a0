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

=========  =========  ==============================================================
pin        direction  function
=========  =========  ==============================================================
clk        in         250 MHz clock after the kit clock gate, enabled by start or cal
rst_n      in         asynchronous reset, active low
start      in         asynchronous request of a calibration, held high until cal rises
early      in         from the front end
cal        out        high during the search
launch_en  out        launch request of one trial
trim[6:0]  out        trim code
done       out        set when the search has ended
saturated  out        set when the code ends at 0 or 127
=========  =========  ==============================================================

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
commit c618af8 on a clean clone. The front end figures are taken with duiq_core
extracted from its layout (marked extracted), the model row from the model
bench, the logic rows from Icarus and the flow rows from the routed netlist.

==========================  =============  =======  =======  =======  =======  =======  =========
row                         limit          tt       ss_cold  ss_hot   ff_cold  ff_hot   source
==========================  =============  =======  =======  =======  =======  =======  =========
quench time (ns)            at most 1.5    1.303    1.438    1.483    1.156    1.121    extracted
avalanche at reset (uA)     at most 10     0        0        0        0        0        extracted
reset time (ns)             at most 1.0    0.350    0.358    0.454    0.286    0.359    extracted
hold-off (ns)               3.6 to 4.4     4.103    4.002    4.070    4.098    4.163    extracted
count rate (Mcps)           at least 150   223.8    198.5    169.1    282.2    244.6    extracted
count rate, stretch (Mcps)  at least 200   223.8    198.5    169.1    282.2    244.6    extracted
power (uW)                  at most 200    199.17                                       extracted
function, typical (errors)  0              0                                            extracted
function, corners (errors)  0              0        0        0        0        0        extracted
model agreement (%)         at most 5      0.127                                        model
logic bench (failures)      0              47                                           model
logic reset (unknowns)      0              0                                            Icarus
flow setup slack (ns)       at least 0     -1.153                                       routed
flow hold slack (ns)        at least 0     0.123                                        routed
route violations            0              0                                            routed
==========================  =============  =======  =======  =======  =======  =======  =========

The stretch count rate is missed at ss_hot (169.1 Mcps against 200), and gates
nothing. The logic bench and the flow setup slack are missed and stand in
signoff/pending (section 8). The following table gives the hold-off after
calibration over ten fixed-seed mismatch samples at each corner, from the same
run (limit 3.6 to 4.4 ns).

=========  ===========  ============
corner     lowest (ns)  highest (ns)
=========  ===========  ============
tt         4.086        4.136
ss_cold    3.987        4.074
ss_hot     4.058        4.138
ff_cold    4.088        4.115
ff_hot     4.137        4.169
=========  ===========  ============

The following table gives the budgets of the blocks from the same run.

==========================  =============  =======  =======  =======  =======  =======
row                         limit          tt       ss_cold  ss_hot   ff_cold  ff_hot
==========================  =============  =======  =======  =======  =======  =======
resting anode (V)           at most 0.1    0.005    0.020    0.010    0.004    0.016
calibration offset (ns)     -0.05 to 0.05  -0.018   +0.036   -0.008   -0.017   -0.042
hold-off at code 0 (ns)     at most 2.5                      3.999
hold-off at code 127 (ns)   at least 4.25                             5.384
trim read-back (bits)       0              0        0        0        0        0
phase errors                0              0        0        0        0        0
reset pulse (ns)            at most 0.7    0.480    0.538    0.654    0.370    0.451
reset margin (ns)           at least 0.05  0.130    0.180    0.200    0.084    0.092
==========================  =============  =======  =======  =======  =======  =======

The hold-off at code 0 misses its budget at ss_hot, so the shortest code cannot
reach the stretch dead time there. The item stands in signoff/pending with its
analysis in doc/failures.rst.

.. image:: function_tt.png

The plot above shows the anode, rst and count at tt from power-up through
calibration and eight photons at 150 Mcps (function bench).

5. Calibration
--------------

duiq_cal changes cal, launch_en and the trim code on the falling clock edge.
For each bit from the MSB down, the trial code is set with launch_en, the
launch flop starts one event on the next rising edge, the sample flop reads rst
on the rising edge after that, and a capture flop in duiq_cal reads early one
cycle later. The bit is kept when rst was already high, so the search ends on
the longest code that is still shorter than one period, and the quantisation is
one full step below the target. done is set within 24 cycles of the start edge.
start is asynchronous and must stay high until cal rises (three cycles).

.. image:: holdoff_calibrated.png

The plot above gives the hold-off after calibration at each corner, nominal and
over ten fixed-seed mismatch samples (the run of commit 3d3be2f, whose
transistor figures equal those of c618af8).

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
bench clock running at the pixel input and calibration idle. The following
table gives its parts from the power bench of the run of section 4.

=======================================  ==========
part                                     value
=======================================  ==========
total from 3.3 V and 1.8 V (uW)          199.17
from 3.3 V (uW)                          195.59
from 1.8 V (uW)                          3.57
idle logic and clock gate, 1.8 V (uW)    3.12
idle current from 3.3 V (uA)             0.96
energy a count (pJ)                      19.3
=======================================  ==========

The anode recharge through M_Q costs about half of the energy a count. The
routed netlist of duiq_cal runs at transistor level beside the co-simulated
logic, reset and then idle with its clock gated, so its own current is part of
the total (199.168 uW, against 199.160 uW without it in the run of f116525).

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
CLOCK_TO_LAUNCH_NS, SETUP_NS, SCHMITT_NS    calfront bench (the calibration offset is their sum)
DRIFT_PER_C[2], DRIFT_PER_V[2]              line at five temperature and supply points (records only)
==========================================  =========================================================

The model bench (``signoff sim signoff/duiq.toml model --corner tt``,
tools/model_bench.py) runs the block decks through signoff's header and
netlist, with the core extracted, fits the parameters, lets duiq_cal calibrate
the model against the 250 MHz clock in Icarus, and then simulates the
transistor pixel at the code that the model chose. The following table gives
the model bench at each corner (``make model-records``,
doc/records/model_fits.csv). Only the tt figure is a row of the specification.

=======  ====  =============  ==============  ===============  ================
corner   code  model          transistor      model dead       transistor dead
               hold-off (ns)  hold-off (ns)   time (ns)        time (ns)
=======  ====  =============  ==============  ===============  ================
tt       25    4.010          4.018           5.664            5.671
ss_cold  9     3.934          3.937           5.730            5.732
ss_hot   0     3.998          3.999           5.934            5.935
ff_cold  72    3.996          4.000           5.436            5.442
ff_hot   45    4.014          4.022           5.490            5.501
=======  ====  =============  ==============  ===============  ================

The model's hold-off at code 0 at ss_hot (3.998 ns) and at code 127 at ff_cold
(5.374 ns) can be set beside the range bench's 3.999 and 5.384 ns on
transistors, which the fit does not read. A net slip in the hold-off line
(tests/faults/holdoff_bank_gate.patch, the 64-unit bank switched by trim5) is
a planted fault of signoff/duiq.toml. On a patched copy the model's dead time
error at tt was 41.3 %, so model_agreement fails.

The model's calibration decision uses the calibration offset of the calfront
bench. At tt it picks code 25 where the transistor pixel calibrates to 27 in
the function bench, so the model's calibrated hold-off is about 0.1 ns shorter
than the transistors' at the same corner. The dead time at a given code agrees.

.. image:: holdoff_code.png

The plot above gives the model's hold-off against the trim code at the five
corners, with the parameters fitted at each corner (``make model-records``,
doc/records/model_holdoff_code.csv).

.. image:: count_rate.png

The plot above gives the model's count rate against the incident photon rate
under Poisson light (2000 photons a point, seed 1) at tt and ss_hot after
calibration, with the non-paralysable curve for the model's dead time beside
it (doc/records/model_count_rate.csv). At 150 Mcps of Poisson light the model
counts 82.3 Mcps at tt and 80.7 Mcps at ss_hot, and at 500 Mcps 133.3 and
130.1 Mcps, 2 to 3 % above the non-paralysable curve. A photon that lands while
rst is high is held by M_R and counted when rst falls, so the pixel is blind
for less than its dead time.

8. Calibration logic
--------------------

duiq_cal goes through the kit's stock OpenROAD flow on sky130hd by one script
(flow/run_flow.py, bench flow of signoff/duiq.toml), at the 250 MHz clock with
the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views and a
5 % derate. The following table gives its figures from the .ci/run of commit
c618af8 (slacks and violations) and from the flow script's own OpenSTA power
reports of the same netlist (power).

=================================  =========  ==================================
figure                             value      note
=================================  =========  ==================================
setup slack (ns)                   -1.153     slow view, missed
hold slack (ns)                    0.123      fast view
route violations                   0          after the detailed router
cells with devices                 141        fill and tap cells left out
idle power, clock stopped (nW)     0.69       OpenSTA, typical view
power during a search (uW)         637        OpenSTA, typical view, 250 MHz
=================================  =========  ==================================

The setup paths that fail run from the rising-edge start synchroniser and
capture flop to the falling-edge output registers, which leaves half a period
for three or four gates at the slow view. The registers must move to one
clock edge, which also moves the end of calibration. The row stands in
signoff/pending. The routed netlist (bench/duiq_cal_routed.spice, generated by
the flow script) runs at transistor level beside the co-simulated duiq_cal in
the power bench, so its own current is part of the power row.

The logic bench (tools/logic_bench.py, model/tb_logic.sv) runs duiq_cal around
the model for 328 cases: code-0 hold-offs of 1.5 to 4.5 ns and per-code slopes
scaled 0.5 to 2.5 times, which covers every corner and the crossings and both
rails of the code, each with start asserted again during operation and during
a search, rst_n during a search, a photon during calibration, and a clock that
stops and restarts. Each check compares against the code that the model's own
parameters give. The reset test (model/tb_reset.sv) asserts rst_n from time
zero with the inputs unknown or toggling and checks every output for X or Z.
The following table gives the figures of the logic bench in the .ci/run of
commit c618af8.

=====================  =======
figure                 value
=====================  =======
checks                 9102
failed checks          47
reset checks           66
outputs left unknown   0
=====================  =======

Of the failed checks, 41 (one on every hold-off line) are start asserted again
during a search. duiq_cal looks for a start edge only when it is idle, and the
edge has passed when the search ends, so no new search begins after the
request. The other 6 come from the model, whose launch flop is not cleared when
cal33 falls as the launch flop of duiq_calfront is, so after rst_n during a
trial the next search never launches bit 6. The row stands in signoff/pending. A planted fault (tests/faults/cal_saturated_reset.patch,
saturated left out of the reset branch) leaves eight outputs unknown after
reset in the same bench, so logic_reset fails.

9. Layout
---------

duiq_core is drawn by layout/duiq_core.py (gdstk). It is 31.40 x 32.91 um
(1033.4 um2, against an aim of 300 um2) with 171.5 fF of extracted wiring, of
which 19.4 fF is on the anode. DRC, LVS and extraction are judged by
``signoff run signoff/duiq_core.toml``, which passes with the core's quench
time at 1.118 to 1.471 ns over the corners.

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
