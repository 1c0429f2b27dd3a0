# duiq

duiq is the active quench and recharge front end of one SPAD pixel for a SKY130
photon-counting image sensor. A low-threshold sense stage sees the avalanche
lift the anode, a positive-feedback loop pulls the anode to the 3.3 V rail, a
Schmitt trigger waits until the avalanche is quenched, a trimmed current-starved
delay sets the hold-off, and a reset transistor returns the anode to ground.
At start-up a successive-approximation search in SystemVerilog trims the
hold-off to one period (4.0 ns) of a 250 MHz clock, so the hold-off follows
the clock and not the process, supply and temperature.

All figures below come from schematic simulations in ngspice with the kit's
models. Nothing is drawn or extracted yet.

## 1. Block diagram

The anode-side blocks run on 3.3 V with g5v0d10v5 and native devices. The
calibration logic and the count output run on 1.8 V.

```
                 SPAD (bench model, bench/spad.spice)
                   | anode
   +---------------+------------------------------------------------+
   | duiq_core: native sense, M_S/M_T rest path, M_Q, Schmitt,        |
   |            reset gate, three-stage driver, M_R                   |
   +------|sch--------^sch_int--------^dly---------|rst---------------+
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

The table gives every row of the specification with its limit, the figure
measured at each corner, and the run behind it. Every figure comes from the
schematic (no layout exists yet), from `signoff run signoff/duiq.toml` on
clean clones of commits 38a9890, 752c9d6 and 923aeb8 (the last two in the
whole .ci/run, about 700 s for the specification rows on 8 cores), which gave
identical figures. Later commits changed documents and tests only. Corners are tt (3.3 V,
1.8 V, 27 C), ss_cold and ss_hot (2.97 V, 1.62 V, -20 and 85 C), ff_cold and
ff_hot (3.63 V, 1.98 V, -20 and 85 C). Rows that miss stand in signoff/pending.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| quench_time (ns) | at most 1.5 | 1.349 | 1.438 | 1.484 | 1.201 | 1.265 | met |
| avalanche_at_reset (uA) | at most 10 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | met |
| reset_time (ns) | at most 1.0 | 0.304 | 0.308 | 0.390 | 0.249 | 0.316 | met |
| holdoff (ns) | 3.6 to 4.4 | 4.042 | 3.892 | 4.023 | 4.016 | 4.107 | met |
| holdoff_mismatch (ns), 10 samples a corner | 3.6 to 4.4 | 4.002 to 4.077 | 3.877 to 3.961 | 3.990 to 4.037 | 4.011 to 4.046 | 4.084 to 4.123 | met |
| count_rate (Mcps) | at least 150 | 236.7 | 212.8 | 175.4 | 294.0 | 252.1 | met |
| count_rate_stretch (Mcps) | at least 200 | 236.7 | 212.8 | 175.4 | 294.0 | 252.1 | missed at ss_hot (stretch) |
| power (uW) | at most 200 | 196.1 | | | | | met |
| function_typical (errors) | 0 | 0 | | | | | met |
| function_corners (errors) | 0 | 0 | 0 | 1 | 0 | 0 | missed at ss_hot, pending |
| model_agreement (%) | at most 5 | | | | | | not built, pending |
| logic_bench, logic_reset | 0 | | | | | | not built, pending |
| flow_setup_slack, flow_hold_slack, flow_route_violations | | | | | | | not built, pending |

The project adds rows of its own for the budgets of the architecture. The following
table gives them from the same run.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| resting_anode (V) | at most 0.1 | 0.084 | 0.074 | 0.075 | 0.052 | 0.089 | met |
| calfront_offset (ns) | -0.05 to 0.05 | 0.018 | 0.111 | 0.028 | 0.016 | -0.047 | missed at ss_cold, pending |
| holdoff_code0 (ns) | at most 2.5 | | | 3.616 | | | missed, pending |
| holdoff_code127 (ns) | at least 4.25 | | | | 5.173 | | met |

The calibrated code was 32 at tt and 4 at ss_hot. The quench bench's first run
at ss_cold, with an earlier core, gave 1.487 ns.

## 3. Running

The sign-off command `signoff` must be installed (read `signoff help`). It
judges every row against the specification, and only a run whose last line is
SIGNOFF PASS is signed off. This release ends SIGNOFF OPEN, because the rows in
signoff/pending are not met yet.

The main job runs the whole circuit at tt from power-up: calibration in
co-simulation with Icarus, then eight photons at 150 Mcps. It writes
build/function_tt.png with the anode, rst and count waveforms.

    make run

The tests build the logic and the sizing tables, run the Python and Icarus
tests, run `signoff run signoff/duiq.toml` whole and print signoff/pending.

    make check

`make tables` builds the gm/ID and delay tables into build/tables/. Python
packages are listed in requirements.txt. ngspice 45, Icarus Verilog 13 and the
SKY130 kit under $PDK_ROOT are used where they are installed.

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

The following table gives the CPU time of one run of each bench at tt
(`signoff sim signoff/duiq.toml BENCH --corner tt`, one ngspice thread), against
the budget of the architecture.

| bench | CPU (s) | budget (s) |
|---|---|---|
| quench | 30 | 30 |
| avalanche | 25 | 30 |
| reset | 22 | 30 |
| rate | 41 | 45 |
| holdoff | 68 | 60 |
| power | 102 | 120 |
| function | 70 | 120 |
| range | 67 | none |
| calfront | 28 | none |

The function figure was measured at commit 38a9890, the others during design,
one or two core revisions earlier. The whole .ci/run took about 15 minutes on 8 cores, with 50 mismatch runs of
the holdoff bench.

## 6. Files

| folder | contents |
|---|---|
| design/ | one subcircuit a block, sizes with their reasons |
| rtl/ | duiq_cal.sv |
| bench/ | SPAD model, fixtures, co-simulation wrapper and one deck per bench |
| signoff/ | configuration, the locked limits, signoff/pending |
| tools/ | table builders and the waveform plot |
| tests/ | Python tests, tests/cases/tb_duiq_cal.sv |
| doc/ | design review, design failures, plots |

doc/function_tt.png is written by tools/plot_waves.py from `make run`, and
doc/delay_starved.png and doc/gmid_nfet_05v0_nvt.png by tools/build_tables.py.
