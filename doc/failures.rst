.. ==============================================================================
.. failures.rst : design failures met and their fixes
.. ==============================================================================

Design failures
===============

Each entry gives the failing case, its cause and the fix. Those of sections 1
to 7 were found in schematic simulations with the kit's models, those of
section 8 with the core extracted from its drawn layout (capacitance only).

1. Core
-------

1.1 Loop latched at power-up
   The native sense device leaks while vdd ramps and its PMOS load is still off,
   so the loop pulls the anode to vdd during the ramp. The hold-off line and
   reset end this event within a few nanoseconds, so benches place the first
   photon after the supplies have settled. Not fixed, recorded.

1.2 Loop relatched after every reset
   The sense node recovered through its weak load in about 2.5 ns, so M_Q
   turned on again when rst fell. Fixed by a PMOS (XMREARM) that pulls the sense
   node high while the reset driver is active.

1.3 Schmitt output stuck high
   A Schmitt with long-channel NMOS (l = 2) did not switch in a transient,
   because body effect left the middle device with a few nA. The DC sweep had
   still shown a threshold. Fixed by a three-device NMOS stack at l = 0.5.

1.4 DC sweeps of the Schmitt threshold hopped between states
   ngspice found the wrong state of the hysteretic Schmitt at some sweep points,
   which gave thresholds of 0.34 V to 1.68 V. Fixed by two ramped reference
   cores (bench/schmitt_reference.spice), whose readings are extrapolated to zero
   slope.

1.5 Quench time over 1.5 ns
   With the native sense device at w = 2 and a stiff load the sense node fell
   only when the anode reached about 0.9 V (quench 1.85 ns at tt). Fixed by a
   wider native device (w = 12, l = 0.9), a weaker load and a 50 um M_Q.
   Quench is now 1.39 ns at tt and 1.49 ns at ss_cold, with little margin.

1.6 Schmitt delay of 0.73 ns
   A weak NMOS stack against a strong feedback device made the Schmitt slow,
   which put the code-0 hold-off over budget. Fixed by widening the stack to
   1.5 um and reducing the feedback device to 4 um.

1.7 Reset pulse of 2.2 ns
   The Schmitt rising edge, the mux and the reset driver were minimum size, so
   the cycle at 150 Mcps exceeded the photon period and two of eight photons
   were missed. Fixed by widening the Schmitt PMOS, the reset gate, the driver
   chain, M_R and the mux output stage. The pulse was then 1.36 ns at tt and
   1.69 ns at ss_hot, and one photon of eight was lost at ss_hot. Fixed by the
   kill latch (1.8).

1.8 Kill latch on the reset gate gave a 1.0 ns pulse
   The first kill latch pulled rg_b high, and rg_b carries about 50 fF of M_Q
   gate stack and driver input, so the loop through it took 1.0 ns at ss_hot.
   Fixed by ending the pulse at drv1 (drv1 = nor(rg_b, kill)), two stages from
   rst. The pulse is 0.48 ns at tt and 0.65 ns at ss_hot.

1.9 M_Q released into a tripped loop
   With the short pulse, rst_n rose while senseh was still high, because the
   skewed sense inverter pulls senseh down through a 0.42 um device. M_Q then
   turned on part way and the anode lifted after each reset. Fixed by XMSR,
   which clears senseh while rst is high, and a weak rst_n pull-up (XMHP), so
   M_Q is released about 0.35 ns after rst falls, once senseh is low.

1.10 Re-arm fought the sense device for 1.4 pJ an event
   The re-arm devices pull sns up from the start of reset, while the anode is
   still high and the native device conducts several milliamperes. Fixed by a
   footer (XMFOOT) on the sense device, off while rst_n is low.

1.11 Pixel free-ran with the footer
   With the footer off, the 1 um re-arm device had to charge sns and the
   footer node together and was still low when the pulse ended, so the loop
   latched again after every reset. Fixed by a 3 um re-arm device.

