# duiq

duiq is the active quench and recharge front end of one SPAD pixel for a SKY130
photon-counting image sensor. A low-threshold sense stage sees the avalanche
lift the anode, a positive-feedback loop pulls the anode to the 3.3 V rail, a
Schmitt trigger waits until the avalanche is quenched, a trimmed current-starved
delay sets the hold-off, and a reset transistor returns the anode to ground.
At start-up a successive-approximation search in SystemVerilog trims the
hold-off to one period (4.0 ns) of a 250 MHz clock, so the hold-off follows
the clock and not the process, supply and temperature.

The rows of the specification are judged in ngspice with the kit's models, with
the quench, Schmitt and reset core extracted from its drawn layout and the other
blocks from their schematics. The core's DRC, LVS and extracted quench are also
judged in a configuration of its own (section 3). The datasheet is
doc/datasheet.rst.

## 1. Block diagram

The anode-side blocks run on 3.3 V with g5v0d10v5 and native devices. The
calibration logic and the count output run on 1.8 V.

```
                 SPAD (bench model, bench/spad.spice)
                   | anode
   +---------------+--------------------------------------------------+
   | duiq_core (drawn): native sense with footer and sense enable,    |
   |   M_S/M_T rest path, M_Q and its gate, Schmitt, reset gate,      |
   |   kill latch, three-stage driver, M_R                            |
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
| clk | in | 1.8 V | 250 MHz calibration clock, gated inside by cal; the benches feed it duiq_cal's gated clock |
| cal, launch_en, trim0 to trim6 | in | 1.8 V | from duiq_cal |
| early | out | 1.8 V | sample of the reset node, to duiq_cal |
| count | out | 1.8 V | one pulse per avalanche, low while cal is high |
| vdd, vdd_logic, vss | supply | | 3.3 V, 1.8 V, ground |

## 2. Results

The following table gives every row of the specification with its limit and
the figure at each corner, from `signoff run signoff/duiq.toml` in the .ci/run
of commit 62ce169 on a clean clone (26.0 minutes on 8 cores); its core is that
of commit ffef16d, and its power bench takes the kit's 1.8 V cells from their
extracted layouts (commit 030376a). Later commits changed only documents.
Every bench simulates duiq_core extracted from its drawn layout (capacitance
only) and the other blocks from their schematics, so every figure here is of
the extracted core. Corners are tt (3.3 V, 1.8 V, 27 C),
ss_cold and ss_hot (2.97 V, 1.62 V, -20 and 85 C), ff_cold and ff_hot (3.63 V,
1.98 V, -20 and 85 C). Rows that miss stand in signoff/pending.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| quench_time (ns) | at most 1.5 | 1.281 | 1.396 | 1.436 | 1.151 | 1.160 | met |
| avalanche_at_reset (uA) | at most 10 | 0 | 0 | 0 | 0 | 0 | met |
| reset_time (ns) | at most 1.0 | 0.345 | 0.354 | 0.449 | 0.281 | 0.352 | met |
| holdoff (ns) | 3.6 to 4.4 | 4.105 | 4.029 | 4.091 | 4.099 | 4.137 | met |
| holdoff_mismatch (ns), 10 samples a corner | 3.6 to 4.4 | 4.069 to 4.122 | 4.006 to 4.044 | 4.071 to 4.112 | 4.083 to 4.104 | 4.125 to 4.170 | met |
| count_rate (Mcps) | at least 150 | 233.1 | 206.9 | 176.2 | 294.8 | 252.7 | met |
| count_rate_stretch (Mcps) | at least 200 | 233.1 | 206.9 | 176.2 | 294.8 | 252.7 | missed at ss_cold and ss_hot (stretch) |
| power (uW) | at most 200 | 200.79 |  |  |  |  | missed, pending |
| function_typical (errors) | 0 | 0 |  |  |  |  | met |
| function_corners (errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| model_agreement (%) | at most 5 | 0.190 |  |  |  |  | met |
| logic_bench (failures) | 0 | 0 |  |  |  |  | met |
| logic_reset (unknowns) | 0 | 0 |  |  |  |  | met |
| flow_setup_slack (ns) | at least 0 | 0.059 |  |  |  |  | met |
| flow_hold_slack (ns) | at least 0 | 0.186 |  |  |  |  | met |
| flow_route_violations | 0 | 0 |  |  |  |  | met |

The count-rate rows are taken as 1/dead time under periodic triggers at
150 Mcps (bench rate). Under a 200 Mcps train each photon lands just after the
previous dead time and is quenched late (quench_after_dead_time below), so
photons are lost at ss_cold as well as at ss_hot, and the stretch row is missed
at both corners (no bench of the project runs a 200 Mcps train).

The project adds rows of its own for the budgets of the architecture. The
following table gives them from the same run. The reset margin under mismatch
is taken on the core alone (bench/core_mismatch.spice) at ff_cold, its worst
corner, and the quench under mismatch and the Schmitt margin at ss_hot; the
Schmitt margin row gives the mean less and plus three sigma of the upper
threshold over the 2.19 V latch-off level. quench_after_dead_time is the quench
of a second photon at code 0 whose trigger starts 0.05 ns after the first
photon's dead time ends (anode back under 0.25 V), and train_quench the longest
quench of the function bench's 24 photons at 150 Mcps after calibration.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| resting_anode (V) | at most 0.1 | 0.073 | 0.073 | 0.070 | 0.071 | 0.063 | met |
| calfront_offset (ns) | -0.05 to 0.05 | -0.014 | 0.047 | 0.001 | -0.015 | -0.047 | met |
| holdoff_code0 (ns) | at most 2.5 |  |  | 3.764 |  |  | missed, pending |
| holdoff_code127 (ns) | at least 4.25 |  |  |  | 5.231 |  | met |
| readback_errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| phase_errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| quench_after_dead_time (ns) | at most 1.5 | 1.408 | 1.564 | 1.748 | 1.197 | 1.302 | missed at ss_cold and ss_hot, pending |
| train_quench (ns) | at most 1.5 | 1.288 | 1.400 | 1.472 | 1.162 | 1.187 | met |
| back_to_back_cycle (ns) | at most 6.45 |  |  | 6.864 |  |  | missed, pending |
| reset_margin (ns) | at least 0.05 | 0.193 | 0.251 | 0.290 | 0.122 | 0.144 | met |
| reset_margin_mismatch (ns), 30 samples | at least 0.05 |  |  |  | 0.121 to 0.125 |  | met |
| quench_margin (ns) | at most 1.35 | 1.281 | 1.396 | 1.436 | 1.151 | 1.160 | missed at ss_cold and ss_hot, pending |
| quench_mismatch (ns), 30 samples | at most 1.35 |  |  | 1.433 to 1.450 |  |  | missed, pending |
| schmitt_margin (V), 30 samples, 3 sigma | at least 0 |  |  | 0.122 to 0.189 |  |  | met |
| idle_core (uA) | at most 2 | 0.16 | 0.01 | 0.47 | 0.08 | 2.95 | missed at ff_hot, pending |
| idle_vdd (uA) | at most 2 | 0.17 | 0.01 | 0.50 | 0.08 | 3.33 | missed at ff_hot, pending |
| idle_vdd_logic (uA) | at most 2 | 3.70 | 3.33 | 3.40 | 4.01 | 4.96 | missed, pending |
| model_code (codes) | at most 1 | 0 |  |  |  |  | met |

The calibrated code was 31 at tt, 13 at ss_cold, 4 at ss_hot, 82 at ff_cold
and 55 at ff_hot (function bench). At tt the power bench gave an idle current
of 0.17 uA from 3.3 V and 19.33 pJ a count, with 7.52 uW from 1.8 V, of which
6.66 uW is drawn between photons by the clock gate, the shifters and the
routed duiq_cal (0.097 uW of it). The power bench runs the pixel with
duiq_cal co-simulated, and the routed netlist of duiq_cal at transistor level,
reset and then idle with its clock gated, in a short deck of its own; it adds
the two figures, so the logic's own current is part of the row. The kit's
1.8 V cells of the pixel deck (the clock gates, the or2 and the buffers) are
taken from their layouts, extracted by Magic with junction areas and wiring
capacitance (tools/kit_cells.py, `make all`); with the kit's SPICE netlists
the bench gave 197.12 uW and 1.78 uA from 1.8 V between photons. The power
row and the 1.8 V idle row miss, and stand in signoff/pending with the
attempts of doc/failures.rst, 13. signoff's own
table labels every figure of this configuration 'met on the schematic', while
its notes list duiq_core apart from the cells simulated from their SPICE
netlists; every quench, reset and idle figure above is the extracted core's.
The back-to-back cycle counts the loop armed only once foot_en enables the
footer and M_Q, after rst has fallen and the Schmitt trigger has seen the anode
low, so it is longer than the dead time that the count rate row takes. For the
same reason a photon that lands just after the dead time ends (0.05 ns after
it in the row) is quenched late at ss_cold and ss_hot (quench_after_dead_time;
doc/failures.rst, 12.5), while every photon of the 24-photon train is quenched
within 1.5 ns. The idle current at ff_hot is the native sense device's at the
anode's rest level; the three attempts on it are in doc/failures.rst, 11.9.
The crossings of the supply, temperature and passive ranges in doc/crossings.rst
date from commit 4b8f06b and were not run again; the Schmitt threshold at the
crossings ff_hot_low and ss_rc_low is in doc/records/mismatch.rst (30 draws,
sources of commit ffef16d), at least 8.6 sigma above the latch-off level.

The drawn core is judged by `signoff run signoff/duiq_core.toml` in the same
.ci/run. It is 40.87 x 33.49 um (1368.7 um2, against an aim of 300 um2), with
20.3 fF of extracted wiring on the anode. The following table gives
its quench time on the extracted core, from bench/core.spice (the core alone
with the SPAD model and bench stand-ins for the mux and hold-off line).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| core_quench (ns) | at most 1.5 | 1.279 | 1.393 | 1.434 | 1.149 | 1.162 | met on the extracted layout |

The core's schematic alone, without the wiring, ends the reset pulse by
design: XMKIP at l = 0.6 um sets the length of the kill loop, so that with
`signoff sim --schematic` the reset margin is 0.051 to 0.130 ns, the anode
rests within 0.04 V of ground and no phase error occurs at every corner and at
the two crossings ss_cold_high and ff_hot_low (`make schematic-corners`,
doc/records/schematic_corners.rst, sources of commit ffef16d). Where the quench time goes
and where the energy of a count goes, before and after the changes that
brought this, is in doc/budget.rst; the core's mismatch over 30 draws at every
corner and at two crossings is in doc/records/mismatch.rst (`make
mismatch-record`).

![duiq_core layout](doc/duiq_core_layout.png)

## 3. Running

The sign-off command `signoff` must be installed (read `signoff help`). It
judges every row against the specification, and only a run whose last line is
SIGNOFF PASS is signed off. signoff/duiq.toml ends SIGNOFF OPEN, because the
rows in signoff/pending are not met yet. signoff/duiq_core.toml judges the drawn
core (DRC in KLayout and Magic, LVS, extraction and the core's own row).

The main job runs the whole circuit at tt from power-up: calibration in
co-simulation with Icarus, then 24 photons at 150 Mcps. It writes
build/function_tt.png with the anode, rst and count waveforms.

    make run

The tests build the logic, the sizing tables, the core's GDS and the kit's
1.8 V cells extracted from their layouts, run the Python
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
| `make drift` | doc/records/drift.rst and drift.csv, hold-off drift after calibration on transistors |
| `make model-records` | doc/records/model_*.csv, the model fitted at every corner: hold-off against code, count rate under Poisson light, drift curves |
| `make budget LABEL=after` | doc/records/budget_after.rst, where the quench time, the hold-off and the energy of a count go at tt and ss_hot (doc/budget.rst) |
| `make schematic-corners` | doc/records/schematic_corners.rst, the reset end, resting anode and phase errors with the core's schematic alone |
| `make mismatch-record` | doc/records/mismatch.rst, the core alone over 30 mismatch draws at every corner and two crossings |
| `make plots` | the datasheet's plots in doc/ |
| `make tables` | gm/ID and delay tables in build/tables/ |

Python packages are listed in requirements.txt. ngspice 45, Icarus Verilog 13,
Magic, netgen, KLayout and the SKY130 kit under $PDK_ROOT are used where they
are installed.

## 4. Calibration

duiq_cal drives the front end through cal, launch_en and the trim code. For
each bit from the MSB down, the trial code is set on a rising edge, launch_en
rises on the falling edge after it, the launch flop starts one event on the
next rising edge, and the sample flop reads rst on the rising edge after that.
On the next rising edge duiq_cal reads early into the trim code, which also
sets the trial of the next bit, so a trial takes three cycles. The bit is kept
when rst was already high. saturated is set when the code ends at 0 or 127.
The quantisation is one full step (at most 0.08 ns), because a second compare
at the same period cannot tell the nearer of two codes. Only launch_en leaves
a falling-edge register, so the launch flop never samples it as it changes
(design review, section 6).

After power-up, and after vdd has been out of its range, the pixel counts only
once a calibration has run, because an avalanche during the ramp can leave the
kill latch set with the anode high, and only cal clears it.

start is asynchronous. It must be held high for at least two clock periods,
and low for at least two periods before it is raised again. It passes a
two-flop synchroniser and an edge detector on the rising edge, so from idle
cal rises within 3 periods and done within 24 periods of the start edge.
start can be asserted again at any time to recalibrate, for example after a
change of temperature or supply. A start during a search is kept as a pending
request and served at the next trial boundary (the rising edge on which a
trial's early is read, the last one included), where the search starts again
from bit 6. Anywhere else a new launch_en would find the front end's launch
flop still low and change the trim under a running ramp. done therefore
follows the last start edge within 26 periods (104 ns).

duiq_cal's clock passes through a kit clock gate enabled by start or busy.
busy is high while cal is high, while a request is pending and while a start
is still in the synchroniser, and one cycle after each of these, so the
synchroniser always drains before the clock stops, and the logic is idle
between searches. The clock stops within four periods of start falling once
done is high. The front end's clk takes that gated clock, so that between
searches only the logic's gate sees the free-running clock; in the power bench
at tt, with the core extracted, this took 3.1 uW off the 1.8 V supply.

The following table gives the cases that the logic bench (tools/logic_bench.py,
model/tb_logic.sv) holds on each of its 41 hold-off lines, with the expected
outcome of each.

| case | expected outcome |
|---|---|
| start while the clock is high | the gate passes whole 2 ns phases only, cal within 3 periods, the expected code |
| photon before cal rises, during a search, in the last trial | counted once if its count began before cal rose, else not counted; code unchanged |
| start again during a search, at every trial phase and at the last trial boundary | cal stays high, done rises once, seven new trials and the expected code |
| start of exactly two periods during a search | served at the next trial boundary |
| start edge still in the synchroniser when the last trial ends | done high on the old code for at most three periods, then a new search from idle |
| start held high across the end of a search | no second search; the clock stops within four periods of start falling |
| clock stopped while idle, after a sample edge or a trial boundary, between trials | result unchanged |
| clock stopped between launch and sample | that trial's compared period is longer, so its bit is kept; seven trials and the code that follows; the next search gives the expected code |
| rst_n during a trial | every output low at once, the front end's launch flop high and early low, a reset under way ended; a photon afterwards is counted once at code 0; the next search gives the expected code |

The expected code of each line comes from the hold-off against code as the
bench places it and the calibration offset, not from the model's own decision.
The worst start edge to done measured by the bench is 23.98 periods from idle
and 25.89 periods from a start during a search.

## 5. CPU time

The following table gives the wall time of one run of each bench at tt in the
.ci/run above (one ngspice thread a run, eight runs at a time, so each run
shares the machine), against the CPU budget of the architecture. The range
bench runs only at ss_hot and ff_cold.

| bench | time (s) | budget (s) |
|---|---|---|
| quench | 49 | 30 |
| avalanche | 32 | 30 |
| reset | 28 | 30 |
| rate | 38 | 45 |
| holdoff | 69 | 60 |
| power | 184 | 120 |
| function | 288 | 120 |
| phase | 49 | 60 |
| calfront | 52 | none |
| readback | 8 | none |
| model | 184 | 180 |
| logic | 53 | 10 |
| flow | 133 | 300 |
| core_mismatch | 12 | none |

The whole .ci/run of 62ce169 took 26.0 minutes (1559 s) on 8 cores, against
an aim of 30 minutes, and the spec check of signoff/duiq.toml took 1288 s of
it; the .ci/run of 08cad42, with the same benches but the kit's netlists of the
1.8 V cells, took 21.4 minutes. The function bench runs 24 photons at 150 Mcps after calibration, and the
hold-off bench, run at every corner and for ten mismatch samples at each, reads
the calibrated code at 110 ns. The power bench runs its two decks side by side: the pixel with duiq_cal
co-simulated, and the routed netlist of duiq_cal alone in a 30 ns deck
(bench/cal_idle.spice), which brought the bench from 1197 s in the run of
c618af8 to 160 s. The times are those of the run folders (first file written
to last file written).

## 6. Files

| folder | contents |
|---|---|
| design/ | one subcircuit a block, sizes with their reasons |
| layout/ | duiq_core.py, the gdstk script of the drawn core |
| rtl/ | duiq_cal.sv |
| model/ | real-number SystemVerilog model, its testbenches and fitted parameters |
| bench/ | SPAD model, fixtures, co-simulation wrapper and one deck per bench |
| signoff/ | configurations, the locked limits, signoff/pending |
| tools/ | table builders, record and crossing runners, plots |
| tests/ | Python tests, tests/cases/ (own inputs), tests/faults/ (planted faults) |
| doc/ | design review, design failures, records, plots |

The model bench (tools/model_bench.py) fits the model from block runs with the
extracted core, lets duiq_cal calibrate the model in Icarus, and simulates the
transistor pixel at the model's code. In the .ci/run above it gave a dead time of
5.724 ns from the model and 5.735 ns from the transistors at code 31 at tt
(0.190 %), with the model and the transistor pixel both calibrating to code 31,
and `make model-records` (sources of commit ffef16d) gave 0.007 to 0.267 % at
the other corners, with equal codes but at ff_hot, where the model's code is 56
and the transistors' 55. The planted fault
tests/faults/holdoff_bank_gate.patch (the 64-unit bank switched by trim5) is a
[[fault]] of signoff/duiq.toml caught by model_agreement: in the same run on a
patched copy the error was 41.3 %.

Two planted faults are [[fault]] entries of signoff/duiq_core.toml:
tests/faults/core_mq_width.patch (a dropped digit in M_Q's width in the core's
schematic) and tests/faults/layout_footer_gate.patch (the sense footer drawn on
rst). Both are caught by LVS: the benches simulate the extracted core, so LVS
is the only check that reads the core's schematic.

doc/function_tt.png is written by tools/plot_waves.py from the function bench's
waveforms at tt (here those of the .ci/run of commit 08cad42; `make run` writes
the same plot to build/function_tt.png), and doc/delay_starved.png and
doc/gmid_nfet_05v0_nvt.png by tools/build_tables.py.
