# duiq

duiq is the active quench and recharge front end of one SPAD pixel for a SKY130
photon-counting image sensor. A low-threshold sense stage sees the avalanche
lift the anode, a positive-feedback loop pulls the anode to the 3.3 V rail, a
Schmitt trigger waits until the avalanche is quenched, a trimmed current-starved
delay sets the hold-off, and a reset transistor returns the anode to ground.
At start-up a successive-approximation search in SystemVerilog trims the
hold-off to one period (4.0 ns) of a 250 MHz clock, so the hold-off follows
the clock and not the process, supply and temperature.

The rows of the specification are judged on the schematic in ngspice with the
kit's models. The quench, Schmitt and reset core is also drawn, and its DRC,
LVS and extracted quench are judged in a configuration of its own (section 3).

## 1. Block diagram

The anode-side blocks run on 3.3 V with g5v0d10v5 and native devices. The
calibration logic and the count output run on 1.8 V.

```
                 SPAD (bench model, bench/spad.spice)
                   | anode
   +---------------+--------------------------------------------------+
   | duiq_core (drawn): native sense with footer, M_S/M_T rest path,  |
   |   M_Q and its gate stack, Schmitt, reset gate, kill latch,       |
   |   three-stage driver, M_R                                        |
   +------|sch--------^sch_int--------^dly---------|rst-----------------+
   +------v---------------+--------+  +-+-------------+   +------------+
   | duiq_calfront: mux,  |        |->| duiq_holdoff  |   | duiq_output|--> count
   | launch and sample    |        |  | 7-bit trim    |   +------------+
   +--^clk33--^launch_en33-|early33-+  +--^trim33[6:0]-+
      duiq_lsup x10 (clk, cal, launch_en, trim)    duiq_lsdown x2 (early, count)
   +--+-------------------------------+-------------------------------+
   | kit clock gate (dlclkp, by cal)   | duiq_cal (SystemVerilog, 1.8 V)|
   +-----------------------------------+-------------------------------+
```

The blocks are in design/, one subcircuit a file, and design/duiq_frontend.spice
connects them with the kit's clock gate (sky130_fd_sc_hd__dlclkp_1). The
following table lists the ports of the front end.

| port | direction | supply | function |
|---|---|---|---|
| anode | inout | 3.3 V | SPAD anode |
| clk | in | 1.8 V | 250 MHz calibration clock, gated inside by cal |
| cal, launch_en, trim0 to trim6 | in | 1.8 V | from duiq_cal |
| early | out | 1.8 V | sample of the reset node, to duiq_cal |
| count | out | 1.8 V | one pulse per avalanche, low while cal is high |
| vdd, vdd_logic, vss | supply | | 3.3 V, 1.8 V, ground |

## 2. Results

The following table gives every row of the specification with its limit and
the figure at each corner, from `signoff run signoff/duiq.toml` in the .ci/run
of commit @COMMIT@ on a clean clone. Every figure comes from the schematic,
with the core's drawn junction areas. Corners are tt (3.3 V, 1.8 V, 27 C),
ss_cold and ss_hot (2.97 V, 1.62 V, -20 and 85 C), ff_cold and ff_hot (3.63 V,
1.98 V, -20 and 85 C). Rows that miss stand in signoff/pending.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
@SPEC@

The project adds rows of its own for the budgets of the architecture. The
following table gives them from the same run.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
@OWN@

@CODES@

The drawn core is judged by `signoff run signoff/duiq_core.toml` in the same
.ci/run. It is 31.40 x 31.49 um (989 um2, against an aim of 300 um2) with
166 fF of extracted wiring (capacitance only), of which 19.5 fF is on the
anode. The following table gives its quench time on the extracted core, from
bench/core.spice (the core alone with the SPAD model and bench stand-ins for
the mux and hold-off line).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
@CORE@