1.12 Schematic quench over the 1.2 ns budget
   The architecture asks for 1.2 ns on the schematic so that the wiring has
   0.3 ns. The recorded attempts at ss_hot were: a skewed sense inverter with a
   24 um native device (1.48 to 1.37 ns); a lower Schmitt threshold, 2.30 V at
   ss_hot with the latch-off level at 2.19 V (1.32 ns); an early pull-up driven
   straight from sns (no gain, its gate loads sns); a cascode on the sense
   device (1.40 ns, worse); wider M_Q and gate stack (1.30 ns). The power trims
   of 1.13 brought it back to 1.35 ns, and 1.305 ns with the drawn junction
   areas and no wire estimates. Open, and listed.

1.13 Power of 232 uW after the speed-up
   The wider native device, the re-arm fight and the kill latch raised the
   energy from 18.3 to 21.7 pJ an event at code 0. Fixed by the footer (1.10),
   a smaller Schmitt, reset gate, gate stack and driver, a 56 um M_Q and the
   drawn junction areas. The power was 197.6 uW at tt on the schematic with
   wire estimates, and 190.1 uW once the drawn junction areas replaced them,
   against the 180 uW aim. Open against the aim, and listed.

2. Hold-off line
----------------

2.1 Code 63 to 64 not monotonic
   Wire loads of the capacitor bank were clamped to 0.5 to 3 fF and so were not
   binary. Fixed by a wire estimate of 0.2 fF per unit.

2.2 Code 0 at 2.25 ns at ss_hot
   One switch per capacitor unit added about 57 fF of fixed drain load. Fixed by
   one width-scaled switch per bit and more starving current.

3. Calibration front end
------------------------

3.1 Calibration offset of -0.68 ns, then +0.31 ns, then -0.23 ns
   The offset follows every change of the Schmitt and mux delays. A four-stage
   delay sized for a 0.25 ns Schmitt delay was first on the sample clock, then
   on the launch clock. The sample clock now has no extra stage and a
   long-channel first inverter (l = 0.8), which gives +0.017 ns at tt. The
   offset must be measured again after every change of the core.

3.2 Calibration offset of +0.10 to +0.20 ns after the faster Schmitt
   The Schmitt path lost 0.2 ns when the core was sped up. Fixed by a smaller
   sch-side mux gate and two inverters on the sample clock with a first stage
   of l = 0.87, because they scale over corners as the launch flop does. The
   offset is -0.041 to +0.040 ns over the five corners, with the drawn
   junction areas in the core.

3.3 The calfront bench sourced a control file
   ngspice's source command loads a new circuit, after which alterparam found
   no parameter. Fixed by writing the threshold measures into that deck.

4. Level shifters
-----------------

4.1 Up-shifter output high without vdd_logic
   A clamp path (an NMOS gated by vdd, then a PMOS gated by the input) left the
   output at 2.45 V at tt with vdd_logic absent. Fixed by two gate capacitors
   that make the latch settle low as vdd ramps.

4.2 Up-shifter output high on a slow vdd ramp
   With a 2 us ramp at ff_hot the unpowered input buffer lets its output float
   to about 0.4 V and the 12 um pull-down leaked enough to flip the latch.
   Fixed by a series NMOS gated by vdd_logic.

4.3 Up-shifter falling delay of 0.66 ns at ss_cold
   Fixed by a skewed cross-coupled pair, a 6 um NMOS on the x side and a 3 um
   input PMOS.

5. Calibration logic
--------------------

5.1 Stand-in decision on the sample edge
   In the first co-simulation the stand-in delay put code 92 within 1 ps of the
   sample edge, and the stand-in sweep and the co-simulation disagreed. Fixed by
   measuring the stand-in's decision point and moving its offset by half a step.

5.2 Testbench reset never fired
   rst_n initialised to 0 in its declaration gives no falling edge. Fixed by
   starting rst_n and start as X and driving them low at 100 ps.

5.3 Unknown check in Icarus 13.0
   $isunknown on a concatenation of wires returned 1 with no X bit. The check
   uses a reduction XOR compared with 1'bx instead.

6. Power
--------

