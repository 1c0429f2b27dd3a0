duiq timing and energy budget
=============================

1. Design
---------

The budget splits the quench, the hold-off and the energy of one count of the
duiq front end by stage and by block, so that a change to the fast loop can be
weighed against where its time and energy go. Every figure is simulated with
duiq_core extracted from its layout (capacitance only) and the other blocks
from their schematics, except the split of M_Q's gate and the reset driver,
which needs device currents and therefore the core's schematic.

The quench is followed from the avalanche onset along the loop: the anode
reaches the sense trip, sns falls through the switching point of the inverter
that makes senseh, senseh rises, mq_g falls and M_Q pulls the anode to the
Schmitt upper threshold. The sense trip is the anode voltage at the instant
sns crosses that switching point, so the anode reaches the trip at that same
instant and the sense node's own delay lies inside the first step. The
switching point is that of a replica of XMSP and XMSN with its input tied to
its output, on a stiff supply.

The hold-off is followed from the anode crossing the Schmitt upper threshold
through sch, the mux output sch_int, the starved line (its sharpening node mid
and its output dly), the reset gate output rg_b and the driver stages drv1 and
drv2 to rst. Every node is timed at half the supply. The line's fixed part is
its delay at code 0, and its trimmed part is what the calibrated code adds at
the same corner.

The energy of a count is split by a sensed supply for every block. Inside
duiq_core a series source on the anode pin takes the current that leaves the
pin while it is positive, which is the recharge by M_Q, and the pull-up
currents of the mq_g gate and of the reset driver come from a run on the
core's schematic. The rest of the core is the extracted core's total less
those three rows. The core's own anode capacitance stays in that rest.

2. Conditions
-------------

The following table lists the testbenches that make the figures. Each runs
once at a corner through ``signoff sim``, and ``make budget LABEL=NAME``
(``python3 tools/budget.py NAME``) runs them all at tt and ss_hot and writes
doc/records/budget_NAME.rst.

==================================  ====================  ====================================================
testbench                           core                  figures
==================================  ====================  ====================================================
bench/quench.spice                  extracted             quench crossings, sense trip and switching point
bench/budget_holdoff.spice          extracted             hold-off crossings, reset and dead time, one code a run
bench/budget_energy.spice           extracted             energy a count and static current by block
bench/budget_gates.spice            schematic             energy of mq_g and of the reset driver
bench/cal_idle.spice                none                  idle current of the routed duiq_cal
==================================  ====================  ====================================================

The energy testbenches hold the trim code static at the calibrated code of
the corner, taken from the transistor codes of the model records (27 at tt and
1 at ss_hot), and run no calibration. The 250 MHz clock runs into the closed
clock gate of the calibration logic, whose output feeds the pixel's own gate.
The count window is 40 ns long and holds one photon, and each block's settled
idle power over the same length is taken off, so a count's energy and the
static current add to the power at 10 Mcps. The wiring of a net is the sum of
the extracted capacitors on it in the netlist that ``signoff extract
signoff/duiq_core.toml duiq_core`` writes.

3. Measured budget before the loop changes
------------------------------------------

.. include:: records/budget_before.rst

4. Comparison with the plan
---------------------------

The following table sets the figures of section 3 against the budget of the
architecture (duiq architecture, section 4), which is planned at the slow
corners. The binding corner is ss_hot.

========================================  ====================  =========  =========
part                                      plan                  tt         ss_hot
========================================  ====================  =========  =========
quench (ns)                               1.35                  1.303      1.483
hold-off at code 0 (ns)                   2.5                   2.840      3.999
hold-off at the calibrated code (ns)      3.8 to 4.2            4.110      4.082
reset (ns)                                0.5                   0.350      0.454
dead time at code 0 (ns)                  4.35                  4.494      5.935
dead time at the calibrated code (ns)     5.65 to 6.05          5.763      6.019
power at 10 Mcps (uW)                     180 (tt)              199.29     153.08
========================================  ====================  =========  =========

The quench misses its 1.35 ns aim by 0.133 ns at ss_hot. The architecture
splits the 1.48 ns there into 1.08 ns from the onset to mq_g low and 0.41 ns
of pull-up, and the crossings above give 1.074 ns and 0.409 ns. The first
0.657 ns runs to a sense trip of 0.48 V, not the 0.3 V of the plan, because the
trip here is taken where the sense node has switched and so includes its
delay. From there senseh takes 0.253 ns and mq_g 0.164 ns. The trip sits
0.49 V above the resting anode at both corners.

The hold-off at the calibrated code and the reset meet the plan at both
corners. At code 0 the whole path takes 3.999 ns at ss_hot against 2.5 ns,
of which the line's fixed part is 1.876 ns and the Schmitt and mux take
1.113 ns before it. The calibrated code at ss_hot is therefore 1, and the dead
time at code 0 (5.935 ns) is over both the plan's 4.35 ns and the 5.0 ns that
the 200 Mcps stretch row needs.
The back-to-back cycle (at most 6.45 ns at ss_hot) was not run for this
budget.