The models configuration still simulates the core's schematic, because the
extracted core gives a reset pulse of 0.78 ns at ss_hot and 206.7 uW at tt
(`signoff sim` of the quench, reset and power benches with the core's layout
key, at commit 3089103). The quench time on the extracted core in the whole
front end was 1.496 ns at ss_hot in the same runs.

![duiq_core layout](doc/duiq_core_layout.png)

## 3. Running

The sign-off command `signoff` must be installed (read `signoff help`). It
judges every row against the specification, and only a run whose last line is
SIGNOFF PASS is signed off. signoff/duiq.toml ends SIGNOFF OPEN, because the
rows in signoff/pending are not met yet. signoff/duiq_core.toml judges the drawn
core (DRC in KLayout and Magic, LVS, extraction and the core's own row).

The main job runs the whole circuit at tt from power-up: calibration in
co-simulation with Icarus, then eight photons at 150 Mcps. It writes
build/function_tt.png with the anode, rst and count waveforms.

    make run

The tests build the logic, the sizing tables and the core's GDS, run the Python
and Icarus tests, run `signoff run` whole on each configuration in signoff/ and
print signoff/pending.

    make check

The following targets make records that are too long for CI. Each writes a
generated file into doc/, failures included.

| target | record |
|---|---|
| `make crossings` | doc/crossings.rst, the shortest benches at the crossings of the ranges |
| `make holdoff-range` | doc/records/holdoff_range.rst, hold-off line against all 128 codes |
| `make shifters` | doc/records/shifters.rst, level shifters and count output |
| `make layout-png` | doc/duiq_core_layout.png |
| `make tables` | gm/ID and delay tables in build/tables/ |

Python packages are listed in requirements.txt. ngspice 45, Icarus Verilog 13,
Magic, netgen, KLayout and the SKY130 kit under $PDK_ROOT are used where they
are installed.

## 4. Calibration

duiq_cal drives the front end through cal, launch_en and the trim code, all
changed on the falling clock edge. For each bit from the MSB down, the trial
code is set with launch_en, the launch flop starts one event on the next rising
edge, the sample flop reads rst on the rising edge after that, and a capture
flop in duiq_cal reads early one cycle later. The bit is kept when rst was
already high. Calibration ends with done within 24 cycles of the start edge,
and saturated is set when the code ends at 0 or 127. The quantisation is one
full step (at most 0.08 ns), because a second compare at the same period
cannot tell the nearer of two codes.

start is asynchronous and must stay high until cal rises (three cycles). It can
be asserted again at any time to recalibrate, for example after a change of
temperature or supply. duiq_cal's own clock passes through a kit clock gate
enabled by start or cal, so the logic is idle between searches.

## 5. CPU time

The following table gives the wall time of one run of each bench at tt in the
.ci/run above (one ngspice thread a run, eight runs at a time), against the
budget of the architecture.

| bench | time (s) | budget (s) |
|---|---|---|
@CPU@

The whole .ci/run took @CITIME@ minutes on 8 cores.

## 6. Files

| folder | contents |
|---|---|
| design/ | one subcircuit a block, sizes with their reasons |
| layout/ | duiq_core.py, the gdstk script of the drawn core |
| rtl/ | duiq_cal.sv |
| bench/ | SPAD model, fixtures, co-simulation wrapper and one deck per bench |
| signoff/ | configurations, the locked limits, signoff/pending |
| tools/ | table builders, record and crossing runners, plots |
| tests/ | Python tests, tests/cases/ (own inputs), tests/faults/ (planted faults) |
| doc/ | design review, design failures, records, plots |

Two planted faults are [[fault]] entries: tests/faults/core_mq_width.patch (a
dropped digit in M_Q's width, caught by quench_time) and
tests/faults/layout_footer_gate.patch (the sense footer drawn on rst, caught by
LVS). doc/function_tt.png is written by tools/plot_waves.py from `make run`, and
doc/delay_starved.png and doc/gmid_nfet_05v0_nvt.png by tools/build_tables.py.