6.1 Power of 241 uW at 10 Mcps
   The anode swings the full 3.3 V through M_Q (about 98 uW), and the wider
   reset driver, Schmitt and M_R add switching and crowbar current. Fixed in the
   first circuit at 196 uW, and again after the speed-up (1.13).

7. Count output and bench model
-------------------------------

7.1 Count cut or added at calibration edges
   count = nor(sch, cal33) left a runt when cal33 rose 0.2 ns after sch fell,
   and gave a count for a photon of the last calibration cycle when cal33
   fell. Fixed by a latch that passes cal33 only while sch is high. The phase
   bench holds both cases.

7.2 SPAD model held a current below the latch current
   A trigger on the latch-off edge left the model part set at 58 uA, which
   lifted the anode over 6 ns and was counted. Fixed by a bistable state that
   grows above the latch current and decays below it (tests/test_spad.py).

8. Layout
---------

8.1 Extracted core slower and costlier than the schematic
   The first drawn core was 1160 um2 with 241 fF of wiring, and the second
   1083 um2 with 227 fF, of which about 200 fF sit on switching nets. On the
   second, the quench time at ss_hot was 1.57 ns against 1.35 ns on the
   schematic, the reset pulse 0.87 ns and the power 217.6 uW at tt. Columns
   with their own short channels, one gate bar a device, first-metal drain
   straps on M_Q and M_R and local-interconnect source strips brought the
   third drawing to 989 um2 and 166 fF (anode 19.5 fF). Quench is then 1.496 ns
   at ss_hot, but the reset pulse is 0.78 ns and the power 206.7 uW, so the
   models configuration still simulates the schematic, and the layout stands in
   signoff/pending. The extraction is capacitance only, so the resistance of
   the local-interconnect strips is not in these figures.

8.2 Reset pulse of 0.78 ns on the extracted core
   On the third drawing the kill loop (rst, killb, kill, drv1, drv2, rst) took
   0.78 ns at ss_hot against the 0.7 ns budget. Fixed by putting rst nearest
   killb in the kill stack, so that the stack's inner nodes are already low
   when rst rises, a 6 um kill inverter, a driver skewed for the end of the
   pulse (a 6 um kill pull-down on drv1, a 10 um PMOS and a 3 um NMOS on drv2,
   a 12 um NMOS on rst) and M_R at 36 um. With the extracted core the pulse is
   now 0.655 ns at ss_hot and 0.371 ns at ff_cold, with 0.201 and 0.085 ns of
   margin (``signoff sim`` of the reset bench).

8.3 Crowbar between XMSP and XMSR
   XMSR cleared senseh from the start of reset, while sns was still low and
   XMSP still on. Fixed by XMSR2 in series, gated by sns, so that senseh is
   cleared only once sns has been re-armed.

8.4 rst_n stopped at 0.9 V
   With a 1 um XMHN, rst_n did not fall fully within the shorter pulse, so the
   footer stayed part on and senseh and rg_b raced. Fixed by a 1.5 um XMHN.

8.5 Quench of 1.507 ns at ss_hot on the extracted core
   After 8.2 to 8.4 the sense stage's 8 um footer left the quench 7 ps over
   the limit. A 12 um footer of three fingers gives 1.483 ns; M_R at 40 um
   would cost another 30 ps. Removing XMLG (8.6) would give 1.466 ns but
   2.6 uW more.

8.6 Power of 206.7 uW at tt on the extracted core
   Fixed by XMLG, which cuts the sense load's current while the loop is
   tripped (2.6 uW), by 8.3, and by feeding the front end's clock gate from
   duiq_cal's gated clock, so that between searches only the logic's gate
   sees the free-running clock (3.1 uW from 1.8 V). Power is 199.2 uW at tt.
   The idle current from 3.3 V rose from 0.31 to 0.96 uA with M_R at 36 um,
   which raises the anode's resting level where the native sense device
   leaks; not fixed, recorded.

8.7 Calibration offset of -0.06 to -0.14 ns with the extracted core
   The extracted Schmitt path is slower than the schematic's, so the
   calibration chose a hold-off up to 0.14 ns long. Fixed by the sample
   clock's first inverter at l = 0.5 in place of 0.87: -0.042 to +0.037 ns.