At tt a count costs 19.29 pJ, and with 6.36 uW of static power the pixel
takes 199.29 uW at 10 Mcps, 19.3 uW over the 180 uW aim. The plan's 7 pJ
recharge matches the 6.93 pJ that leaves the anode pin. The hold-off line, the
reset driver, the shifters and the output take 4.42 pJ against the plan's
4 pJ, and the rest of the core, M_Q's gate and the mux and flops add 7.95 pJ
that the plan did not list. The static current from 3.3 V is 0.95 uA at tt and
1.74 uA at ss_hot, nearly all of it in duiq_core, and from 1.8 V it is 1.78 uA
at tt, nearly all of it the clock gate that the running clock toggles.

The architecture sets no budget yet for the wiring on the anode (19.4 fF),
mq_g (12.2 fF), sns (10.1 fF) and senseh (9.4 fF), and the ledger of section 5
holds these nets against the quench aim.

5. Measured budget after the loop changes
-----------------------------------------

The fast loop was changed in four places: M_Q's gate is pulled down by two
devices in series instead of three (senseh, and foot_en, which also turns the
sense footer off once the Schmitt sees the anode high and on again once rst
has fallen and the Schmitt sees it low), the sense load is a ninth of its
former gate area at the same current, XMKIP sets the kill loop's length so
that the schematic alone ends the reset, and M_Q is 50 um wide. The
following tables come from the same testbenches on the changed core.

.. include:: records/budget_after.rst

The following table sets the main figures before and after the changes,
both at ss_hot except the energy and power, which are at tt.

=========================================  ======  =====  ==========================
figure                                     before  after  plan
=========================================  ======  =====  ==========================
quench at ss_hot (ns)                      1.483   1.436  1.35
sns falling to mq_g low at ss_hot (ns)     0.417   0.356  .
hold-off at code 0 at ss_hot (ns)          3.999   3.764  2.5
reset at ss_hot (ns)                       0.454   0.449  0.5
energy a count at tt (pJ)                  19.29   19.30  .
static current from 3.3 V at tt (uA)       0.954   0.171  .
power at 10 Mcps at tt (uW)                199.3   197.1  180 (aim)
=========================================  ======  =====  ==========================

The static current from 3.3 V fell because the anode now rests at about
-0.07 V after each reset, where the native sense device conducts less. The
power figure after the changes is the power bench's (signoff run of the
sources of commit ffef16d), with the kit's 1.8 V cells from their SPICE
netlists as in this budget's fixture; with those cells extracted from their
layouts the power bench gives 200.79 uW (doc/failures.rst, 13.1).

6. Quench ledger
----------------

The ledger lists each change to the fast loop with the capacitance it moved
and its effect on the quench at ss_hot. Every quench figure is the quench
bench at ss_hot on the extracted core, run from the working tree of that
step (the first row is commit 32525fd). A capacitance given as an estimate
is the moved gate area at about 2 fF/um2 (the 5 V oxide, half of it on each
side of an inverted channel); wiring figures are summed from the extracted
netlist.

===  ==============================================  ==========================================  ===========  ==========
No.  change                                          node and capacitance                        quench (ns)  step (ps)
===  ==============================================  ==========================================  ===========  ==========
0    before                                          anode 19.4, mq_g 12.2, sns 10.1, senseh     1.483        .
                                                     9.4 fF of wiring
1    XMKIP at l = 0.8 (reset ended by design)        anode rests at -0.042 V instead of          1.525        +42
                                                     -0.009 V after M_R turns off
2    arm and the two-stack, XMSP at 5 um             one series device less on mq_g; mq_g        1.462        -63
                                                     wiring 11.4 fF, senseh 10.0 fF
3    XMLOAD at 0.84/2 um                             about 13 fF of the load's channel off sns   1.410        -52
                                                     (estimate)
4    M_Q at 50 um, smaller arm gates                 M_Q drain 7.75 instead of 8.68 um2 on the   1.431        +21
                                                     anode; 6 um less gate on mq_g
5    foot_en = nor(schb, rst) in place of arm,       mq_g wiring 17.1 fF, anode 20.3 fF, sns     1.436        +5
     XMKIP at l = 0.6, core redrawn                  10.8 fF, senseh 8.1 fF
===  ==============================================  ==========================================  ===========  ==========

The quench is 1.436 ns at ss_hot against the 1.35 ns aim, so the aim is not
met. The budgets in the wiring table of section 5 were set at about the wiring
after step 4 (19.6 fF on the anode, 11.4 fF on mq_g, 10.5 fF on sns and
10.0 fF on senseh). After step 5 the anode and mq_g are over them, by 0.3 and
4.6 fF, and the quench at ss_hot grew by 5 ps; step 5 was made for the quench
of a photon just after the dead time (doc/failures.rst, 12.1).