8.8 A photon lost at 150 Mcps at ss_hot
   A photon that came within 0.35 ns of rst falling was quenched late, because
   rst_n rose through a 0.6 um PMOS into about 28 um of gate (footer, gate
   stack, re-arm) and kept the footer and M_Q off. Each such cycle was longer
   than the last, up to 6.68 ns against the 6.667 ns photon period, and the
   eighth photon was missed. Fixed by a 1 um XMHP: the back-to-back cycle is
   6.24 ns at ss_hot. A 1.5 um XMHP gave 6.13 ns but relatched the loop on the
   schematic (8.10), and a 3 um XMHP relatched it on the extracted core.

8.9 Hold-off at code 0 of 4.0 ns at ss_hot
   The driver skewed for the end of the pulse (8.2) slows rst's rising edge,
   which is part of the fixed hold-off, and the extracted wiring adds more, so
   the calibration at ss_hot ends at code 1. Listed with holdoff_code0.

8.10 Anode left near the sense trip after reset on the schematic
   The kill latch ends the pulse on its own delay, not on the anode's level.
   On the extracted core the wiring lengthens the pulse and the quench bench's
   anode rests at 0.004 to 0.02 V, but on the schematic alone (no wiring) it
   rests at 0.075 V at ss_cold, 0.10 V at ss_hot, 0.135 V at tt and 0.19 V at
   ff_cold, and at ff_hot the pulse ends with the anode at 0.25 V, where the
   sense stage trips again as soon as rst_n rises, so the schematic pixel
   free-runs from power-up. This holds with XMHP at 0.6 um and at 1 um. The
   rest path (M_S and the native diode M_T) holds a level above zero for
   microseconds, and sns then rests near 2 V, close to the skewed sense
   inverter's trip. Open: the rows are judged on the extracted core, where
   they are met; the end of the pulse should follow the anode's level, and
   the item stands on the pending list.

9. Model and logic flow
-----------------------

9.1 Model calibration stopped four codes short
   The first model cancelled a trial's rst at the clock edge on which launch
   returned, and read the sample at the edge itself. The calfront bench gives
   a setup of -0.18 ns at tt, so the transistor sample flop still reads an rst
   that rises just after the edge, and launch returns one clock-to-output
   delay after it. The model kept code 21 at tt against 25. Fixed: the sample
   decision uses the time that rst rose or is due to rise, and a trial is
   cancelled only when launch returns before rst rises.

9.2 Model anode left at 0.1 V after reset
   M_R was first modelled as one time constant fitted to the reset time, which
   left the model's anode at 0.1 V when the pulse ended, where the transistors
   reach 2 mV. The next quench then started high and was 0.1 ns short. Fixed:
   M_R is a fixed slope in saturation and a time constant in the triode
   region, fitted to the reset time and the anode at the end of the pulse.

9.3 Hold-off line not linear in the trim code
   The line's bit delays add up to 0.30 ns more than its delay at code 127 at
   tt, because the starved ramp saturates. The model's line is a cubic in the
   code, fitted to nine codes with a residual of 3 ps or less.

9.4 Setup slack of -1.15 ns in the flow of duiq_cal
   duiq_cal's start synchroniser and capture flop ran on the rising edge and
   its output registers on the falling edge, so those paths got half a period
   (2 ns), of which clock-to-output and setup take about 1.3 ns at the slow
   view (ss, -40 C, 1.60 V). Floorplan, synthesis target, a one-level clock
   tree and harder repair did not close it. A second attempt kept that
   arrangement, copied the synchroniser into falling-edge flops and left the
   capture flop only a select between precomputed results: the select still
   missed by 0.70 ns, and the new busy output, decoded from falling-edge
   registers, missed the clock gate's setup by 2.67 ns. Fixed: every register
   but launch_en moved to the rising edge, with early read straight into the
   trim register, launch_en set on the falling edge from the state, and busy
   taken from a register. A trial keeps three cycles, and the flow's setup
   slack is 0.059 ns at the slow view.

9.5 A restart during a search was lost
   duiq_cal looked for a start edge only in IDLE, and its synchroniser stayed
   high until the search ended, so a start raised again during a search was
   dropped and done rose on the old code (41 of 41 hold-off lines of the logic
   bench). Fixed: a request seen during a search is kept and served at the
   next trial boundary, the last one included, and the clock gate stays open
   through busy until the synchroniser has drained.

9.6 Model pixel deaf after rst_n during a trial
   The model's launch flop and reset ignored cal33, so rst_n between rst
   rising and the sample edge left rst high and launch low, and a photon
   afterwards gave no count until the next search (three lines of the logic
   bench). Fixed: cal33 falling forces the model's launch high and early low
   and ends a reset under way, as cal_b does in the transistors.

9.7 Model calibrated two codes below the transistors
   The model's calibration offset came from the calfront bench, whose sample
   flop reads a replica of the rst driver and load (-0.018 ns at tt). On the
   pixel's own rst net the offset is about -0.13 ns, so the model stopped at
   code 25 at tt where the transistors reached 27. Fixed: the model bench
   measures the offset on the pixel in calibration mode, on each side of the
   transistors' code, fits the model to it and holds the two codes within one
   code of each other.

9.8 Transistor calibration deck stopped at ss_cold
   bench/calibrated_code.spice ran with a 25 ps step limit. At ss_cold a step
   rejected after the co-simulated logic had advanced left Icarus 1.5 ps ahead
   of ngspice, which the Icarus shim reports as a time reversal, so the model
   bench failed there in make model-records. Fixed: the deck runs without the
   step limit, as the function bench does, and calibrates to code 10 at
   ss_cold, the function bench's code.

10. Reset end
-------------

10.1 Reset bench read the edges of a free-running pixel
   The reset bench took rst falling and the anode at 0.25 V from 39 ns, so a
   pixel that free-ran from power-up gave the edges of its own cycle. On the
   schematic at ff_cold it printed a pulse of -3.28 ns and a margin of
   0.006 ns, although the pixel free-ran there as at ff_hot. Fixed: both
   edges are taken after rst rises for the photon, and every figure is
   voided when the anode is not at rest before the photon or a measure finds
   nothing.

10.2 Reset pulse ended by the extracted wiring
   The kill loop ended the pulse on the schematic at ff_hot 0.015 ns before
   the anode reached 0.25 V (8.10). Fixed by XMKIP at l = 0.8, which slows
   both killb and kill. With the core's schematic alone the margin is 0.065
   to 0.164 ns over the corners (0.065 ns at ff_cold), the quench bench's
   anode rests at 0.003 to 0.055 V and no corner free-runs (make
   schematic-corners). A longer XMKN3, XMD1L or XMD2P lengthened the pulse at
   ss_hot by the same 1.35 times its gain at ff_hot. On the extracted core
   the margin is 0.163 ns at ff_cold and 0.344 ns at ss_hot, because the
   wiring on killb and kill stretches the longer loop further.

10.3 Back-to-back cycle of 7.05 ns at ss_hot
   With the loop counted as armed only once rst is below half the supply and
   rst_n and sns are above it, the cycle at the calibrated code (code 1) was
   7.05 ns on the extracted core, because rst_n rose 0.83 ns after rst fell
   through the 1 um XMHP. With the longer pulse of 10.2, XMHP at 2 um
   relatches no corner of the quench, reset and phase benches on the
   schematic, nor of the reset bench on the extracted core, and the lag is
   0.46 ns. The cycle is 6.89 ns, of which 6.43 ns runs to rst falling.
   Not fixed: it misses the 6.45 ns aim, and the pulse of 0.798 ns at ss_hot
   on the extracted core misses the 0.7 ns reset_pulse row. A driver without
   the skew for the end of the pulse (XMD1P and XMD1K at 10 um, XMD2N at
   8 um, XMD3P at 24 um) gave the same schematic margins without a longer
   XMKIP and 0.17 ns less from rg_b to rst at ss_hot, but adds an estimated
   45 fF of switched gate (about 4.5 uW at 10 Mcps, not simulated) against
   0.8 uW of power margin, so it was not taken.

10.4 Quench of 1.525 ns at ss_hot after the longer pulse
   With XMKIP at l = 0.8 the anode has settled at ground well before rst
   falls on the extracted core, and M_R's channel and overlap charge then
   kick it to -0.042 V as M_R turns off, where the shorter pulse left it at
   -0.009 V. The next quench starts 33 mV lower, so the quench bench gives
   1.525 ns at ss_hot against the 1.5 ns limit, and the core bench 1.515 ns
   (XMHP at 1 or 2 um makes no difference). A slower rst fall (XMD3N at 6 um)
   did not reduce the kick. Open: the schematic's reset margin and the
   extracted core's quench pull the pulse length in opposite directions, so
   the pulse end and the anode's rest level after M_R turns off must be
   settled together.

11. Quench path, power and idle current
---------------------------------------

11.1 Cascode on the sense node
   A thick-oxide cascode (4 or 8 um, gate at vdd) between sns and the native
   sense device was meant to take the native's drain and Miller capacitance
   off sns. The native then ran at a lower drain voltage, and the quench on
   the schematic with the extracted wiring added grew from 1.444 to 1.494 ns
   at ss_hot. Dropped.

11.2 Three-stack widened instead of restructured
   XMQN2 and XMQN3 at 24 um took 50 ps off the quench at ss_hot, but loaded
   rg_b and rst_n with 24 um more gate, 0.27 pJ a count more than the
   two-stack of 11.3 for the same quench. Dropped in favour of 11.3.

11.3 M_Q's gate behind three series devices
   mq_g fell through senseh, rg_b and rst_n in series. The reset gate and the
   reset pulse now meet ahead of the fast path in one complex gate
   (arm = not((sch_intb and dly) or rst_d)), and mq_g = nand(senseh, arm) has
   two devices in series. rg_b drives only drv1, so the reset gate shrank to
   2 um devices.

11.4 arm released M_Q into a tripped sense stage
   The first arm took rst directly, so it rose as rst fell, before rst_n had
   finished re-arming sns. On the schematic the pixel free-ran from power-up
   at tt, ff_cold and ff_hot. Fixed: arm takes rst_d, an inverter of rst_n,
   so M_Q is released only after rst_n, as the three-stack did, and XMHP
   stays at 1 um.

11.5 arm rose 1.2 to 2 ns after the pulse and lost photons at 150 Mcps
   With XMAP1 at 1 um and XMAP2 and XMAP3 at 2 um in series, and sch_intb
   falling through a 1 um XMGN0, arm rose up to 2 ns after rst fell at
   ss_hot, and the function bench missed one or two of its eight photons
   there. Fixed: XMAP1 and XMAP2 at 4 um and XMGN0 at 2 um. A version with
   XMAN1 and XMAN2 at 1.5 um let arm fall so slowly that M_Q was still on
   when M_R turned on (1.3 pJ a count more), so they stay at 3 um.

11.6 Sense node loaded by the load's own channel
   XMLOAD at 2.52/6 um put about 15 um2 of inverted channel on sns, the
   largest capacitance on that node. At 0.84/2 um its current is within 3 %
   of the old one at every corner (same DC trip), and the quench on the
   extracted core fell from 1.462 to 1.410 ns at ss_hot.

11.7 Power of 204.5 uW with the longer pulse and arm
   With the reset ended by XMKIP (10.2) and arm in place, the power bench
   gave 204.5 uW at tt, 20.0 pJ a count. The anode and sns now start each
   count from about -0.04 and -0.4 V (10.4), and arm's gate added about
   0.3 pJ. Fixed by 11.6, M_Q at 50 um (0.5 pJ less for 20 ps more quench),
   XMAP3 and XMAN3 at 1 um and XMRDP at 0.42 um: 198.2 uW.

11.8 Quench of 1.431 ns at ss_hot against 1.35 ns
   The three attempts of 11.1, 11.2 and 11.3 with 11.6 bring the quench on
   the extracted core from 1.483 to 1.431 ns at ss_hot. Of the 52 ps, the
   anode's lower start after the longer pulse (10.4) takes back about 40 ps,
   and M_Q at 50 um 20 ps. Not fixed: quench_margin and quench_mismatch stand
   on signoff/pending with this figure.

11.9 Idle current of the native sense device at ff_hot
   At ff_hot the 20/0.9 um native carries 9.7 uA at the anode's +13 mV rest
   (DC run of the device alone), and its subthreshold slope there is about
   105 mV a decade, so with the DC trip 0.08 V above the rest the trip current
   can be at most about six times the rest current. The load must carry more
   than the rest current, so no load keeps the trip and cuts the idle current
   below 2 uA. Attempts on the schematic with the extracted wiring added:
   native at 24/1.0 um (quench +60 ps at ss_hot), 30/1.0 um (+36 ps) and
   28/1.1 um (+95 ps); a DC run at 20/1.5 um gives 0.89 uA at ff_hot but a
   trip 0.12 V higher at every corner. Since the reset now ends with the
   anode kicked to about -0.045 V (10.4), the core alone draws 4.6 uA at
   ff_hot 20 ns after the power-up event (30 draws, make mismatch-record),
   where it drew 11.9 uA. The anode drifts back towards its leakage level
   over a long idle, which was not simulated. Not fixed: idle_core and
   idle_vdd stand on signoff/pending at ff_hot with their figures.

11.10 Calibration offset of -0.054 ns at ff_hot
   After the core's changes the calfront bench's signed offset (launch path
   less Schmitt path, ending at sch_int) was -0.054 ns at ff_hot against the
   0.05 ns budget (.ci/run of 4861b0c), because the Schmitt path from the
   faster anode grew by about 12 ps there. Fixed: the launch flop's output
   nfet (XMNLOUT in duiq_calfront) at 0.45 um instead of 0.5 um, which gives
   -0.037 to +0.038 ns over the corners. At 0.5/0.6 um the offset reached
   +0.065 ns at ss_cold.

12. Quench after the dead time
------------------------------

12.1 A photon just after the dead time was quenched late
   M_Q's gate was enabled by arm, which rose only after rst had fallen, rst_n
   had risen and the Schmitt, the mux and sch_intb had seen the anode low. A
   photon in that gap charged the anode through the SPAD alone. The quench
   bench's second photon, 0.05 ns after the first one's dead time ends, took
   2.044 ns at ss_hot and 1.480 ns at tt, and the function bench's 24 photons
   at 150 Mcps reached 1.734 ns at ss_hot (extracted core, d12cbc2). Fixed:
   arm, rst_n and rst_d are gone. foot_en = nor(schb, rst), from the core's
   own Schmitt through a small inverter, turns the footer and M_Q's gate stack
   off once the Schmitt sees the anode high and on again once rst has fallen
   and the Schmitt sees it low; the sense node is re-armed while foot_en is
   low. In the signoff run of the working tree the second photon takes
   1.408 ns at tt, 1.564 ns at ss_cold, 1.748 ns at ss_hot, 1.197 ns at
   ff_cold and 1.302 ns at ff_hot, the train's longest quench is 1.472 ns (ss_hot),
   every photon is counted at every corner, and the back-to-back cycle at
   ss_hot fell from 7.56 to 6.86 ns.

12.2 rst_n sped up, arm kept
   A first attempt kept arm and sped up rst_n's rise with a latch. The
   second photon still took 2.4 ns at ss_hot, because arm still waited for
   sch_intb. Dropped.

12.3 M_Q released and enabled without the reset
   Releasing M_Q by a pre-arm signal alone left the pixel stuck with the anode
   high after power-up. Holding it through a device of the reset gate (XMGN3)
   lengthened the hold-off at ss_hot to 4.87 ns. The schb inverter with its
   pfet at 0.42 um let the pixel free-run at ff_hot. Dropped; the inverter's
   pfet is 1 um.

12.4 Calibration offset after the Schmitt took the schb inverter
   The schb inverter loads the Schmitt output, which slowed the Schmitt path
   into the mux against the launch path. Fixed: launch in duiq_calfront drives
   an inverter of about that load (nfet at 0.95 um), which gives -0.047 to
   +0.047 ns over the corners.

12.5 Quench after the dead time at ss_cold and ss_hot
   Not fixed: 1.564 ns at ss_cold and 1.748 ns at ss_hot against 1.5 ns. In the
   quench bench at ss_hot, with measures added to its deck, rst falls
   0.29 ns after the anode passes 0.25 V (the reset margin, 0.12 ns at
   ff_cold, which the schematic alone holds at about 0.05 ns), the Schmitt
   sees the anode low 0.30 ns after it, schb falls at 0.52 ns and foot_en
   rises at 0.89 ns, and the photon's onset is at 0.085 ns. The kill loop's
   delay grows from ff_cold to ss_hot by more than M_R's discharge does, so
   the pulse end sits later at ss_hot. Attempts: a wider foot_en gate;
   placements of the core's rows from an exploration of orders, which left the
   wiring's share at 0.07 to 0.16 ns; and foot_en = not(rst or (schb and
   killb)), so that foot_en rises as rst falls while kill is set, with its
   devices added to the extracted netlist: 1.674 to 1.714 ns at ss_hot,
   because killb's added load delays rst's fall by 0.06 to 0.10 ns. The row
   quench_after_dead_time stands on signoff/pending with this figure.

13. Power with the kit's cells extracted
----------------------------------------

13.1 Clock gate simulated without its junctions and wiring
   The power bench took the kit's 1.8 V cells from the kit's SPICE netlists,
   which carry no junction areas and no wiring, although the logic's clock
   gate sees the free-running 250 MHz clock between searches. With the cells
   extracted from the kit's layouts by Magic (tools/kit_cells.py), the power
   bench gives 200.79 uW at tt, 193.28 uW from 3.3 V and 7.52 uW from 1.8 V,
   where the kit's netlists gave 197.12 uW; the 1.8 V current between photons
   is 3.70 uA at tt. Fixed in the bench; the power row misses.

13.2 Where the energy of a count can go
   A run of the core's schematic at tt with every pull-up current from
   3.3 V integrated over one count gives 14.7 pJ, of which M_Q takes 8.9 pJ
   (the anode), the last driver stage 1.2 pJ, XMREARM 1.0 pJ, M_Q's gate and
   foot_en about 0.9 pJ each. XMREARM's share is more than sns's own charge
   (about 0.3 pJ): it also charges the foot node and the native device's
   inverted channel while the anode is high. The 1.8 V side between photons
   is the kit's clock gate, which the free-running clock toggles.

13.3 Attempts
   Each was run on the core's schematic at tt for the energy and on the
   extracted core at ss_hot for the quench, with the devices changed in the
   netlists. (a) XMREARM at 1 or 1.5 um, alone or with M_Q at 44 or 46 um:
   the quench at ss_hot moved by -40 to +8 ps, as the anode rests nearer
   ground, but the core took 0.03 to 0.29 pJ a count more, because sns rises
   more slowly and the senseh inverter conducts longer. (b) XMREARM gated by
   drv2, so that sns is re-armed during the reset pulse with the anode low:
   sns stayed low through the pulse and the pixel free-ran. (c) The last
   driver stage narrower (XMD3P at 9 or 11 um, 0.12 to 0.21 pJ a count less):
   with the core's schematic the reset margin fell to 0.020 ns at ff_cold
   (9 um) and to 0.035 ns at ff_hot with XMKIP at l = 0.62 (11 um), against
   0.05 ns. Single changes that each save 0.08 to 0.16 pJ a count worsen a
   listed miss by more than a tenth of it: XMQN2 at 10 um (quench +25 ps at
   ss_hot), XMFOOT at 9 um (+18 ps), XMSP at 3 um (+60 ps), XMFP1 and XMFP2
   at 6 um (second photon after the dead time +42 ps). Not fixed: the power
   row stands on signoff/pending at 200.79 uW.
